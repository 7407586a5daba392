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
| tt | fault-free | 0 | 0 | 0 | none | -96.1 |
| slow | fault-free | 0 | 0 | 0 | none | -92.5 |
| fast | fault-free | 0 | 0 | 0 | none | -103.6 |
| tt_mc1 | fault-free | 0 | 0 | 0 | none | -96.6 |
| tt_mc2 | fault-free | 0 | 0 | 0 | none | -97.1 |
| tt_mc3 | fault-free | 0 | 0 | 0 | none | -95.2 |
| tt_mc4 | fault-free | 0 | 0 | 0 | none | -95.4 |
| low_1v55 | faulty | 0.1007 | 0.02947 | 0.008416 | 0 | -93.4 |
| low_1v50 | faulty | 0.1378 | 0.03798 | 0.01081 | 0 | -92.4 |
| low_1v45 | faulty | 0.1749 | 0.04586 | 0.01298 | 0 | -90.9 |
| gain_0p92 | faulty | 0.3431 | 0.4191 | 0.4342 | 2 | -96.1 |
| offset_20mv | faulty | 0.807 | 0.8256 | 0.8109 | 1 | -96.1 |
| pole_slow | faulty | 2.148 | 2.215 | 2.156 | 1 | -90.1 |
| wrong_code | faulty | 1.199 | 0.5224 | 1.865 | 2 | see tt |

The largest signature at code 0 (100 ns edges) is that of pole_slow.
The largest signature at code 1 (50 ns edges) is that of pole_slow.
The largest signature at code 2 (25 ns edges) is that of pole_slow.

A fault-free set judged against the envelope of the other fault-free sets reads as follows. A fault must stand clear of these figures to be told from a good device outside the sets.

| fault-free set | code 0 | code 1 | code 2 |
|---|---|---|---|
| tt | 0.0004054 | 0.0002271 | 0 |
| slow | 0.002396 | 0.01554 | 0.03064 |
| fast | 0.01851 | 0.03571 | 0.03305 |
| tt_mc1 | 0.1083 | 0.0437 | 0.03259 |
| tt_mc2 | 0.003559 | 0.00226 | 0.006126 |
| tt_mc3 | 0.1796 | 0.1719 | 0.1756 |
| tt_mc4 | 0 | 4.017e-05 | 0.00252 |

## Correlation

The correlation of signature and THD (Pearson) is printed and gates nothing. It is taken over the 13 sets that have a THD of their own (wrong_code is left out), and again over the 10 fault-free and low-supply sets. The path faults act on channel 8 alone, while THD is taken on channel 0, so only the pole and the supply reach both. THD is in dBc, so a positive correlation means that a larger signature goes with a worse THD.

| signature | every set | fault-free and low supply |
|---|---|---|
| code 0 | 0.430 | 0.625 |
| code 1 | 0.385 | 0.624 |
| code 2 | 0.372 | 0.624 |
| largest of the three | 0.425 | 0.625 |

## Run

`make signature` (`tclsh sig/run.tcl`), started 2026-12-21 09:45 UTC and finished after 12.6 minutes, two simulations at a time. The records and logs are in build/sig/.
