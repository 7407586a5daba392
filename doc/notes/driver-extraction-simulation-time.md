# Driver extraction and simulation time

The sign-off's extraction of the drawn driver writes every finger as its own instance: 977 of them, 480 of them PMOS leg fingers of 2/1 and 357 NMOS fingers of 2/0.5. ngspice expands the kit's model subcircuit with its parameter expressions once per instance, and that took 26 s of the 49 s of one run of the driver's own testbench at fast (ngspice `rusage all`). The same cost falls on every whole-circuit run. `signoff sim signoff/mazret.toml levels --corner tt --samples 0` (two runs, with the drawn cell's extraction) took 72.8 s of user time against 13.1 s with the schematic driver. CI runs levels 96 times, so CI would have grown well past its 120 CPU minutes.

## Merged fingers

`make layout` now also writes build/layout/inj_drv_sim.spice with scripts/extract_merged.tcl. It runs Magic's extraction with the sign-off's settings (C only, every capacitor kept) and merges parallel fingers of one size into one instance. Both configurations name that netlist as the driver's `extracted` netlist, and the sign-off's pex check matches it against the schematic. The netlist has 132 instances.

- A first try wrote each group as one device of summed width with nf set, as the schematic does. It read the 25 ns edge 3.9% longer than the per-finger netlist (without wiring, at fast), because the kit's threshold terms use the instance's whole width, so a 224 um device misses the narrow-width shift of its 2 um fingers.
- Magic's own merge (M=N) gives ngspice one mismatch draw of a single finger's spread for the whole group, and it keeps the junction area that Magic put on the group's first finger. Magic places a net's whole junction area on one of its devices, so this double-counted the area of some nets.
- The script keeps each finger's width, sets m and the kit's mult to the group's count (mult scales the mismatch spread by the square root of the count), and shares out the group's summed areas and perimeters.

## Results

| netlist | edge_ns_25, tt (ns) | edge_ns_25, fast (ns) | ngspice alone, one run at fast (s) |
|---|---|---|---|
| sign-off's per-finger extraction | 25.93 | 25.14 | 63 |
| merged fingers | 25.99 | 25.21 | 1.8 |

The edges come from `signoff sim signoff/inj_drv.toml edge --corner C` on 2026-12-21 with each netlist in turn, the merged one on commit a731092. The times are ngspice's own on the deck that run wrote, as user time from /usr/bin/time for the per-finger netlist and from ngspice's `rusage all` for the merged one. The two netlists carry the same wiring on the signal nets (ramp 229.8 against 229.4 fF, ib 948 against 945 fF, out 20.3 against 20.9 fF). The merged one holds 3,472 fF against the sign-off's 3,986 fF, the difference being between vdd and vss. The whole `signoff run signoff/inj_drv.toml` on commit a731092, after a fresh `make layout`, took 40.9 s of user and 1.5 s of system time. The extraction for the merged netlist adds 20 s of user time to `make layout`, and drawing the driver 7 s.

A whole-circuit run now costs what it did with the schematic driver. ngspice's `rusage all` in scratch copies of the decks that `signoff sim signoff/mazret.toml BENCH --corner tt` wrote on 2026-12-21, with the schematic driver (the configuration of commit d40314f, run on the present schematic) and with the merged netlist:

| deck at tt and 1.62 V | schematic driver (s) | drawn driver (s) |
|---|---|---|
| levels, whole run | 5.5 | 4.5 |
| levels, subcircuit and parameter expansion | 2.4 | 2.2 |
| test_wake, whole run | 75.8 | 76.4 |

`signoff sim` itself took about 9 to 15 s more with the drawn driver, which is the match and extraction of the drawn cell before the runs. `signoff run` does that once for the whole configuration. CI has not been run on this change.
