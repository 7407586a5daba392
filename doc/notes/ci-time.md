# CI time with every leaf drawn

The CI run on commit 9532021 (`.ci/run` in a fresh clone with an empty HOME, under `/usr/bin/time -v`, 2026-12-21, started 22:16 UTC) took 19.1 minutes on 8 cores and 97.8 CPU minutes (5,743 s of user and 127 s of system time). The run on a60c83d half an hour earlier, before the pad cell's netlist moved to the shared extraction script, took 19.3 minutes and 98.8 CPU minutes. It exited 0: signoff/core.toml and the five leaf configurations gave SIGNOFF PASS, and signoff/mazret.toml SIGNOFF OPEN with levels_mismatch the one open row.

The first run with every leaf drawn, on ef9f2ca two hours earlier, took 26.7 minutes and 130.2 CPU minutes, and failed model_thd. Three changes brought it down.

- The core and the clamp are simulated from Magic's extraction with parallel fingers merged, as the driver already was, and the pad cell's stripes are one diode for each junction. The extracted core had 153 instances and has 85, the clamp about 100 and has 18, the eight pad cells 168 and have 56.
- The narrow-mirror fault is caught by the bias cell's own row, which takes seconds, rather than by the model's slew row, which reran the model testbench at every corner.
- The lead-off current testbench leaves out the core, whose leakage cancels in the source current. It took 255 CPU s at tt and takes 94 s, with the same figures.

## Where the time goes

The table gives each testbench's runs in signoff/mazret.toml in the run on 9532021, as the time from each deck's start to its last log line. Up to eight runs shared the machine, so a run there took somewhat longer than alone.

| testbench | controller | runs | minutes, all runs | longest run |
|---|---|---|---|---|
| gates | kit gates | 3 | 24.1 | 8.9 |
| esd | kit gates, unpowered | 3 | 19.0 | 6.5 |
| test_wake | Verilog | 6 | 9.8 | 1.7 |
| power | kit gates | 1 | 8.4 | 8.4 |
| flow | OpenROAD | 1 | 4.4 | 4.4 |
| leadoff_current | none | 180 | 4.0 | under 0.1 |
| offset | none | 90 | 3.6 | 0.1 |
| model | Icarus and block decks | 3 | 3.6 | 1.3 |
| levels | none | 96 | 3.5 | 0.1 |
| settle | Verilog | 3 | 2.1 | 0.7 |
| wake | Verilog | 3 | 1.4 | 0.5 |
| scan | Verilog | 3 | 1.3 | 0.5 |
| thd | Verilog | 3 | 0.9 | 0.3 |
| every other testbench | | | 3.3 | under 0.5 |

The three planted faults of mazret.toml took 54 s, and each leaf configuration between 11 and 40 s of wall time. core.toml took about 70 s. The build, `make check` and signoff's own work make up the rest.

## The kit-gate controller

The kit-gate testbenches carry more than half of the time, and much of it before the first time point. ngspice took 104 s to expand the kit-gate controller's subcircuits alone (126 cells, about 1,600 kit transistors), against 2.5 s for every analog block of the IP together, and about 1 s for 100 kit transistors at the top level. The cost grows faster than the count: 1,560 transistors at the top level took 58 s. Each run of gates, power and esd pays it once, so about 2 minutes of each of those seven runs is spent before the transient starts (plain ngspice runs with `rusage all`, 2026-12-21).

A wake count of 16 clocks would take 16 awake cycles from both kit-gate testbenches. test_wake has 2.8% of margin at fast and 1.62 V, and we have not tried it.
