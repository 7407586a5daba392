# Self-test levels under mismatch, attempt 3: the divider at W 1.41 um

Run: `signoff sim signoff/mazret.toml levels --corner tt`, 30 fixed-seed samples, 25 ns code, 2026-12-21,
with the driver's divider at W 1.41 um, a width that the kit draws, and each L scaled to keep its
resistance (RA 279.7 um, RB 55.09 um, RC 230.97 um).

| figure | value |
|---|---|
| worst error at out (mV) | 6.34, sample 3 |
| samples over 3 mV | 5 of 30 |
| driver edges at tt, 25 ns code (ns) | 23.6 to 26.5, against 23.3 to 26.2 before |

The edges hardly moved, and the worst sample is still set by the buffer's offset. The change was not
kept in this step, because the divider is redrawn at a kit width when the driver is laid out.
