# Lead-off source: the first cut's mirror ratio

The first cut of the lead-off cell mirrored each cell's share of the ilo reference (625 nA into a pfet_01v8 diode of W 31.25 and L 8) into a source of W 0.5 and L 8, a nominal ratio of 62.5. The source current came out at 57 nA at tt, 67 nA at slow and 54 nA at fast, four to six times the 10 nA aimed at. The kit's pfet models are binned and scaled by width, so a 0.5 um source does not share the threshold of a 31 um diode. The model even scales the corner shift of the threshold by 1.36 at W 0.5 and by 0.98 at W 31.25.

We rebuilt the cell from one unit device, pfet_01v8 W 1 L 8. The diode is four units in parallel and the source four units in series, with every body at vdd, so both sides see the same bins and the same width and length terms, and the ratio is 16. MN4 in the bias cell keeps the unit's W 8 and takes L 18, which sets the ilo reference to 1.28 to 1.31 uA at tt, slow and fast (ngspice operating points of the bias mirror with the eight cells). That costs 3.7 uA less than the first cut's 5 uA. The source's gate is pulled to vdd while lo_en is low, and a transmission gate ties it to ilo while lo_en is high.

| corner | first cut, 1.62 and 1.98 V (nA) | unit cell, 30 samples at 1.62 and 1.98 V (nA) |
|---|---|---|
| tt | 56.8 to 57.0 | 10.12 to 11.24 |
| slow | 66.8 to 67.0 | 9.88 to 11.13 |
| fast | 54.3 to 54.5 | 10.20 to 11.18 |

The first-cut figures are nominal (`signoff sim signoff/mazret.toml leadoff_current --corner tt,slow,fast --samples 0` on a copy of the first cut). The unit-cell figures come from `signoff sim signoff/mazret.toml leadoff_current --corner CORNER` with its 30 fixed-seed samples, each of the eight sources with its pad at 0.2 and 0.6 V. All runs are of 2026-12-21. The mismatch sigma of one source is about 0.25 nA.
