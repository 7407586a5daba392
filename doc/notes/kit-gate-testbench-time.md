# Time of the testbenches that keep the controller in kit gates

The gates and power testbenches run the controller as its kit-gate transistors, because its own current and its enable timing are their figures. Each has to finish within 10 minutes a corner when run alone. Two things bring them there: KLU and fewer clocked cycles. No accuracy setting was changed (reltol, trtol=1, the maximum step).

## KLU

KLU pays in these decks. On the power testbench's first 0.6 us at tt (reset and 15 clocked cycles of the wake count), the two solvers took the same path to within 3% of the iterations:

| solver | iterations | timepoints | rejected | analysis (s) |
|---|---|---|---|---|
| default | 7,569 | 1,161 | 273 | 341 |
| KLU | 7,740 | 1,157 | 271 | 145 |

The earlier finding that KLU tripled the iterations of the whole circuit, in "Controller transistors dominate the whole-circuit run time", did not recur with this controller and core. Raising itl4 to 20 or 40 changed no count of that run.

## Cost of a clocked cycle

With KLU a cycle with the controller awake costs about 10 s at tt and 11 s at fast, some 70 accepted timepoints at about six Newton iterations each. A cycle asleep, where only the pin clock gate toggles, costs about 3.5 s, and a microsecond with the clock held about 3 s. Releasing sleep 0.7 us ahead of the clock, so that the buffer's start-up no longer overlaps the wake count, saved nothing (249 s against 243 s to 4.82 us at fast), so the cost is in the controller's switching.

A pulse source puts a breakpoint at each of its four corners a cycle, and ngspice restarts its step small at each. A clock with tanh edges from a B source (0.8 ns from 10 to 90%, at the same times) has no corners, and a cut of the gates testbench at fast took 190 s of analysis with it against 243 s. The full runs showed that the saving was not real. With no breakpoint the clock edges are left to the truncation-error control, and the controller did not follow the clock. In the gates testbench no channel closed and the clocked sleep current read 1.01 uA at tt against 0.224 uA, and in the power testbench test mode was never entered and the figure read 0.351 mW, which would have passed. Both testbenches keep pulse sources, and the power testbench now prints power_mw only if channel 0 and channel 8 were closed throughout their windows.

## Gates testbench

The run needs six cycles asleep, the two synchroniser clocks and the 32-clock wake count, five more to close pad 3 and two to change to pad 4, so 47 clocked cycles in all. sel moves while pad 3 is still in the synchroniser, so pad 3 is closed for one cycle only.

| corner | CPU minutes | sleep_ua | sleep_clocked_ua | bbm_gap_ns |
|---|---|---|---|---|
| tt | 9.0 | 0.0071 | 0.224 | 40.02 |
| slow | 7.6 | 0.0044 | 0.159 | 40.06 |
| fast | 9.2 | 0.502 | 1.011 | 40.03 |

sleep_clocked_ua is judged at tt alone. The margin to 10 minutes is under a tenth at tt and fast, and the same deck with 51 cycles took 9.8 minutes at fast in one run, so the times move by some 5% with the machine's load.

The current asleep after entry from a closed channel still falls for microseconds (36 nA at 6.5 us, 8 nA at 9 us at tt), so it is read from 9 to 10.9 us, and sleep_ua is the larger of the two stopped windows. After reset it reads 4.4 nA at tt. The supply current rings from point to point under the trapezoidal rule at the 20 ns step (about 0.1 uA at tt after reset and 0.2 uA after the channel), which the averages over some 70 and 95 points remove.

## Power testbench

With KLU alone the old stimulus, 73 clocked cycles, took 12.4 minutes at tt (0.4295 mW). The clock now runs for the 39 cycles to the close of channel 0 and the nine that take test_en to channel 8, 48 in all. Normal mode is read over four clocked periods and again with the clock held, and their difference, the controller's clock (36 uW at tt), is added to the test window, which runs one pulse period with the clock held. Every flop holds its value in both modes, so the clock costs the same in each. The figure moved from 0.4295 to 0.4320 mW (normal mode 0.374 mW), because the test window now starts 30 ns after channel 8 closes, where it started 130 ns after. The run took 9.0 minutes at tt.

## ESD testbench

The ESD testbench is unclocked and unpowered and stays as it was, without KLU. It took 6.4 minutes at tt.

The figures come from `signoff sim signoff/mazret.toml BENCH --corner CORNER` and from `rusage all` in plain ngspice on cut copies of the decks that signoff wrote, on 2026-12-21, on a machine shared with other simulations. Times are CPU minutes.
