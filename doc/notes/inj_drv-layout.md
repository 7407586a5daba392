# Injection driver layout

The driver is drawn by layout/inj_drv.tcl from the kit's device generators and takes 17,457 um2 (signoff's area figure), about 179 by 97 um. It passes DRC in KLayout and Magic and LVS with netgen in signoff/inj_drv.toml. The MIM capacitors lie over the devices, which are wired on metal 1 and 2 only.

## Floorplan

- The PMOS leg array fills the upper half. It holds MPD, MPR and the three PMOS legs as 235 units of two 2/1 lvt fingers about a shared drain, in five rows of 47, inside an n-tap ring with an n-tap strip between rows 2 and 3. Eight dummy units fill the rows, and every row has a dummy finger at each end but for the odd finger described below.
- The NMOS leg array sits below it and holds MND and the three NMOS legs as 171 units of two 2/0.5 fingers in three rows of 57, with two dummy units, inside a p-tap ring. MC lies under it as 20 fingers of 8.6/4.
- Each row carries its drains and sources on metal 1 up to metal 2 tracks above it, one per net, and its gates on a metal 2 line below it. Metal 1 trunks beside the rows join the tracks of all rows.
- The branch switches, one finger per device, sit right of the arrays. The PMOS ones are at the bottom of the PMOS half and the NMOS ones at the top of the NMOS half, with ramp rising between them. The four inverters face each other across the gap between the two rings, where the control inputs enter on metal 1. MPA and MNN sit left of the arrays.
- The divider is one row of 83 segments of 1.41/5.83 in a p-tap ring at the bottom.
- CNB (4 by 2 units) and CPB (4 by 1) cover the arrays, CR (1 by 2) covers the switches and inverters, and CF sits in the gap between CNB and CR.

## Matching

- Leg units are dealt to MPD, MPR and the PMOS legs, and to MND and the NMOS legs, in pairs of places mirrored through the array's centre, each pair to the device furthest behind its share. Every device's centroid is then the array's centre, and each device spreads along every row. The device with an odd count takes the centre place. MPS1 (105 fingers) and MNS2 (163 fingers) have one finger over, which ends the middle row in place of its dummy.
- The divider's segments are all one size. The row holds a dummy, RC (33), RA (20), RB (8), RA (20) and a dummy, so RA and RB, which set the levels, share a centre. RC sits beside them, which keeps out short (note "Driver edges lengthened by the drawn layout").

## Changes to the schematic

| device | was | now | reason |
|---|---|---|---|
| CPB | MIM 60 by 60 | 4 units of 30 by 30 | the kit's generator refuses a side above 30 um (note "Miller capacitor wider than the kit's MIM generator") |
| CNB | MIM 80 by 80 | 8 units of 28.28 by 28.29 | as CPB, same area |
| CR | MIM 36.33 by 36.33 | 2 units of 30 by 19 | as CPB, and 13% smaller to offset the ramp's wiring |
| CF | MIM 3.5 by 3.5 | 5 by 5 | compensates the divider's distributed wiring |
| RA, RB, RC | res_high_po W 1, L 197.53, 38.75, 163.45 | 40, 8 and 33 segments of W 1.41, L 5.83 | W 1 can't be drawn, and whole segments make the ratio |
| MC | 16 fingers | 20 fingers | fits under the NMOS array |

The kit's MIM model has no perimeter term, so units of the same total area keep the capacitance. The segment of 1.41/5.83 is 1.62 kOhm at tt, so RB's 8 segments give the 12.97 kOhm of the old RB, and RC's 33 give 53.48 kOhm against 53.47 kOhm. RA's 40 give 64.82 kOhm against 64.54 kOhm. RA was 0.47 um short to allow for MPA's 150 Ohm, and 40 whole segments make it 0.4% long instead, which lowers both levels by about 0.8 mV (levels below). The next count down would make RA 2% short.

## Simulation netlist

