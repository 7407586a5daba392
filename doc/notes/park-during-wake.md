# out during the wake count

While park is high the buffer's second stage has no pull-up. MP7, its current source, is taken off the bias line and its gate is pulled to vdd, an nfet holds out at vss, and a second nfet holds the bus (the buffer's inp) at vss. pd still turns the bias off in sleep and falls at the release of sleep, so the tail and the first stage restart during the wake count as before. With both inputs at vss, and x lifted by a small current mirrored from ib, MN6 is already well on when park falls and MP7 comes back. The follower then holds out near vss until the selected channel closes five clocks later.

| device | size (um) | net | reason |
|---|---|---|---|
| MP8 | pfet_01v8_lvt, W 20 (2 fingers), L 0.5 | stage2_gate to ib, gate park | lvt, because ib sits near 0.96 V at slow. Wide, so MP7's gate still steadies ib (doc/notes/park-release.md). |
| MP9 | pfet_01v8, W 1, L 0.5 | stage2_gate to vdd, gate park_b | holds MP7 off. L 0.5, because a pfet_01v8 at L 0.15 leaks 26 nA/um at fast with its gate at its source. |
| MN7 | nfet_01v8, W 4, L 0.5 | out to vss, gate park | was W 0.42, L 4. MP7 is off while parked, so it only takes the Miller kick when the first stage restarts. |
| MN8 | nfet_01v8, W 0.42, L 0.5 | inp to vss, gate park | off, it leaks 3.8 pA from the bus at fast. |
| MP10, MP11 | pfet_01v8_lvt W 5 L 2, pfet_01v8 W 1 L 0.5 | x from vdd through x_pull, gates ib and park_b | 1 uA into x while parked, so MP7's return does not kick out. Off asleep, because ib is then at vdd. |
| MPI, MNI | pfet_01v8 W 0.84 L 0.5, nfet_01v8 W 0.42 L 0.15 | park_b | park's complement, made in the cell, so the ports of buf, mux9 and core stay as they were. |

The devices are added to the buffer cell without changing its size (88 by 90 um), so the core is still 16,836 um2. MN7 and MNI sit right of the second stage, and MN8 sits left of the mirror under the inp riser, so the bus gains only its drain and a few um of wire. The pfets sit in the n-well right of the Miller capacitors. park, park_b and x climb between the two groups on metal 4, and park reaches MN8 along the gap between the substrate and well rings on metal 2. The bias row's gate bar is cut between MPT and MP7.

## Results

The park testbench (benches/model_park.sp) runs the bias schematic and the extracted core. Channel 7 (0.6 V) is closed until sleep at 1 us, when pd and park rise and the channel opens. pd falls at 2 us, park falls 34 clocks of 40 ns later, and channel 3 (0.371 V) closes five clocks after that. Pads are driven through 1 kOhm, logic through 50 Ohm with 1 ns edges, and out carries 2 pF. The model testbench runs it at each corner, and the figures come from `signoff sim signoff/mazret.toml model --corner tt` (then slow and fast), 2026-12-21.

| figure | tt | slow | fast |
|---|---|---|---|
| 1/e time of out from 0.6 V when park rises (ns) | 2.42 | 2.58 | 2.46 |
| park rise to out below 50 mV (ns) | 7.2 | 7.7 | 7.9 |
| largest abs(out) from 20 ns after park rises until it falls (mV) | 4.7 | 4.6 | 5.6 |
| largest abs(out) from park falling until channel 3 closes (mV) | 9.3 | 7.0 | 18.1 |
| close of channel 3 to out within 1 mV of its held level (ns) | 124 | 127 | 113 |
| held out against the pad (mV) | 0.003 | 0.097 | -0.102 |

The same testbench on the drawn core before the change read 664 mV while parked and a 104 ns park time constant at tt.

What the new devices cost when off, and what they left alone:
- The extracted core draws 0.1964 uA asleep at fast against 0.1939 uA before, and out sits 0.09 mV from vss instead of 6.4 mV (a 20 us transient of bias and core, ngspice with the kit's ff models at 1.98 V and 85 C, 2026-12-21).
- MN8 off leaks 3.8 pA at 0.6 V and 3.4 pA at 0.2 V on the bus at fast (operating point of bias and the extracted core, 2026-12-21), against 5 nA a pad and about 0.2 nA now.
- The model testbench fits the bus at 452.9 fF at tt, against 451.0 fF before.
- `signoff run signoff/core.toml` gave SIGNOFF PASS (2026-12-21): core_thd -93.8, -91.1 and -100.8 dBc, core_overshoot at most 1.29, 0.27 and 3.64 %, and the swapped pair fingers still caught by LVS.
- `signoff sim signoff/mazret.toml BENCH --corner tt` (then slow and fast, 2026-12-21) on the rows that see the buffer: phase_margin 74.6, 80.6 and 68.1 deg, track 0.07, 0.16 and 0.14 mV, noise 6.09, 5.72 and 6.46 uVrms, offset_sigma 1.50, 1.51 and 1.49 mV, isolation_stretch -186.6, -185.7 and -187.1 dB, leadoff_detect 709, 715 and 719 us, leadoff_recover 0.41, 0.41 and 0.40 us, levels 0.99 to 1.47, 1.30 to 1.86 and 0.62 to 1.03 mV, and driver edges of 90.8 to 108.0, 45.7 to 53.6 and 23.3 to 26.3 ns at tt, as before at every corner. leadoff_current was run at tt alone (10.0 to 11.2 nA).
- levels_mismatch, which is open, now reads 4.26, 3.93 and 4.43 mV (5.46 mV at tt before). The new devices renumber the extracted core, so every fixed-seed sample draws other values for the same devices. The figure did not improve by design.

## The model

The model holds the bus at vss while park is high and pulls out to vss with park_ns, which the model testbench now reads from the park testbench at each corner. The follower wakes from there on a bus at vss. It does not carry the few mV that out moves between park falling and the channel closing. The model rows at tt, slow and fast read 1.65, 0.60 and 0.62 mV (model), 0.20, 0.86 and 1.15 mV (model_50), 0.15, 0.37 and 0.69 mV (model_100) and 1.67, 1.04 and 1.08 dB (model_thd), with model_slew at 6.98, 5.86 and 8.24 V/us. model_50 at fast rose from 0.70 mV. The transistor record of that code moved by at most 0.21 mV, and the follower fit found other values of its tail lag and mirror pole (2.04 to 0.01 ns, 15.6 to 15.2 MHz). logic_bench and logic_reset read 0 and 0 (`signoff sim signoff/mazret.toml logic`), and the skipped wake count is still caught.

## How the row failed

The first cut parked out with MN7 alone (W 0.42, L 4, about 12 uA). pd falls with sleep, so the bias and the buffer start at once while every switch is still open, and the follower drove out to the floating bus with its second stage (about 100 uA). The sleep testbench read 0.77, 0.88 and 0.49 V at tt, slow and fast over the time that park is high (`signoff sim signoff/mazret.toml sleep --corner tt,slow,fast`, 2026-12-21). The fix first planned, a pfet holding x at vdd, draws a large current asleep (doc/notes/park-pull-up-on-x.md).

## Open

out_sleep, wake, leak and the sleep current rows are whole-circuit rows and were not run on this change.
