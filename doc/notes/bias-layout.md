# Bias cell layout

layout/bias.tcl draws the bias cell in Magic from the kit's device generators with hand-placed wires. The cell is 44.0 by 42.9 um, 1,888 um2 by signoff's LVS figure.

## Floor plan

- The mirror units (W 8, L 4) sit in one row in the order dummy, MN2A, MN1A, MN3, MN1B, MN2B, dummy. The input diode's units MN1A and MN1B and the buffer's units MN2A and MN2B share their centroid with MN3, the driver's unit, and every unit has its source on the left, so all carry current the same way. The dummies have gate, source and drain on vss, and LVS drops them.
- MN4 (W 8, L 18) sits alone below the row, centred on the row's axis. A dummy of its length would add 8 by 18 um a side, so it has none.
- The drains reach ibuf and idrv on metal 2 below the row, and the gates reach mirror_gate and ibias on metal 2 above it. mirror_gate runs on metal 3 up the left side to MN4 and to MNG. A p-tap ring on vss surrounds the mirror and MN4.
- The switches and the start pulse sit above the ring, nmos in one row and pmos in another in their own n-well, with gates on li and the pd, awake and timer buses on metal 2 between the rows. The timer capacitor CT sits to the right.
- ibias, ibuf, idrv and ilo leave on metal 2 at the right edge, pd on metal 2 and vdd on metal 1 at the left edge, and vss on metal 1 at the left side of the ring.

## Changes to the schematic

| device | before | drawn | reason |
|---|---|---|---|
| CW1, CW2 | 2 fF wire loads on ibias and mirror_gate | removed | LVS refuses ideal elements, and the extraction now carries the wiring. |
| MNA, MNK | W 10, one finger | W 10, two fingers of 5 um | keeps the switch row 5 um tall |

## Own row

bias_currents holds the worse deviation of ibuf from 10 uA and of idrv from 5 uA to 10%, the project's bound on both lines (rows bias_buffer and bias_driver of the crossings configuration). benches/bias_currents.sp feeds 10 uA into the extracted cell awake and takes each line into a pfet_01v8_lvt diode of the size that takes it in the whole circuit (MPR of the buffer, MPD of the driver).

| corner | vdd (V) | ibuf (uA) | idrv (uA) | figure (%) |
|---|---|---|---|---|
| tt | 1.62 | 10.25 | 5.127 | 2.54 |
| tt | 1.98 | 10.43 | 5.217 | 4.34 |
| slow | 1.62 | 10.17 | 5.088 | 1.75 |
| slow | 1.98 | 10.37 | 5.189 | 3.78 |
| fast | 1.62 | 10.32 | 5.161 | 3.21 |
| fast | 1.98 | 10.48 | 5.241 | 4.82 |

The figures come from `signoff run signoff/bias.toml` on 2026-12-21 at commit 6d319aa, which ended SIGNOFF PASS and took 18.5 CPU s (17.1 s user and 1.4 s system under /usr/bin/time, 11.2 s wall). The schematic reads the same to within 0.01 uA at tt (`signoff sim signoff/bias.toml currents --corner tt --schematic`, same day).

## Whole-circuit testbenches

Each figure comes from `signoff sim signoff/mazret.toml BENCH --corner tt` on 2026-12-21, test_wake at each supply with `--at vdd=V`. Before is commit d40314f, where the clamp and the bias cell are schematics. After is commit d579818, where both extracted cells stand in.

| testbench | figure | before | after |
|---|---|---|---|
| wake | wake_us | 1.6706 | 1.6707 |
| wake | out_sleep_v | 0.005019 | 0.005030 |
| wake | out_fall_us | 0.007775 | 0.00779 |
| test_wake, 1.62 V | wake_edge_pct | 9.4887 | 9.4913 |
| test_wake, 1.98 V | wake_edge_pct | 7.9900 | 7.9887 |
| settle | settle_err_mv | 0.0005 | 0.0005 |
| settle | edge_ns_100 | 102.87 | 102.87 |
| settle | edge_ns_50 | 50.188 | 50.189 |
| settle | edge_ns_25 | 24.750 | 24.751 |
| model | step_slew_vpus (row model_slew) | 6.9801 | 6.9805 |
| model | row model (mV) | 1.6517 | 1.6519 |
| model | row model_50 (mV) | 0.1982 | 0.1969 |
| model | row model_100 (mV) | 0.1502 | 0.1504 |
| model | row model_thd (dB) | 1.6749 | 1.6753 |

Every row stays met, and no figure moves by more than 1%. The extraction carries 107 fF of wiring capacitance over all the cell's nets (signoff's pex figure), where the schematic had 4 fF in its two wire loads.

## Planted fault

tests/faults/bias_mirror_narrow.patch narrows MN2A and MN2B from W 8 to W 0.8. Once the whole-circuit testbenches simulate the extracted cell, a patch of the schematic alone no longer reaches them, so the patch now narrows both units in cells/bias.sch and in layout/bias.tcl alike, as a designer would who changed the unit in both places. Its build is `make cells layout`. The drawn units take their contacts and gate lines from their own width, so the narrow cell still matches its schematic.

We ran `signoff sim signoff/mazret.toml model --corner tt` at commit d579818 on 2026-12-21, the faulty trees in copies with the patch applied and built:

| tree | model_slew (V/us, at least 5) | caught |
|---|---|---|
| clean | 6.9805 | |
| this patch, `make cells layout` | 0.4947 | yes |
| the former patch of the schematic alone, `make cells` | 6.9805 | no |

With the former patch the model testbench simulated the unchanged layout and printed no mismatch, although `signoff extract signoff/bias.toml bias` in that copy reports one (XMN2A with W 1.6 in the schematic against W 16 in the layout).

## Power

The power testbench ran once, after both cells were drawn (`signoff sim signoff/mazret.toml power --corner tt` at commit d579818, 2026-12-21). It read 0.4309 mW against the limit of 0.65 mW, where the CI run on commit f43452e recorded 0.431 mW with both cells as schematics. It took 581 s of user time and 9 min 54 s of wall time on the shared machine, against the 9.0 CPU minutes recorded for it at tt in the note "CI time with the two controller views", so it still sits close to the 10 minutes that a whole-circuit run may take.

Since commit de850bf the fault is listed in signoff/bias.toml and caught by the cell's own row bias_currents, which takes seconds a corner, where model_slew reran the model testbench at every corner in CI. The patch is the same slip, regenerated against the present layout script, and the bias.toml run on that commit caught it.
