# Pulse-wave signature

This file is written by `make signature` (sig/run.tcl), so edits by hand are lost on the next run.

The signature test runs on the model. Each parameter set is recorded with model/record_tb.sv as 16384 samples at 25 MHz of the 1.8 MHz, 50% duty test pulse on channel 8, once for each edge code. Every record is divided by its own vdd. The fault-free sets give the min and max of each sample, one envelope for each edge code, and the signature of a record is the mean distance of its samples outside that envelope in percent of vdd. This follows the out-of-range deviation of Section II.A of "Measurements of a digital adaptive pulse wave as an ADC test stimulus", whose formula is not in our copy of the paper.

THD is taken on the same model with a 0.4 Vpp, 10 kHz sine on pad 0 (4096 samples over exactly 2 periods, harmonics 2 to 5).

## Parameter sets

The sets come from `tclsh model/model_bench.tcl params` run by `signoff sim` on sig/sig.toml. The low-supply sets are the tt corner simulated at supplies below 1.62 V (`--at vdd=...`).

| set | kind | made as |
|---|---|---|
| tt | fault-free | tt corner, 1.8 V, 27 C |
| slow | fault-free | slow corner, ss at 1.62 V and -20 C |
| fast | fault-free | fast corner, ff at 1.98 V and 85 C |
| tt_mc1 | fault-free | tt, fixed-seed mismatch sample 1 |
| tt_mc2 | fault-free | tt, fixed-seed mismatch sample 2 |
| tt_mc3 | fault-free | tt, fixed-seed mismatch sample 3 |
| tt_mc4 | fault-free | tt, fixed-seed mismatch sample 4 |
| low_1v55 | faulty | low supply: tt blocks simulated at 1.55 V |
| low_1v50 | faulty | low supply: tt blocks simulated at 1.5 V |
| low_1v45 | faulty | low supply: tt blocks simulated at 1.45 V |
| gain_0p92 | faulty | channel 8 gain a1 times 0.92 |
| offset_20mv | faulty | channel 8 offset 20 mV higher |
| pole_slow | faulty | follower pole four times slower |
| wrong_code | faulty | the tt record of the next edge code (0 from 1, 1 from 2, 2 from 0) |

## Results

Signatures are in percent of vdd. The fault-free sets form the envelope, so they read zero.

| set | kind | code 0 (100 ns) | code 1 (50 ns) | code 2 (25 ns) | worst code | THD (dBc) |
|---|---|---|---|---|---|---|
| tt | fault-free | 0 | 0 | 0 | none | -97.1 |
| slow | fault-free | 0 | 0 | 0 | none | -93.1 |
| fast | fault-free | 0 | 0 | 0 | none | -96.9 |
| tt_mc1 | fault-free | 0 | 0 | 0 | none | -96.2 |
| tt_mc2 | fault-free | 0 | 0 | 0 | none | -99.0 |
| tt_mc3 | fault-free | 0 | 0 | 0 | none | -98.9 |
| tt_mc4 | fault-free | 0 | 0 | 0 | none | -96.2 |
| low_1v55 | faulty | 0.1806 | 0.04609 | 0.01632 | 0 | -93.1 |
| low_1v50 | faulty | 0.2256 | 0.05839 | 0.02035 | 0 | -91.8 |
| low_1v45 | faulty | 0.2749 | 0.07206 | 0.02153 | 0 | -90.2 |
| gain_0p92 | faulty | 0.3679 | 0.4294 | 0.4481 | 2 | -97.1 |
| offset_20mv | faulty | 0.9903 | 1.006 | 1.006 | 1 | -97.1 |
| pole_slow | faulty | 2.19 | 2.251 | 2.168 | 1 | -97.0 |
| wrong_code | faulty | 1.391 | 0.5942 | 2.024 | 2 | see tt |

The largest signature at code 0 (100 ns edges) is that of pole_slow.
The largest signature at code 1 (50 ns edges) is that of pole_slow.
The largest signature at code 2 (25 ns edges) is that of pole_slow.

A fault-free set judged against the envelope of the other fault-free sets reads as follows. A fault must stand clear of these figures to be told from a good device outside the sets.

| fault-free set | code 0 | code 1 | code 2 |
|---|---|---|---|
| tt | 0.0002486 | 6.131e-06 | 1.134e-05 |
| slow | 0.03271 | 0.04115 | 0.05437 |
| fast | 0.01079 | 0.03913 | 0.05588 |
| tt_mc1 | 0.01405 | 0.0005624 | 0.001218 |
| tt_mc2 | 0.07223 | 0.06075 | 0.06222 |
| tt_mc3 | 0 | 0.0001356 | 0 |
| tt_mc4 | 0.02253 | 0.008424 | 0.005257 |

## Correlation

The correlation of signature and THD (Pearson) is printed and gates nothing. It is taken over the 13 sets that have a THD of their own (wrong_code is left out), and again over the 10 fault-free and low-supply sets. The path faults act on channel 8 alone, while THD is taken on channel 0, so only the pole and the supply reach both. THD is in dBc, so a positive correlation means that a larger signature goes with a worse THD.

| signature | every set | fault-free and low supply |
|---|---|---|
| code 0 | -0.100 | 0.839 |
| code 1 | -0.203 | 0.840 |
| code 2 | -0.228 | 0.832 |
| largest of the three | -0.108 | 0.839 |

## Run

`make signature` (`tclsh sig/run.tcl`), started 2026-12-21 04:33 UTC and finished after 12.3 minutes, two simulations at a time. The records and logs are in build/sig/.
