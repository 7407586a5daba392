# Guard ring vias merged at the corners

The buffer's rings are drawn with the kit's sky130::guard_ring procedure. With mcon coverage at 100% on all four sides, the side arrays overlap at each corner and give mcon.1 and mcon.2 errors there, and the metal 1 of the sides meets only at a point (met1.1).

We set the coverage to 90%, so the arrays stop short of the corners, and paint a continuous metal 1 ring over the tap ring. Both rules are then clean.

The errors came from `drc check` in Magic's drc(full) style on the first cut of layout/buf.tcl, on 2026-12-20.
