# Lead-off source layout

The lead-off source leadoff is drawn by layout/leadoff.tcl from the kit's pfet and nfet generators. It measures 18.8 by 35.4 um (665 um²), and one drawing serves all eight pads.

## Drawing

- The eight unit devices (pfet_01v8, W 1, L 8) stand in one column with a dummy unit at each end, in the order D S S D D S S D, where D is a diode unit (MPD1 to MPD4) and S a series unit (MPS1 to MPS4). Both halves have their centroid at the middle of the column, so a linear gradient along it moves the diode and the series units alike and the ratio of 16 holds. The dummies have drain, gate and source on vdd.
- Sources and drains leave the column on metal 1 to metal 2 tracks at both sides: vdd and n2 on the left, ilo and the short n1 and n3 jogs on the right. The series gate g climbs the middle of the column on metal 3.
- The switches sit above the column: MPU, MPG and MPI in the same n-well, MNG and MNI above them in a substrate ring. Their terminals reach six metal 3 lanes (g, ilo, vdd, lo_b, lo_en, vss) on metal 2.
- An n-well ring on vdd holds the column and the pfet switches, and a substrate ring on vss the nfets.

| port | layer | edge |
|---|---|---|
| in | metal 2 | left, at MPS4's drain |
| lo_en | metal 3 | left |
| vdd | metal 3 | left |
| ilo | metal 3 | right |
| vss | metal 3 | right |

The schematic is unchanged. Every device is drawn at its schematic size, and the cell has no wire loads.

## Figures

The leaf's own row (leadoff_source) runs the extracted cell alone with lo_en high and an eighth of the bias cell's 1.3 uA sunk from ilo, which is the mirror current that one cell sees in the IP, and holds in at each end of the input span. The limits are those of the whole circuit's leadoff_current row (7 to 15 nA).

| corner | in at 0.2 V (nA) | in at 0.6 V (nA) |
|---|---|---|
| tt | 10.68 | 10.66 |
| slow | 10.40 | 10.39 |
| fast | 10.80 | 10.79 |

Whole-circuit testbenches at tt, before (leadoff as its schematic, commit d40314f) and after (leadoff extracted, commit 4185511):

| testbench | figure | before | after |
|---|---|---|---|
| leadoff_current | leadoff_na, 2 samples at 1.62 and 1.98 V (nA) | 10.28 to 10.97 | 10.36 to 11.15 |
| leadoff | detect_us (us) | 709.33 | 709.54 |
| leadoff | recover_us (us) | 0.412 | 0.413 |
| leak | pad_leak_na (nA) | 0.0214 | 0.0314 |

The nominal source current in the leadoff testbench (source_na) reads 10.667 nA before and after. The two mismatch samples move by up to 0.18 nA, because the extracted devices draw other mismatch values than the schematic's. The leak figure rises because of the pad cell's eight diode stripes, drawn in the same commit (design note Pad cell layout).

The whole configuration, `signoff run -j 1 signoff/leadoff.toml` (DRC, LVS, extraction, the row at three corners and the planted fault), ended SIGNOFF PASS in 20.0 s of CPU time on commit 4185511. The planted fault leaves the top diode unit's drain off the ilo track, and LVS catches it.

The leadoff_current rows come from `signoff sim -j 1 signoff/mazret.toml leadoff_current --corner tt --samples 2`, the fewest samples that signoff takes, and the others from `signoff sim signoff/mazret.toml BENCH --corner tt`, all on 2026-12-21.
