# Driver extraction and simulation time

The sign-off's extraction of the drawn driver writes every finger as its own instance: 977 of them, 480 of them PMOS leg fingers of 2/1 and 357 NMOS fingers of 2/0.5. ngspice expands the kit's model subcircuit with its parameter expressions once per instance, and that took 26 s of the 49 s of one run of the driver's own testbench at fast (ngspice `rusage all`). The same cost falls on every whole-circuit run. Two nominal runs of the levels testbench at tt took 72.8 s of user time against 13.1 s with the schematic driver, and CI runs levels 96 times, so CI would have grown well past its 120 CPU minutes.

## Merged fingers

`make layout` now also writes build/layout/inj_drv_sim.spice with scripts/extract_merged.tcl. It runs Magic's extraction with the sign-off's settings (C only, every capacitor kept) and merges parallel fingers of one size into one instance. Both configurations name that netlist as the driver's `extracted` netlist, and the sign-off's pex check matches it against the schematic. The netlist has 132 instances.

- A first try wrote each group as one device of summed width with nf set, as the schematic does. It read the 25 ns edge 3.9% longer than the per-finger netlist (without wiring, at fast), because the kit's threshold terms use the instance's whole width, so a 224 um device misses the narrow-width shift of its 2 um fingers.
- Magic's own merge (M=N) gives ngspice one mismatch draw of a single finger's spread for the whole group, and it keeps the junction area that Magic put on the group's first finger. Magic places a net's whole junction area on one of its devices, so this double-counted the area of some nets.
- The script keeps each finger's width, sets m and the kit's mult to the group's count (mult scales the mismatch spread by the square root of the count), and shares out the group's summed areas and perimeters.

## Results

| netlist | edge_ns_25, tt (ns) | edge_ns_25, fast (ns) | ngspice user time, one run (s) |
|---|---|---|---|
| sign-off's per-finger extraction | 25.93 | 25.14 | 57 to 63 |
| merged fingers | 25.99 | 25.21 | 11 to 14 |

The figures come from `signoff sim signoff/inj_drv.toml edge --corner C` on 2026-12-21 with each netlist in turn, the merged one on commit a731092. The two netlists carry the same wiring on the signal nets (ramp 229.8 against 229.4 fF, ib 948 against 945 fF, out 20.3 against 20.9 fF). The merged one holds 3,472 fF against the sign-off's 3,986 fF, the difference being between vdd and vss. The whole `signoff run signoff/inj_drv.toml` on commit a731092, after a fresh `make layout`, took 40.9 s of user and 1.5 s of system time. The extraction for the merged netlist adds 20 s of user time to `make layout`, and drawing the driver 7 s.

The whole-circuit testbenches still cost more than with the schematic driver, now that the divider has 83 segments and the netlist carries 607 wiring capacitors. User time of `signoff sim CONFIG BENCH --corner tt` on 2026-12-21, with the schematic driver (the configuration of commit d40314f, run on the present schematic) and with the merged netlist:

| testbench | schematic driver (s) | drawn driver (s) |
|---|---|---|
| driver, both supplies | 26.1 | 41.4 |
| levels, both supplies, no mismatch samples | 13.1 | 22.2 |
| settle | 42.9 | 52.3 |
| test_wake, both supplies | 189.6 | 255.1 |

The schematic column already carries the divider's 81 segments. CI has not been run on this change, so its total is not known. We scaled the testbenches of the CI run of commit f43452e that carry the driver (every one but offset, leadoff_current, clamp and pm) by the growth in the table, the kit-gate ones by the smallest growth. That gives about 20 to 30 CPU minutes more than the 112 of that run, which is past CI's 120. This estimate is all we have, and CI's budget stays open.
