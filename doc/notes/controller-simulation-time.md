# Controller transistors dominate the whole-circuit run time

The controller is about 1,250 transistors of sky130_fd_sc_hd cells. With the default sparse solver and a 1 ns step, 3 us of clocked operation took 7 minutes of CPU at tt, so the scan and settling runs would not fit a CI run.

Two changes bring it down. The whole-circuit decks use `.option klu`. On 0.6 us of the controller alone at tt, the analysis time fell from 82 s to 43 s, with the matrix factor and solve times going from 32 s to 5 s (ngspice `rusage all`, same timepoints). The clock runs in bursts of 12 to 20 cycles after reset and after each pin change and is then held low, because the controller only acts on a change. Accuracy settings were not loosened.
