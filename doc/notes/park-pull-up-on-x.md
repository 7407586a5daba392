# A pull-up on x draws current asleep

The fix first planned for the park row held x, the gate of the output nfet MN6, at vdd with a small pfet while park is high, and held the bus at vss with an nfet. Asleep that forms a path from vdd to vss that only the pull-up limits. With the bus at vss the inp half of the pair has its gate at vss and x at vdd, so it conducts backwards from x into the tail. The inm half has its gate on out, which is parked at vss, so it carries that current on into the diode MN3, and MN4 draws a mirror copy of it from x as well.

A block run of bias and the core schematic with a pfet_01v8 of W 1 um, L 0.15 um on x read 130, 74 and 184 uA asleep at tt, slow and fast, against the 0.1 uA that the IP may draw at tt. A pull-up weak enough for that budget cannot lift x above the tail, so MN6 would no longer hold out against the second stage.

Holding the bus at vdd instead turns the inp half off and breaks the path. It puts vdd on the bus side of every off T-switch, though, and their pfets (W 1 um, L 0.15 um) leak about 26 nA/um at fast with the gate at the source. That variant, with x and the bus both held at vdd, drew 0.62 uA more asleep at fast than the core without it, while the IP's whole budget there is 1 uA and it already uses 0.50 uA.

The drawn fix leaves x alone asleep and takes MP7's gate off the bias line instead (doc/notes/park-during-wake.md).

The runs were plain ngspice decks with the kit's corner models, the bias and core schematics and 1 kOhm pad sources, 2026-12-21.
