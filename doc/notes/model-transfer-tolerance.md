# Model THD after the leaves were extracted

The first CI run with every leaf drawn (commit ef9f2ca, 2026-12-21) failed model_thd at tt and fast: the model read 2.47 and 2.68 dB cleaner than the transistors, against 1.67 and 1.08 dB in the run on f43452e. The transistors' THD had not moved (-94.32 and -102.36 dBc against -94.38 and -102.47). The model's had, because its static transfer had.

The model takes each channel's transfer from a 10 us ramp in benches/model_dc.sp and fits a cubic over the span. Its second and third terms are a few microvolts (a2 of 1.2e-4 at tt and 2.4e-5 at fast, over a swing of 0.2 V), which is the size of the transient's own truncation error at the default reltol of 1e-3. The extracted leaves changed the time steps, and with them a2 by 10% at tt and 37% at fast, although the circuit's distortion had not changed.

We set reltol to 1e-5 in that deck. The fit then holds still: a second run with reltol 1e-5 and vntol 1e-8 in both the transfer and the sine decks gave the same THD to 0.001 dB at fast. The deck takes about 1 s longer a corner.

| corner | difference (dB) |
|---|---|
| tt | 1.43 |
| slow | 1.38 |
| fast | 1.92 |

The figures come from `signoff sim signoff/mazret.toml model --corner C` on 2026-12-21 on the working tree after commit de850bf, with the core, clamp and driver simulated with merged fingers. At fast the model reads -104.28 dBc against the transistors' -102.36. A scratch run at tt with the per-finger core and the same tolerance read 0.13 dB, so the merged core moves the tt figure by about a dB, which is a shift of well under a microvolt in the harmonics. At fast the model is still 1.9 dB clean, against the row's 2 dB. The earlier 1.08 dB there came partly from the inflated a2 of the coarse ramp, so the margin was always thinner than it read.
