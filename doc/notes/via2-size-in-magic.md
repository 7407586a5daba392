# Via 2 drawn too small for a cut

The first cut of the rail clamp's script joined the inverters' vdd rail to the vdd spine with via 1 and via 2 painted 0.26 um wide, the size that via 1 takes. LVS then found the rail, the pmos sources and the resistor's vdd end on a net of their own, apart from vdd.

Magic's own extraction shows that stack as connected, but the GDS that Magic writes, and that signoff extracts, holds no via 2 there. A via 2 cut is 0.2 um with 0.04 um of metal on each side, so Magic writes none into an area of 0.26 um. A scratch cell with the same stack (Magic 8.3.629, sky130A, 2026-12-21) showed it: with 0.28 um the GDS holds the cut, with 0.26 um it holds only the metals.

Every via 2 in layout/rail_clamp.tcl and layout/bias.tcl is now at least 0.28 um and every via 3 at least 0.32 um. LVS of both blocks matches.

The failure came from `signoff extract signoff/rail_clamp.toml rail_clamp` on the first cut of layout/rail_clamp.tcl, on 2026-12-21.
