# Model bench: slow DC sweeps and the follower's ring

A DC sweep of the extracted core took about 300 Newton iterations a point (0.3 s), so nine channels of 51 points cost 2.5 minutes, nearly the model bench's whole budget. The transfer is now read on a 10 us ramp up and back down through each channel. The follower lags a ramp by its slope over its unity-gain frequency (0.6 mV at 50 mV/us), and the mean of the up and down branches removes that lag. The nine ramps and the resistance points take 12 s at tt.

The first complete run at tt (`signoff sim` on a scratch configuration) gave max_error_mv = 24.2 mV at the 25 ns code, 36.0 mV at 50 ns and 6.4 mV at 100 ns. The static part agrees to a fraction of a millivolt at the held levels. The error comes from the ring after each edge. The transistors undershoot a 25 ns falling edge by 7.5 mV and overshoot a rising edge by 1.5 mV, while the model follower (an integrator with a tanh-limited input and one output pole, fitted to the -90 degree point of the small-signal response and to the 25 to 75% time of a 0.4 V step) settles without a ring. On its way through the undershoot the transistor output passes within 1 mV of its held level, so those samples count as settled, and the model is still 20 mV away there.

The follower had to be fitted to the large-signal step waveform itself, so that the ring after slewing is carried.

## The fix

The follower is now a macro-model of the two-stage buffer. The pair current (slew_rise_vps or slew_fall_vps, the tail current over the Miller capacitor) is split by a tanh of the error, whose linear range puts the small-signal unity-gain frequency at pole_hz. The bus side of the pair drives the Miller integrator at once, and the mirror side drives it through the mirror pole (mirror_hz), which goes with the mirror current to the power mirror_exponent. The tail node follows the lower gate with a lag (pair_tail_ns), and its charge (pair_tail_ratio of the Miller capacitor) adds to the pair current. An output pole (pole2_hz) follows the integrator.

The ring comes from the mirror. While out slews down, the mirror side of the pair is cut off, and its pole recovers slowly once the pair shares the current again, so out runs on past its level. While out slews up, the mirror carries the whole tail current and recovers at once, so the overshoot is small. A linear loop with the small-signal doublet of the follower's AC response at tt (unity gain 12.6 MHz, a pole at 9.2 MHz, a zero at 11.6 MHz) rang equally on both edges and missed each by 2 to 3 mV.

The follower testbench now steps in8 through 1 kOhm between the pulse's levels with 25, 50 and 100 ns edges, and the fit takes the measured bus as its input. The model and the fit step the follower at 1 ns with the same arithmetic, and a simplex fits all eight figures to the whole of the six steps. Two further faults of the driver ramp stood in the way (see the notes on the ramp knee and on the kick from out into in8).

## Results

Each run is `signoff sim` on a scratch configuration with the model bench, one corner at a time. The row is held on the 25 ns code, and the other two codes are printed.

| corner | max_error_mv (25 ns) | 50 ns | 100 ns | follower fit (mV rms) | pole_hz (MHz) | mirror_hz (MHz) | slope of out, 25 ns steps (V/us) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.81 | 0.91 | 0.75 | 0.36 | 11.5 | 20.4 | 6.98 | 79 |
| slow | 0.74 | 0.77 | 0.78 | 0.43 | 11.0 | 35.3 | 5.86 | 79 |
| fast | 1.06 | 2.34 | 0.62 | 0.95 | 12.3 | 13.4 | 8.24 | 77 |

The fit is worst at fast, where it settles on an output pole far above the loop and a weak mirror exponent, and the 50 ns code is there at 2.34 mV. A record of 16384 samples at 25 MHz (655 us) takes 16 s in Icarus Verilog 13.
