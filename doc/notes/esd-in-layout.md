# Pad cell layout

The pad cell esd_in is drawn by layout/esd_in.tcl from the kit's diode and resistor generators. It measures 59.5 by 60.5 um (3600 um²), and one drawing serves all eight pads.

## Drawing

- D2 (n+ stripes in the substrate, vss to pad) sits at the bottom and D1 (p+ stripes in an n-well, pad to vdd) above it. Each is eight stripes of 2 by 12.5 um, so the area stays at 200 um² and the perimeter is 232 um, which is 5.7 mA per um of junction edge at the 1.33 A of a 2 kV strike.
- The pad band runs between the two diodes on metal 2, metal 3 and metal 4 (5.4 um wide on each). A metal 2 finger 1.6 um wide over every stripe joins it, so each finger carries an eighth of the strike.
- The kit draws each stripe with its own ring of minimum tap and joins the rings on local interconnect only. We put contacts and metal 1 on every ring side and take each side through metal 2 to a metal 3 plate: vss over D2 and along the bottom edge, vdd over D1 and along the top edge. Both plates are 33.7 um wide.
- The pad diodes inject carriers when they conduct. A substrate ring on vss surrounds the well of D1 and collects its holes, and an n-well ring on vdd surrounds D2 and collects its electrons. The kit's ring procedure wells the whole inside of an n ring, so the script keeps only a band of well 0.84 um wide.
- R1 stands to the right as three res_high_po segments of W 5.73 and L 51.6 in parallel, with the pad end at the bottom and in at the top. D3 and D4 (2 by 10 um stripes) sit above D1, and D4's tap ring is strapped on metal 1 to D1's substrate ring.

| port | layer | edge |
|---|---|---|
| pad | metal 3 | left, on the pad band |
| in | metal 2 | right, top |
| vdd | metal 3 | top, full width |
| vss | metal 3 | bottom, full width |

## Schematic changes

| device | before | after | reason |
|---|---|---|---|
| D1, D2 | diode_pd2nw_05v5_esd and diode_pw2nd_05v5_esd, area 200, perim 208 | diode_pd2nw_05v5 and diode_pw2nd_05v5, area 200, perim 232 | Magic extracts only the plain diodes, and eight stripes in place of two |
| D3, D4 | _esd models, area 20, perim 24 | plain models, same size | as D1 and D2 |
| R1 | W 15, L 44.85 | W 5.73, L 51.6, three in parallel | the kit draws res_high_po only at its fixed widths |

R1 is 1006 Ohm at tt against 998 Ohm before (ngspice operating points of both). In the leaf comparison below at tt it carries 1.26 mA at a 1 A strike and 1.63 mA at 2 kV, which is 73 and 95 uA per um of its 17.2 um of total width. The W 15 resistor carried 85 uA/um at 1 A. The noise row reads the same to four digits before and after.

## Diode model

The plain diode models carry an internal series resistance of 600e-12 Ohm (981e-12 for the n+ diode) over the junction area in um², which is near 3e-12 Ohm for D1. We ran the ESD testbench of commit d40314f (KLU, trtol 1) at tt with the four diodes swapped for the plain models, as a plain ngspice run of a copy of the deck that `signoff sim signoff/mazret.toml esd --corner tt` wrote. The operating point needed gmin stepping, and after 407 s of CPU time the first strike had reached 2.1 ns of its 200 ns. The whole testbench with the _esd models takes 250 s. The stall therefore still happens with KLU.

The kit's _esd description of a junction is the plain diode at 1.54 times the area with no internal resistance and 1.11 Ohm in series. We keep the plain diode at its drawn area and give it the 1.11 Ohm through the model's own rs_int parameter, which the kit's _esd wrapper also sets. The model divides rs_int by the area, so rs_int = 1.11 Ohm times the schematic diode's area (222 for D1 and D2, 22.2 for D3 and D4) puts 1.11 Ohm in series with each schematic diode, shared by its stripes. The node behind the resistance is then well conditioned, and the strike runs at the same speed as with the _esd models.

Magic's extraction has no rs_int, so the Makefile writes a simulation netlist of its own, build/layout/esd_in_sim.spice, with the same scripts that merge the fingers of the core, the clamp and the driver (scripts/extract_merged.tcl and scripts/merge_fingers.tcl). They extract the GDS flat with coupling capacitance, join the stripes of each junction into one diode of their summed area and perimeter, and give it rs_int. Both signoff/esd_in.toml and signoff/mazret.toml take it as the cell's `extracted` netlist, and signoff matches it against the schematic. The crossings and signature configurations, which follow mazret.toml, take it too. The budget configuration keeps every leaf as its schematic and runs no strike. The netlist carries 0.30 pF of wiring, 80 fF of it from pad to vdd and 92 fF from pad to vss. The first version of this netlist (to commit a60c83d) came from a script of its own with coupling extraction off, and put 0.35 pF all to vss, because a flat run with other settings had given an implausible 22 pF from pad to vdd. The shared scripts' settings give the values above, and the own row reads the same to 1 mV (2.865 V at slow on the working tree after commit 58a0372).

The chosen model must not read lower than the kit's _esd description of the same junctions. We compared three versions of the cell at the same drawn sizes, each with the rail_clamp schematic on vdd and vss at 0 V, struck through the human-body network of the ESD testbench (plain ngspice with KLU, process and temperature of each corner, resistors and capacitors at their typical values).

