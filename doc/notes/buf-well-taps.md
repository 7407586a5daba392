# Buffer well taps too far from the p-diffusion

The first drawing of the buffer had a single n-tap ring around its n-well. Magic's full DRC reported LU.3 (p-diffusion more than 15 um from an n-tap) in 37 places on the bias row and on the input pair, whose inner parts sat more than 15 um from the ring.

Two n-tap strips on vdd now cross the well, one between the two pair rows and one between the pair and the bias row. Every p-diffusion is then within 14.8 um of a tap, and the check is clean.

The error came from `drc check` in Magic's drc(full) style on the first cut of layout/buf.tcl, on 2026-12-20.