The whole-circuit testbenches and the driver's own testbench simulate build/layout/inj_drv_sim.spice, Magic's C-only extraction with its parallel fingers merged (note "Driver extraction and simulation time").

## Results

The driver's own row, inj_drv_edge_25 in signoff/inj_drv.toml, reads the slower of the rise and fall of the 25 ns code, from the driver alone into 0.4 pF and a 5 uA bias sink, and holds it to the 20 to 30 ns of the whole circuit's edge rows. The 0.4 pF stands for in8 with channel 8 closed, which reads 0.35 pF at 1 MHz and 0.42 pF at 25 MHz in a scratch AC run of the extracted core at tt. `signoff run signoff/inj_drv.toml` on commit a731092 (2026-12-21) gave SIGNOFF PASS in 40.9 s of user and 1.5 s of system time after a fresh `make layout`, with:

| corner | inj_drv_edge_25 (ns) |
|---|---|
| tt | 25.99 |
| slow | 26.71 |
| fast | 25.21 |

The whole-circuit testbenches that the driver decides ran at tt with `signoff sim signoff/mazret.toml BENCH --corner tt` on 2026-12-21: before on commit d40314f with the schematic driver, after on commit a731092 with the drawn driver (levels with `--samples 0`, driver with `--at vdd=1.62,1.98`). The before run of levels also drew its 30 mismatch samples, and its nominal figures are the ones given. levels_mismatch, which is open, was not run after the change.

| figure | limit | before | after |
|---|---|---|---|
| driver edge_ns_100, 1.62 and 1.98 V | 80 to 120 ns | 92.84, 107.97 | 93.06, 108.07 |
| driver edge_ns_50 | 40 to 60 ns | 45.77, 53.57 | 45.57, 52.54 |
| driver edge_ns_25 | 20 to 30 ns | 23.44, 26.27 | 23.75, 26.16 |
| driver edge_min_ns_100 | 80 to 120 ns | 90.80, 106.36 | 90.72, 106.87 |
| driver edge_min_ns_50 | 40 to 60 ns | 45.75, 51.67 | 45.36, 51.32 |
| driver edge_min_ns_25 | 20 to 30 ns | 23.33, 25.32 | 23.73, 25.44 |
| levels level_err_mv, 1.62 and 1.98 V | 3 mV | 0.99, 1.47 | 0.79, 0.79 |
| settle settle_err_mv | 1 mV | 0.0005 | 0.0002 |
| settle edge_ns_100, edge_ns_50, edge_ns_25 | as driver | 102.87, 50.19, 24.75 | 102.42, 49.48, 24.81 |
| test_wake wake_edge_pct, 1.62 and 1.98 V | 20% | 9.49, 7.99 | 9.66, 8.09 |

A scratch rerun of the same test_wake deck at 1.62 V, on the drawn driver, read 9.14%, so that figure moves by about half a percent between runs.

The levels now sit below their targets (low level 0.79 mV under at both supplies) where they sat above them before (high level 0.99 and 1.47 mV over), as RA's extra 0.4% predicts.

The model testbench also carries the driver. `signoff sim signoff/mazret.toml model --corner tt` on commit e94bcb2 read model 0.51 mV, model_50 0.17 mV, model_100 0.26 mV, model_thd 1.67 dB and model_slew 6.98 V/us, against 1.65, 0.20, 0.15 mV, 1.67 dB and 6.98 V/us with the schematic driver (note "Driver bias lines after a wake-up"). It was not run at the other corners.

levels_mismatch, which is open, read 4.37 mV at worst over its 30 samples at tt (`signoff sim signoff/mazret.toml levels --corner tt` on commit cde2c28), with 5 samples over its 3 mV, against 5.70 mV and 9 over with the schematic driver on commit d40314f. The samples draw other values now that the instances differ, so only the spreads compare. The low and high levels at in8 spread by 0.72 and 1.38 mV sigma, against 0.65 and 1.36 mV before.
