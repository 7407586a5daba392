# Model fits through tcllib

The model bench's fits now use tcllib instead of hand-written numerics:
- The cubic transfer (and the quadratic of the loop's unity-gain frequency over the span) is a least-squares fit by math::linearalgebra::leastSquaresSVD on the rows 1, x, x^2, x^3. leastSquaresSVD drops a null direction without an error, so model_fit::polynomial_fit refuses fewer distinct inputs than coefficients before it is called.
- The follower and ramp fits use math::optimize::nelderMead, through model_fit::minimum. nelderMead counts two iterations for each simplex step, so the step count is doubled when it is asked for.

Nothing hand-written is left of either. The kick fit keeps its own log grid of time constants with the ratio solved in closed form, because one parameter does not need a simplex.

On the same data the SVD fit gives the coefficients of the old normal equations to eleven significant digits (fast, channel 0, grid 0.17 to 0.63 V). The follower fit is not the same search. At fast, on the old follower equations and the same three rounds of 150 steps, the old simplex stopped at 0.95 mV rms and nelderMead at 0.80 mV.

The same commit changed the model's equations and fits (the ramp lead, the smooth pair current and tail node, the loop gain over the span, the cubic's grid), so the table gives every model figure that moved between the commit before and the commit after, at each corner. Each comes from `signoff sim signoff/mazret.toml model --corner C` on 2026-12-21. The slow figures before were run in an export of the earlier commit with the same build.

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| max_error_mv (25 ns) | 0.926 | 1.619 | 0.740 | 0.599 | 1.096 | 0.593 |
| max_error_mv_50 | 0.936 | 0.192 | 0.764 | 0.846 | 2.516 | 1.102 |
| max_error_mv_100 | 0.761 | 0.151 | 0.783 | 0.351 | 0.632 | 0.669 |
| follower_fit_mv | 0.358 | 0.438 | 0.434 | 0.522 | 0.950 | 0.684 |
| fit_residual_uv | 6.59 | 0.83 | 3.28 | 0.77 | 5.92 | 1.61 |
| pole_mhz | 11.50 | 11.53 | 10.96 | 10.99 | 12.20 | 12.23 |
| pole2_mhz | 2204 | 232 | 119 | 2.96 | 48750 | 7494 |
| mirror_mhz | 20.56 | 20.31 | 34.99 | 32.69 | 13.26 | 15.27 |
| mirror_exponent | 0.705 | 0.688 | 1.083 | 0.893 | 0.204 | 0.287 |
| pair_tail_ns | 0.853 | 0.327 | 0.681 | 0.652 | 0.170 | 2.576 |
| pair_tail_ratio | 0.152 | 0.154 | 0.165 | 0.165 | 0.125 | 0.170 |
| slew_rise_vpus | 9.96 | 10.34 | 8.52 | 8.93 | 11.80 | 12.89 |
| slew_fall_vpus | 9.96 | 9.83 | 8.06 | 7.79 | 12.15 | 10.38 |
| offset_mv_0 | -0.0041 | -0.0041 | 0.0895 | 0.0898 | -0.1078 | -0.1073 |
| offset_mv_8 | -0.0020 | -0.0023 | 0.0895 | 0.0898 | -0.1077 | -0.1072 |
| worst_ns (25 ns) | 336.9 | 336.9 | 128.9 | 344.9 | 932.9 | 60.9 |
| worst_ns_50 | 1196.9 | 644.9 | 920.9 | 920.9 | 904.9 | 632.9 |
| worst_ns_100 | 1252.9 | 1252.9 | 248.9 | 416.9 | 1260.9 | 692.9 |

The new figures (drive_lead_ns_K, drive_fall_lead_ns_K, unity_slope_per_v, unity_curve_per_v2 and the three THD figures) are in the notes on the 50 ns edge at fast and on the model's THD. step_slew_vpus, the driver, kick, noise, level, gain and resistance figures did not move.

The follower fit does not land in one valley. At slow it now puts the output pole at 3 MHz, below the loop's unity-gain frequency, and the fit's rms rose at tt and slow while the records improved at every code but the 25 ns one at tt.
