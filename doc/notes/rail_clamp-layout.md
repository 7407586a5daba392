# Rail clamp layout

layout/rail_clamp.tcl draws the clamp in Magic from the kit's device generators with hand-placed wires. The cell is 110.0 by 122.2 um, 13,442 um2 by signoff's LVS figure.

## Floor plan

- The four clamp nfets sit in one row at the bottom left, inside a p-tap ring on vss and an n-well ring on vdd. Their drains and sources each run to a metal 2 strap 11.1 um wide across the row, with via 1 over the full strap height on every contact. The vdd and vss ports are these straps at the left edge, so the strike current leaves the row on wide metal without a turn.
- The gate pads are joined by metal 1 above and below the row and in the gaps between the devices.
- The three inverters (nmos row, pmos row in its own n-well, gates on li) and the timer resistor R1 sit above the clamp. R1 is a snake of 20 legs of res_high_po_0p35.
- C1 and C2 sit right of the clamp and the inverters, and the six squares of C3 share one bottom plate across the top.
- vdd runs up the left edge on metal 3 and vss up the right edge. The clamp gate net is labelled gate, which the clamp testbench probes.

## Changes to the schematic

| device | before | drawn | reason |
|---|---|---|---|
| C1, C2 | cap_mim_m3_1, 35 by 35 um | two squares of 24.7 um (MF 2) | The kit's generator refuses a side above 30 um. By the kit's area and perimeter figures the pair gives 2.478 pF against 2.477 pF. |
| MC1 to MC4 | W 500, 50 fingers of 10 um | W 500, 20 fingers of 25 um | The extraction carries one transistor per finger. With 10 um fingers the clamp testbench took 46 CPU s at tt, with 25 um fingers 23 s, against 4 s on the schematic. |

R1 stays res_high_po with W 0.35 and L 430 in the schematic. The drawn snake extracts as res_high_po_0p35 with l = 429.5 um.

## Own row

rail_clamp_hold holds the peak of vdd to vss at 2.4 V, the clamp's share of the budget for the mux input node at 1 A (Mazret architecture, Blocks and Budgets). benches/rail_clamp_hold.sp strikes vdd of the clamp alone, unpowered and with only its own capacitance, through the human-body network of the esd testbench (1.65 kV, 1 A peak, 10 ns rise). The release after a supply ramp is already held by the clamp_release rows of the whole circuit, whose testbench runs this block alone.

| corner | peak vdd (V) |
|---|---|
| tt | 1.794 |
| slow | 1.826 |
| fast | 1.770 |

The figures come from `signoff run signoff/rail_clamp.toml` on 2026-12-21 at commit 578cca6, which ended SIGNOFF PASS and took 43.6 CPU s (41.8 s user and 1.8 s system under /usr/bin/time, 23.6 s wall). The schematic reads 1.836 V at tt with 25 um fingers and read 1.839 V with 10 um fingers (`signoff sim signoff/rail_clamp.toml hold --corner tt --schematic`, same day).

## Whole-circuit testbenches

Each figure comes from `signoff sim signoff/mazret.toml BENCH --corner tt` on 2026-12-21. Before is commit d40314f, where both the clamp and the bias cell are schematics. After is commit 578cca6, where the extracted clamp stands in and the bias cell is still its schematic.

| testbench | figure | before | after |
|---|---|---|---|
| clamp | clamp_idle_ua (10 us ramp) | 0.00019 | 0.00035 |
| clamp | clamp_idle_1us_ua | 0.00019 | 0.00035 |
| clamp | clamp_idle_1ms_ua | 0.00019 | 0.00035 |
| clamp | clamp_on_1us_ma | 475.95 | 464.33 |
| clamp | gate_peak_v (10 us ramp) | 0.403 | 0.417 |
| esd | node_peak_v | 2.7287 | 2.6832 |
| esd | node_min_v | -0.7879 | -0.7879 |
| esd | vdd_peak_v | 1.8382 | 1.7927 |
| wake | wake_us | 1.6706 | 1.6706 |
| wake | out_sleep_v | 0.005019 | 0.005019 |
| wake | out_fall_us | 0.007775 | 0.007775 |

Every row stays met. The extraction carries 1,414 fF of wiring capacitance over all the cell's nets (signoff's pex figure). The released clamp's idle current nearly doubles but stays below a nanoamp against the 1 uA of the release rows. The extraction and the wider fingers both changed at once, so we did not split the rise between them. The strike peaks fall by 45 mV, close to the 42 mV by which the extracted clamp reads below its schematic in the block testbench.

The clamp testbench took 23.1 CPU s at tt after the change against 4.1 s before, and the esd testbench 226 s against 245 s, on a shared machine.
