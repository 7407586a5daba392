# N-well guard ring drawn as a filled well

The rail clamp's four nfets sit in a substrate ring on vss inside an n-well ring on vdd. The kit's sky130::guard_ring procedure, called with the n-well as its substrate layer, paints the n-well as a filled box under the whole ring. The first extraction of the clamp therefore found the clamp nfets inside an n-well and reported vdd and vss shorted through it ("the ports vdd and vss are shorted (that net is the substrate's)").

With the inside of the n-well cleared after both rings were drawn, Magic's DRC still reported tap errors along the substrate ring: n-tap without its well (diff/tap.10), where the ring holds only p-taps, and p-tap contacts without their overlap (licon.7 and licon.1).

The script now draws the n-well ring first, clears the well inside it (leaving a band 0.86 um wide under the ring), and draws the substrate ring after that. DRC and LVS are then clean.

The tap strips of the inverter rows had a separate licon.7 error at their ends, because sky130::draw_contact leaves no tap beyond the contact there. They are painted as a tap rectangle that reaches 0.2 um past the contact at each end.

The failures came from `signoff extract signoff/rail_clamp.toml rail_clamp` and `signoff run signoff/rail_clamp.toml --only drc` on the first cuts of layout/rail_clamp.tcl, on 2026-12-21.