| corner | strike | _esd models (V) | plain, no series resistance (V) | plain with rs_int, chosen (V) |
|---|---|---|---|---|
| tt | +1.65 kV | 2.7321 | 2.6714 | 2.7336 |
| tt | -1.65 kV | -0.7910 | -0.7418 | -0.8031 |
| tt | +2.2 kV | 3.0829 | 3.0176 | 3.0836 |
| tt | -2.2 kV | -0.8001 | -0.7427 | -0.8122 |
| slow | +1.65 kV | 2.8697 | 2.8188 | 2.8711 |
| slow | -1.65 kV | -0.8426 | -0.7986 | -0.8545 |
| slow | +2.2 kV | 3.2027 | 3.1404 | 3.2020 |
| slow | -2.2 kV | -0.8505 | -0.7998 | -0.8623 |
| fast | +1.65 kV | 2.5680 | 2.5008 | 2.5692 |
| fast | -1.65 kV | -0.7128 | -0.6540 | -0.7218 |
| fast | +2.2 kV | 2.9513 | 2.8714 | 2.9505 |
| fast | -2.2 kV | -0.7234 | -0.6557 | -0.7324 |

The plain model without the series resistance reads 50 to 80 mV optimistic at in, because the pad stays about 1.1 V lower and R1 carries less current into the secondary diodes. The chosen model reads as high as the _esd description or higher, except at +2.2 kV at slow and fast, where it is 0.7 and 0.8 mV lower. Those two differences are within ngspice's tolerance at this level (reltol 1e-3, about 3 mV). With reltol 1e-5 the chosen model reads 3.2030 V against 3.1998 V at slow and 2.94823 V against 2.94812 V at fast, so it is not optimistic there either.

## Figures

The leaf's own row (esd_in_node) strikes the extracted cell alone through the same network, with the rail_clamp schematic on vdd and vss at 0 V as in the unpowered IP, and takes the larger of the positive peak at in and the depth of its low. The limit is the project's 3.6 V for the mux input node.

| corner | in at a 1 A strike (V) |
|---|---|
| tt | 2.733 |
| slow | 2.868 |
| fast | 2.577 |

Whole-circuit testbenches at tt, before (esd_in as its _esd schematic, commit d40314f) and after (esd_in extracted with rs_int, commit 4185511):

| testbench | figure | before | after |
|---|---|---|---|
| esd | node_peak_v (V) | 2.7287 | 2.7288 |
| esd | node_min_v (V) | -0.7879 | -0.7990 |
| esd | vdd_peak_v (V) | 1.8382 | 1.8383 |
| esd | node_2kv_v (V) | not run | 3.0807 |
| esd | CPU time (s) | 250 | 428 |
| leak | pad_leak_na (nA) | 0.0214 | 0.0314 |
| noise | in_uvrms at vcm 0.2, 0.4, 0.6 (uVrms) | 5.916, 6.009, 6.094 | 5.916, 6.009, 6.094 |
| thd | thd_dbc (dBc) | -94.38 | -94.32 |

The whole configuration, `signoff run -j 1 signoff/esd_in.toml` (DRC, LVS, extraction and the row at three corners), ended SIGNOFF PASS in 20.9 s of CPU time on commit 4185511.

The leak figure rose by 10 pA because ngspice puts its gmin (1e-12 S) across every junction, and D1 was eight junctions 1.6 V in reverse (1.6 pA each in an operating point of one stripe) where it had been one. At the fast corner, where the leak row is judged, the same testbench read 0.133 nA after the change. With the stripes joined into one diode again (commit e1c3ba4) the CI run on a60c83d reads 0.149 nA at fast.

The whole-circuit figures come from `signoff sim signoff/mazret.toml BENCH --corner tt` on 2026-12-21, and the CPU time is user plus system time of that command. The comparison table comes from plain ngspice runs of a leaf deck on the same day.

## Strikes at 2 kV

The esd testbench now also strikes every pad with 2.2 kV of both polarities, which gives the 1.33 A peak of a 2 kV human-body strike through the 100 pF and 1.5 kOhm network. The 2 kV strikes keep the window, the step limits and the check that the node leaves its extreme by 100 ns of the 1 A strikes. They print node_2kv_v, the larger of the peak at the mux input node and the depth of its low, for the row esd_2kv (at most 3.6 V at every corner).

| corner | node_2kv_v (V) | node_peak_v at 1 A (V) | CPU time (s) |
|---|---|---|---|
| tt | 3.0807 | 2.7288 | 428 |
| slow | 3.1934 | 2.8616 | 485 |
| fast | 2.9526 | 2.5731 | 443 |

The positive peak sets the figure at every corner. The 2 kV lows reach -0.81 V at tt. The runs are `signoff sim -j 1 signoff/mazret.toml esd --corner CORNER` on commit 4185511 on 2026-12-21, slow and fast side by side.

The second set of strikes costs about as much as the first, because a strike costs about the same at either level. At tt the testbench took 250 s of CPU time before and 428 s after (475 s in a run on the first drawing of the cell), so the three corners in CI grow by about 9 CPU minutes at the tt timing. A profile of one 2 kV strike (ngspice's rusage) spent 12 s in the transient, of which 10 s loading the devices of the 150 time points, and 2.3 s in the operating point. The time goes into the kit-gate controller and the rest of the unpowered IP at each time point. Only fewer strikes, a shorter window or looser tolerances would cut it, and we kept all three as the 1 A strikes have them.
