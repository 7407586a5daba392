# Crossings of the ranges

The tt, slow and fast corners of sign-off move process, supply, temperature and passives together. We also ran the shortest testbench of each block once where the specification's ranges cross: slow transistors and cold, fast transistors and hot at the low supply, and passives against transistors at both ends of the supply. These runs are outside CI.

| crossing | process | vdd (V) | temp (C) | res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.62 | -20 | nominal |
| ff_hot_low | ff | 1.62 | 85 | nominal |
| ss_rc_low_1v62 | ss | 1.62 | 27 | low |
| ss_rc_low_1v98 | ss | 1.98 | 27 | low |
| ff_rc_high_1v62 | ff | 1.62 | 27 | high |
| ff_rc_high_1v98 | ff | 1.98 | 27 | high |

The passives crossings are run at 27 C, so they show the passives alone against the transistor corner. The ESD testbench strikes the IP unpowered, so it is run once for each process and passives pair (at the 1.62 V crossings).

| block | testbench | what it holds |
|---|---|---|
| inj_drv | driver | driver into mux9 and the buffer, edge codes 0, 1 and 2 at the 1.8 MHz pulse, 10 to 90% at in8 |
| tswitch | tswitch | closed switch over 0.2 to 0.6 V, open switch with 0.4 V across it each way round |
| bias | bias | mirror currents into the buffer and the idle driver from a 10 uA input |
| buf | pm | loop gain into 2.1 pF, follower from 0.15 to 0.65 V |
| rail_clamp | clamp | clamp current 20 us after a 10 us supply ramp |
| esd_in | esd | whole circuit, human-body strike into each pad |

## Run

`make crossings` runs `signoff sim crossings/crossings.toml BENCH --corner CROSSING` for each testbench and crossing, one simulation at a time, and leaves the log in build/crossings/run.log. It fails when a run gives no figure. The run below was made on 2026-12-20 from 23:08 to 23:27 UTC on the working tree above commit f0296ce. The core was then being redrawn, so its state is given by file:

- core is the C-only extraction of the drawn core (layout/core.tcl, blob c3e0188b), the load of the driver and ESD testbenches
- cells/buf.sch blob 8817dd12 and cells/tswitch.sch blob cbd3558e, used as schematics by the pm, bias and tswitch testbenches
- spice/mux9.spice and spice/core.spice without their wire-load capacitors
- cells/inj_drv.sch blob 6be58f3c, after the mend described in the failure note on the driver's edges

## Results

Every figure is from the schematic of the block, with the drawn core where the testbench holds it. Limits marked as design targets are those of the architecture's block table, and the bias bound of 10% is our own.

| testbench | figure | limit | ss_cold | ff_hot_low | ss_rc_low_1v62 | ss_rc_low_1v98 | ff_rc_high_1v62 | ff_rc_high_1v98 |
|---|---|---|---|---|---|---|---|---|
| driver | edge_ns_100, slower edge (ns) | 80 to 120 | 94.5 | 91.4 | 88.9 | 105.7 | 97.7 | 111.8 |
| driver | edge_min_ns_100, faster edge (ns) | 80 to 120 | 93.6 | 86.7 | 87.5 | 100.4 | 92.9 | 110.4 |
| driver | edge_ns_50 (ns) | 40 to 60 | 47.6 | 45.0 | 44.4 | 51.9 | 47.9 | 55.2 |
| driver | edge_min_ns_50 (ns) | 40 to 60 | 46.3 | 43.7 | 43.4 | 49.0 | 47.1 | 54.1 |
| driver | edge_ns_25 (ns) | 20 to 30 | 24.2 | 23.2 | 22.3 | 25.1 | 24.5 | 27.4 |
| driver | edge_min_ns_25 (ns) | 20 to 30 | 23.5 | 22.7 | 22.0 | 23.9 | 24.3 | 26.6 |
| tswitch | ron_kohm | 2 (design target) | 1.13 | 0.88 | 1.14 | 0.48 | 0.70 | 0.35 |
| tswitch | leak_in_na and leak_out_na | 0.5 and 0.3 (design targets) | 0.0013 | 0.020 | 0.0011 | 0.0022 | 0.0011 | 0.0030 |
| bias | ibuf_ua | 9 to 11 (own) | 10.17 | 10.32 | 10.21 | 10.39 | 10.29 | 10.47 |
| bias | idrv_ua | 4.5 to 5.5 (own) | 5.09 | 5.16 | 5.11 | 5.20 | 5.15 | 5.24 |
| pm | phase_margin_deg | at least 45 | 75.1 | 73.4 | 68.3 | 68.8 | 80.1 | 80.8 |
| pm | track_err_mv | 10 | 0.16 | 0.14 | 0.12 | 0.11 | 0.09 | 0.09 |
| clamp | clamp_idle_ua | 1 | 0.00002 | 0.0053 | 0.0002 | 0.0003 | 0.0001 | 0.0002 |
| esd | node_peak_v | 3.6 | 2.87 | 2.57 | 2.82 | not run | 2.59 | not run |

Every figure that was measured meets its limit. The open switch leaks the same into in and out, because the two runs are mirror images of each other.

## Run with the park devices and the driver's start pulse

`make crossings` was run again on 2026-12-21 from 18:15 to 18:40 UTC on the circuits of commit f43452e. The buffer then carried its park devices (MP7's gate switch, the out and bus pull-downs and the lift on x), the bias cell the start pulse of the driver's bias line, and the ESD testbench the kit-gate controller with KLU. Every figure of the table above came out the same to the digits shown, except the ESD node at ss_cold (2.86 V) and ff_rc_high_1v62 (2.58 V), each 0.01 V lower. Every figure meets its limit.

## With every leaf drawn

The crossings have not been run again with every leaf drawn. crossings/crossings.toml now takes the drawn leaves as signoff/mazret.toml does, but every figure above comes from the schematics of the pad cell, lead-off source, clamp, bias cell and driver. One run of the ESD testbench at ss_cold with the drawn pad cell and lead-off source (and the other leaves as schematics) read 2.866 V at 1 A and 3.198 V at 2 kV (2026-12-21, design note Pad cell layout). The ESD crossings now take about twice as long as before, because each runs the 2 kV strikes too.

## ESD with the drawn core

In the run above, every one of the 16 strikes at ff_hot_low and ss_rc_low_1v62 stopped at about 0.1 ns, at the end of the strike source's step, with "Timestep too small" on node xdut.xesd0.xd4.a1 (inside the secondary diode to vss of esd_in). The strike source now rises in 1 ns instead of 0.1 ns, which is still well inside the 10 ns rise that the network's inductor sets, and both crossings run. Their figures in the table come from `signoff sim` of the esd testbench at those two crossings on 2026-12-20 at 23:41 UTC (crossings/crossings.toml for ff_hot_low and a scratch copy of it for ss_rc_low_1v62, which runs the same testbench). The ss_cold and ff_rc_high_1v62 figures are from the run above, with the 0.1 ns step. The failure note on the ESD crossings gives the details.

## Driver before the mend

The first cut of the driver missed at the crossings. In a scratch run of an earlier revision of the driver testbench (schematic core with wire loads) at ss with low passives, 27 C and 1.62 V, the faster edge read 38.7 ns at code 1 and 19.8 ns at code 2, and at the fast corner and 1.62 V the slower edges were 21% short. The failure note on the driver's edges gives the cause and the mend.
