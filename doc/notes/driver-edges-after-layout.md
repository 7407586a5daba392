# Driver edges lengthened by the drawn layout

The first extraction of the drawn driver, from a drawing of layout/inj_drv.tcl that was not committed, made every edge slower. In the driver's own testbench (code 2 into 0.4 pF) the 25 ns code read 28.00 ns at tt, 29.44 ns at slow and 26.63 ns at fast, against 26.30, 26.93 and 25.60 ns for its schematic with the same split capacitors and resistor segments. The slow corner was 2% from the row's 30 ns, and the whole circuit had kept only about 4% margin at slow and 1.98 V (note "Driver edges short at fast and 1.62 V").

## Cause

We removed groups of wiring capacitors from the sign-off's extracted netlist (scratch copies of the driver's testbench in ngspice at tt, for code 0 and code 2) to find which ones moved the edges:

| removed from the extraction | code 0 (ns) | code 2 (ns) |
|---|---|---|
| nothing | 108.6 | 28.00 |
| every wiring capacitor | 103.8 | 26.23 |
| all but those on ramp | 108.0 | 26.97 |
| those on the divider's nodes (out, top and the 80 joints) | not run | 26.65 |

- ramp carried 245 fF of wiring, most of it to vss, from the routes to MC, CR and the switches. That lengthens every code by about 4%.
- Each of the divider's 80 joints carries 1.5 to 2 fF of pads and bridges under CNB's bottom plate, so RC and RA act as distributed RC lines. Links across the array added 23 fF (rc_mid, a node in the middle of RC) and 37 fF (out). The divider's share grows with resistance, so it is largest at slow.

## Fix

- The divider was rearranged as RC (33), RA (20), RB (8), RA (20) with a dummy at each end. RC no longer needs a link across the array, and out runs 62 um instead of 176 um. RA and RB still share a centre. That brought code 2 to 27.55, 28.88 and 26.28 ns at tt, slow and fast.
- CR went from two units of 30 by 22 um to two of 30 by 19 um, which takes out about as much capacitance as the ramp wiring and the leg nodes add. The MIM share of the ramp capacitance is now 2.3 pF, with 0.23 pF of wiring beside it.
- CF went from 3.5 by 3.5 um to 5 by 5 um. It bypasses the distributed capacitance of RC, and its effect is largest where the resistance is highest, so it pulls slow in more than fast.

## Results

The driver's own testbench, from `signoff run signoff/inj_drv.toml` and `signoff sim signoff/inj_drv.toml edge --corner C` (with `--schematic` for the first column) on 2026-12-21, the last column on commit a731092:

| corner | schematic, first cut (ns) | first extraction (ns) | now (ns) |
|---|---|---|---|
| tt | 26.30 | 28.00 | 25.99 |
| slow | 26.93 | 29.44 | 26.71 |
| fast | 25.60 | 26.63 | 25.21 |

The whole circuit with the extracted driver and core (`signoff sim signoff/mazret.toml driver --corner C --at vdd=1.62,1.98` on commit a731092, 2026-12-21) reads these slower and faster edges of each code at the two corners that bound the rows. The earlier figures are those of the note "Driver edges short at fast and 1.62 V", with the schematic driver.

| corner, supply | code 0 (ns) | code 1 (ns) | code 2 (ns) | earlier, code 0, 1, 2 (ns) |
|---|---|---|---|---|
| slow, 1.98 V | 115.81, 114.72 | 56.80, 55.30 | 28.45, 27.64 | 115.1, 57.6, 28.5 (slower) |
| fast, 1.62 V | 85.64, 83.31 | 41.93, 41.19 | 21.77, 21.48 | 83.5, 41.7, 21.2 (faster) |

The fast corner's code 1 lost about 1.3% of its margin and now sits 3.0% above the 40 ns limit. The other codes keep 3.5% or more at both ends.
