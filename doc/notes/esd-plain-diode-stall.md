# Plain pad diodes still stall the ESD testbench with KLU

Magic extracts the pad junctions only as the kit's plain diode_pd2nw_05v5 and diode_pw2nd_05v5. We ran the ESD testbench as it stands today (KLU, trtol 1, the whole circuit unpowered) at tt with the four diodes of every pad cell swapped for the plain models, as a plain ngspice run of a copy of the deck that `signoff sim signoff/mazret.toml esd --corner tt` wrote. The operating point needed gmin stepping, and after 407 s of CPU time the first strike had reached 2.1 ns of its 200 ns, so we stopped it. With the _esd models the whole testbench (sixteen strikes) takes 250 s.

The cause is the one found before with the default solver. The plain models put an internal series resistance of rs_int over the junction area behind each junction, near 3e-12 Ohm for a primary diode, and that node is nearly singular while the reverse-biased diode's cathode (vdd) moves.

The fix is the series resistance that the kit's ESD model gives the same junction. The pad cell's simulation netlist sets rs_int on every plain diode so that each schematic diode has 1.11 Ohm in series, and the testbench then runs each strike in about 15 s again. The design note on the pad cell layout gives the model and its comparison with the kit's _esd description.

The runs were on 2026-12-21, on commit d40314f with the diodes swapped in the copied deck.
