# CI time with the model, logic and flow testbenches

The model testbench (about 80 CPU seconds a corner, run again at three corners for the narrow bias mirror fault), the OpenROAD flow (about 4 CPU minutes) and the logic testbench (seconds) took the first CI run with them, on commit 51a579c, to 127 CPU minutes, over the 2 CPU hours that CI aims at. It took 22 minutes on 8 cores.

A profile of the scan testbench at tt (`rusage all` on the deck that `signoff sim` wrote) showed where the time goes. Of 3,709 accepted timepoints, about 330 fall in each 200 ns clock burst and only 8 in each idle 200 ns, so the cost is almost all in clocked cycles. Matrix load, factor and solve took 364, 239 and 99 s of the 736 s run, at about 0.2 s a timepoint. The parameter expansion of the kit's models costs 6 s with signoff's ngbehavior setting. Gear integration gave 48% more timepoints than the default on the first 0.5 us.

We cut clocked and pulsed time without touching accuracy settings:
- The clock bursts after reset and after a pin change now give exactly the 10 and 5 rising edges that the controller needs to close a channel (scan, settle, thd, leak).
- The settle testbench judges the second and third periods of the 25 ns code instead of the fifth and sixth, so its pulse train is 11 periods long, and the held levels start at 6.72 us.
- The power testbench averages test mode over the first pulse period. That period also moves the bus from pad 0's level to the pulse, so it reads a little high.

Every figure stayed the same in `signoff sim` at tt (scan 1.2822 mV, settle 0.0001 mV with edges of 102.08, 50.18 and 24.68 ns, power 0.41829 mW), settle at slow and leak at fast (settle 0.00022 mV, leak 0.198 nA). Without its tight truncation control the unpowered ESD testbench still took 226 CPU seconds at tt, about what it took with it, so the control was kept.

The CI run on commit 16ac4b6 (`.ci/run` in a fresh clone, 2026-12-21) took 18 minutes on 8 cores and 110 CPU minutes. The next run, on b3318d3, changes only which file reads a record and computes a DFT, and gave every figure the same, but took 21 minutes and 124 CPU minutes. Eight simulations share the machine, so the CPU time of the same work moves by some 14 minutes from run to run, more than the margin to 2 hours. The aim is not met reliably. The remaining cost is the clocked controller in the whole-circuit testbenches (scan, settle, thd, esd, leak and power), and a further cut would have to come from fewer clocked cycles or fewer timepoints a cycle without looser accuracy settings.
