# Model THD against the transistors

The model bench runs a sine record of its own on the transistors: pad 0 driven through 1 kOhm and esd_in, channel 0 closed from the bench through 50 Ohm, the extracted core, out into 2 pF, 0.4 Vpp at 10 kHz about 0.4 V. The operating point already sits on the sine's start, so one period from 5 us is kept and read every 40 ns (2500 samples). The model runs the same sine from 10 us, after its controller has closed channel 0 and counted its wake, on the same grid, which is a whole number of its 4 ns frames. Both go through ::sig::thd with harmonics 2 to 5, and the row holds the absolute difference. The transistor record takes about 3 CPU seconds a corner, and the whole model bench took 83 CPU seconds at tt against 72 before (`time signoff sim`, 2026-12-21).

The transistors read -94.4, -91.5 and -102.5 dBc at tt, slow and fast, the same as the whole-circuit thd row. Three faults of the model stood between it and those figures.

- The model made harmonics of its own. At fast its HD4 and HD5 were -98 and -101 dBc, which a cubic transfer cannot give. They came from the two kinks at zero error described in the note on the 50 ns edge at fast: a sine's error changes sign twice a period, so the jump of the pair current and the hard minimum at the tail node struck the loop at the same phase every period. With a smooth pair current and a soft minimum they fell below -150 dBc.
- At fast the cubic was fitted on a grid from 0.17 to 0.63 V. The transfer bends below 0.2 V there, and the fit spread that bend over the span as HD3 of -101 dBc, where the transistors give -108 dBc. The transfer read from the ramp itself, applied to the sine, gives -107.6 dBc. The grid now runs from 0.20 to 0.61 V (the input span and the pulse's high level at 1.98 V), which gives -106.5 dBc from the transfer alone.
- At tt the model read -97.1 dBc against -94.4, with HD2 3 dB low. The static transfer gives HD2 of -96.8 dBc. The rest comes from the loop: the follower's error at 10 kHz is f over the loop's unity-gain frequency, about 0.8e-3 of the signal's slope, and that frequency moves with the input pair's gm over the span. The follower testbench now reads the imaginary part of bus over out at 10 kHz with channel 8 held at 0.2, 0.3, 0.4, 0.5 and 0.6 V, which is 10 kHz over the unity-gain frequency at each level. A quadratic through the five (unity_slope_per_v, unity_curve_per_v2) scales the model's loop with the level of its target. Nothing is fitted to the sine record.

The figures below come from `signoff sim signoff/mazret.toml model --corner C` on 2026-12-21.

| corner | transistors (dBc) | model (dBc) | difference (dB) | unity_slope_per_v | unity_curve_per_v2 |
|---|---|---|---|---|---|
| tt | -94.38 | -96.06 | 1.68 | -0.070 | -0.363 |
| slow | -91.46 | -92.51 | 1.04 | -0.135 | -0.294 |
| fast | -102.47 | -103.56 | 1.08 | -0.003 | -0.556 |

The model still reads 1 to 1.7 dB clean at every corner. Note that the harmonics here are a few microvolts (HD2 of -95 dBc is 3.6 uV on 0.2 V), so the cubic's own residual over the span (0.8 to 1.6 uV) is of the same order.
