# Pad cell first cut: pad shorted to both rails

The first drawing of the pad cell failed LVS with pad shorted to vdd and to vss, and DRC with p-taps inside an n-well and n-well bands narrower than 0.84 um.

- The kit's ring procedure, called for an n-tap ring round D2, wells the whole inside of the ring. D2's n+ stripes (pad) then sat in the vdd well, and its p-tap rings (vss) in the well as well. The script now erases the well inside the ring and keeps a band 0.84 um wide under the tap.
- The metal 3 that takes the pad band down to R1's pad end overlapped the vss band along the bottom edge by 0.3 um. The pad metal now stops 0.5 um above it, and the vias on R1's ends moved up to suit.
- The vias from D3's ring to the vdd plate were drawn 0.26 um wide, under the 0.28 um minimum of via 2, so Magic cut none and D3's cathode floated. They are 0.32 um wide now.

The failures came from `signoff run signoff/esd_in.toml --only drc,lvs` on the first cuts of layout/esd_in.tcl on 2026-12-21. The same command passes on the drawing as committed.
