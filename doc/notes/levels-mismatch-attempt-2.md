# Self-test levels under mismatch, attempt 2: the divider at W 2.85 um

Run: `signoff sim signoff/mazret.toml levels --corner tt`, 30 fixed-seed samples, 25 ns code, 2026-12-21,
with the driver's divider at W 2.85 um and each L scaled to keep its resistance (RA 566.74 um,
RB 112.58 um, RC 468.21 um), so its mismatch falls with the square root of the area.

| figure | value |
|---|---|
| worst error at out (mV) | 5.15, sample 3 |
| samples over 3 mV | 5 of 30 |
| error at out, sigma low / high (mV) | 1.42 / 1.56 |
| error at in8, sigma low / high (mV) | 0.32 / 0.61 |

The driver's share fell by a factor of three, and the buffer's offset now sets the worst sample.
The larger resistors slowed every edge at in8 by about 1.5 ns at tt (`signoff sim signoff/mazret.toml
driver --corner tt`: 25 ns code 25.5 to 28.3 ns against 23.3 to 26.2 ns), which eats into the
30 ns limit at slow, so the change was not kept.
