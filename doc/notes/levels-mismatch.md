# Self-test levels under mismatch

The held levels at out must sit within 3 mV of 0.25/1.8 and 0.55/1.8 of vdd in every one of 30
fixed-seed mismatch samples (row levels_mismatch). The nominal row (levels) is met at every corner
and at 1.62 and 1.98 V. The mismatch row is not met, and we show below that it can't be with
the buffer as drawn.

The error at out is the divider's ratio error at in8 plus the buffer's offset. The buffer's offset
alone spans -3.94 to +2.62 mV over the 30 samples of the offset testbench (sigma 1.35 mV, run
`signoff sim signoff/mazret.toml offset --corner tt`, 2026-12-21). The locked offset row allows a
sigma of 3 mV, and the buffer meets it with margin, but its worst of 30 samples is already over the
3 mV that the levels row allows for the whole path. Meeting the row needs a buffer offset sigma near
0.8 mV, which means a larger input pair and mirror in the drawn core.

## Attempts

Each attempt has its own record (levels-mismatch-attempt-1.md to -3.md), named in the row's out_of_reach. All three were run with `signoff sim signoff/mazret.toml levels --corner tt` (30 samples, 25 ns code)
on 2026-12-21.

| attempt | divider resistors | in8 sigma, low / high (mV) | worst at out (mV) | samples over 3 mV |
|---|---|---|---|---|
| 1, as designed | W 1 um | 0.95 / 1.81 | 7.37 | 9 |
| 2 | W 2.85 um, L scaled for the same resistance | 0.32 / 0.61 | 5.15 | 5 |
| 3 | W 1.41 um, L scaled for the same resistance | not printed | 6.34 | 5 |

Wider resistors cut the driver's share, but the buffer's offset stays and sets the worst sample.
Attempt 2 also slowed every edge at in8 by about 1.5 ns at tt (the resistors' capacitance to the
substrate grows with their area), which eats into the 30 ns limit of the 25 ns code at slow, so it
was not kept. Attempt 3 left the edges within 0.3 ns of their old values. The kit draws res_high_po
only in fixed widths (1.41 um is one), so the divider moves to one of them when the driver is drawn,
and attempt 3 is the likely choice then.

The pd switch that sleep added to the driver (RA 0.47 um shorter, MPA at its vdd end) reorders the netlist, so the same seeds draw other samples. The CI run of 2026-12-21 on commit 9d8d53d reads 5.46 mV at tt with the divider at W 1 um. The row stays in signoff/pending with that figure and the attempts' best, 5.15 mV.

The park devices in the buffer and the start pulse in the bias cell renumber the netlist again, and the CI run of 2026-12-21 on commit f43452e reads 5.70, 5.54 and 5.70 mV at tt, slow and fast. Neither change touches the held levels (the levels row reads as before), and the buffer's offset sigma in the same run is 1.27 mV at tt.

With the driver drawn, the divider is 83 segments of W 1.41 um, as attempt 3 foresaw, and the drawn blocks are simulated from their extractions. The CI runs of 2026-12-21 on commits a60c83d and 9532021 read 4.10, 3.88 and 4.28 mV at tt, slow and fast, with 12 of the 90 samples over 3 mV. Each segment and each merged finger group now draws its own mismatch, so the samples are new ones, and the worst sample is still set by the buffer's offset (sigma 1.34 mV at tt in the same run).
