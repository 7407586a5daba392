# CI time with the modes

The CI run on commit 9d8d53d (`.ci/run` in a fresh clone, 2026-12-21, started 10:41 UTC) took 72
minutes on 8 cores and 437 CPU minutes (user and system time of `.ci/run` under `/usr/bin/time`), against
21 minutes and 124 CPU minutes on b3318d3. The sum over signoff's runs of the time from
each deck's start to its last log line gives the cost of each testbench in that run:

| testbench | runs | minutes, all runs | longest run |
|---|---|---|---|
| scan | 3 | 143 | 50 |
| settle | 3 | 103 | 38 |
| thd | 3 | 78 | 28 |
| sleep | 3 | 52 | 19 |
| power | 1 | 28 | 28 |
| leak | 1 | 23 | 23 |
| esd | 3 | 15 | 5 |
| leadoff_current | 180 | 10 | under 1 |
| every other deck | | under 10 | under 1 |

Eight runs shared the machine for most of that time, so each whole-circuit run took about twice
what it takes alone (scan at tt took 20.6 minutes alone in plain ngspice).

The cost is the clocked controller in transistors, as before (doc/notes/ci-time-model-and-flow.md).
Two things added to it:
- Reset now sets the asleep flag, so every whole-circuit testbench clocks 34 more cycles (the two
  synchroniser flops and the 32-clock wake count) before its first channel closes: 82 clocked cycles
  in scan where there were 50.
- The controller grew from 89 to 126 cells (the sleep synchroniser, the flag, the wake count, the
  lead-off pin and two clock gates), which makes each timepoint dearer.

The clocked testbenches now have a time-out of 100 minutes in signoff/mazret.toml, because scan took
up to 50 minutes in this run against the 60 minutes that it had.

What would cut it, not done here:
- A shorter wake count. A block run of bias and core at slow and tt (pd released with a channel
  closed and park held, 2026-12-21) shows the buffer's bias line within 2 mV of its final value
  0.36 us after pd falls and out settled 0.45 us after. A count of 16 clocks (0.64 us) after the two
  synchroniser clocks still leaves 1.6 times that start-up, and would take 16 cycles from every
  whole-circuit testbench.
- Judging the modes that need no clock (sleep current, out parked) in a deck that holds the
  controller in reset, so that the sleep testbench clocks only the wake.
