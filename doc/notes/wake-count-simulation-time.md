# The wake count lengthens every whole-circuit testbench

Reset now sets the asleep flag, and the flag clears only after the two-flop reset synchroniser and the 32-clock wake count. The first channel therefore closes at the 39th rising edge after rst_n, 1.56 us after the release, where it closed at the seventh edge before. The scan, thd, settle and leak testbenches start with a burst of 42 clock cycles in place of 10, and nothing else moves in thd, settle and leak. In scan and power the first measurement fell before the new first close (out0 at 1.35 us, the normal-mode window from 0.4 us), so every step after the first burst moves 1.28 us later, 32 clocks.

Each added cycle is simulated with the whole circuit, so the 32 cycles cost about as much as they do in the channel changes. On the first microsecond of the scan testbench at tt (plain ngspice with `rusage all` on the deck that `signoff sim` wrote, cut to 1.0 us) the gated controller took 358 s of analysis for 1,508 accepted timepoints, against 251 s for 1,317 with the controller of the first cut, which closed its channel at 370 ns and was idle after that.

| testbench at tt | wall time, 2026-12-21 | figure | README figure |
|---|---|---|---|
| scan (`ngspice -b` on the written deck) | 20.6 min, 1,106 s of analysis | 1.354 mV | 1.28 mV, 736 s of analysis |
| thd | 17 min | -94.38 dBc | -94.4 dBc |
| settle | 29.5 min | 0.0001 mV, edges 101.64, 50.09 and 24.74 ns | 0.0001 mV, edges 102.1, 50.2 and 24.7 ns |
| power | 25 min | 0.436 mW (normal 0.379, test 0.436) | 0.418 mW |
| leak, at fast | 20 min | 0.622 nA | 0.198 nA |

The figures that moved were not traced here, except that the later schedule of scan is not the cause: the design of commit b3318d3, with the new scan schedule and its own first burst of 10 cycles, still gives 1.2822 mV (`signoff sim signoff/mazret.toml scan --corner tt` on an export of that commit, 2026-12-21). The pulse high level is the one that moved, from 0.55125 to 0.55132 V, while settle reads 0.55125 V for the same level after 5 us. The lead-off cells and the bias cell's lead-off mirror, which came in with the sleep and lead-off pins, are in every one of these runs and were in none of the earlier ones, and the lead-off mirror draws its 5 uA reference whether lo_en is high or not.

The same scan testbench under `signoff sim signoff/mazret.toml scan --corner tt` did not finish within signoff's 30 minutes while thd and the OpenROAD flow ran beside it, so scan, thd, settle and power now have 60 minutes each in signoff/mazret.toml. The wall times are from a machine shared with other simulations and move with its load.
