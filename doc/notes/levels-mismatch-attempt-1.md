# Self-test levels under mismatch, attempt 1: the divider as designed

Run: `signoff sim signoff/mazret.toml levels --corner tt`, 30 fixed-seed samples, 25 ns code, 2026-12-21.

The driver's res_high_po divider is drawn at W 1 um (RA L 198 um, RB L 38.75 um, RC L 163.45 um).

| figure | value |
|---|---|
| worst error at out (mV) | 7.37, sample 3 |
| samples over 3 mV | 9 of 30 |
| error at out, sigma low / high (mV) | 1.77 / 2.43 |
| error at in8, sigma low / high (mV) | 0.95 / 1.81 |

The buffer's offset testbench at tt spans -3.94 to +2.62 mV over its 30 samples (sigma 1.35 mV), so
the buffer alone already puts the worst sample over 3 mV.
