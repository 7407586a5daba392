# Controller transistors dominate the whole-circuit run time

The controller is about 1,250 transistors of sky130_fd_sc_hd cells. Each Newton iteration of the whole circuit costs about 30 ms at tt, and a clock edge costs some 75 iterations. The first scan testbench ran the clock for its whole 11.4 us and had not finished after 35 minutes.

We tried `.option klu` first. On the controller alone it halved the time per iteration, but in the whole circuit it tripled the iterations per timepoint (8,724 against 3,059 for the same 0.8 us), so the decks keep ngspice's default solver.

The fix is in the stimulus. The clock runs in bursts of 8 to 12 cycles after reset and after each pin change and is then held low, because the controller only acts on a change and the test pulse is never retimed. Accuracy settings were not loosened.

The figures come from plain ngspice runs (`rusage all`) of decks that `signoff sim signoff/mazret.toml scan --corner tt` wrote, cut to 0.6 and 0.8 us, on 2026-12-20.
