# CI time with the two controller views

The CI run on commit f43452e (`.ci/run` in a fresh clone with an empty HOME, under `/usr/bin/time -v`,
2026-12-21, started 17:53 UTC) took 21.3 minutes on 8 cores and 112.1 CPU minutes (6,568 s of user
and 159 s of system time). It exited 0: signoff/core.toml gave SIGNOFF PASS and signoff/mazret.toml
SIGNOFF OPEN with levels_mismatch the one open row. The run on 9d8d53d, where every whole-circuit
testbench carried the controller as kit-gate transistors, took 72 minutes and 437 CPU minutes.

## Where the time goes

The table gives each testbench's runs in that CI run, as the time from each deck's start to its
last log line. Eight runs shared the machine for most of the run, so a whole-circuit run there took
somewhat longer than alone.

| testbench | controller | runs | minutes, all runs | longest run |
|---|---|---|---|---|
| gates | kit gates, KLU | 3 | 25.0 | 9.1 |
| leadoff_current | none | 180 | 13.6 | 0.1 |
| esd | kit gates, KLU | 3 | 12.8 | 4.5 |
| test_wake | Verilog, KLU | 6 | 11.3 | 2.0 |
| power | kit gates, KLU | 1 | 10.2 | 10.2 |
| flow | OpenROAD | 1 | 6.1 | 6.1 |
| levels | none | 96 | 5.9 | 0.1 |
| model | Icarus and block decks | 3 | 5.9 | 2.0 |
| offset | none | 90 | 3.6 | under 0.1 |
| settle | Verilog, KLU | 3 | 2.3 | 0.8 |
| wake | Verilog, KLU | 3 | 1.6 | 0.6 |
| scan | Verilog, KLU | 3 | 1.5 | 0.5 |
| thd | Verilog, KLU | 3 | 1.0 | 0.3 |
| every other testbench | | | 5.0 | under 1 |

The planted faults of mazret.toml took 166 s and the whole of core.toml about 2 minutes. The build,
`make check` and signoff's own work make up the rest.

The kit-gate testbenches now carry about half of the CPU time. The gates testbench clocks 47 cycles
and power 48, and an awake cycle of the kit-gate controller costs about 10 s with KLU. Most of those
cycles are the 34 that the controller needs after reset or sleep before a channel closes (the two
synchroniser clocks and the 32-clock wake count). power took 9.0 CPU minutes at tt alone and 10.2
minutes in this run, close to the 10 minutes that a whole-circuit run may take.

## What brought it down

- The Verilog view in scan, thd, settle, leak and wake. settle took 31 CPU minutes at tt with the
  kit gates and about 1 minute with the view (doc/notes/controller-verilog-view.md).
- KLU in every whole-circuit testbench and in the ESD testbench. It changed no figure of scan, thd,
  settle, leak or esd and moved out_sleep by 0.02 mV. It took a fifth off the Verilog-view decks and
  two fifths off the ESD testbench (3.8 against 6.4 CPU minutes at tt, 2026-12-21).
- Fewer clocked cycles in the kit-gate decks (doc/notes/kit-gate-testbench-time.md).

The first full run with the new testbenches, on cbfb81c, took 23.8 minutes and 128 CPU minutes,
without KLU in the ESD and Verilog-view decks, and its narrow-bias-mirror fault crashed the model
testbench instead of failing model_slew. Both were fixed before the run above.

## What would cut it further

A wake count of 16 clocks would take 16 awake cycles from both kit-gate testbenches, about 11 CPU
minutes. The buffer starts within 0.45 us at slow, but the driver's bias lines need their start
pulse and some tenths of a microsecond after it, and test_wake has only 3% of margin at fast and 1.62
V. We have not tried it.
