# Driver edges short at fast and 1.62 V

At ff, 1.62 V and 85 C with low passives the driver's edges came out 21 to 25% short of 100, 50 and 25 ns, and at ss, 1.98 V and -20 C with high passives the 100 ns code read 119 ns. The edge is the ramp capacitor times vdd over a mirrored current. The current comes from the fixed 10 uA bias input, so vdd enters in full, and the 7 pF edge capacitor was all MIM, whose corners move it by about 11% either way. Process and temperature alone moved the edge by only 2 to 3%. Rise and fall also differed by up to 10% at code 1, because the second PMOS branch added more than its share.

We now form about two thirds of the edge capacitor from the gate oxide of an nfet_01v8 (W 172, L 4) with its gate on the ramp node, beside a 2.7 pF MIM part. The oxide is thinner at ff and thicker at ss, so it moves against the MIM corner that the fast and slow corners pair it with. Its charge grows a little faster than vdd, because the channel only forms above the threshold voltage, and this costs some of what the MIM corner gives back. The second branch is 26.25 PMOS and 22 NMOS units and the third is 57.5 and 40.75 units (a unit is the diode of its side), so that codes 1 and 2 sit in the middle of their windows with the drawn core as the load. The divider and the 100 ns branch are unchanged, so the divider's Thevenin resistance and its load on the ramp node still meet their design-review limits.

| driver testbench, slower and faster of rise and fall | edge_100 (ns) | edge_50 (ns) | edge_25 (ns) |
|---|---|---|---|
| first cut, fast at 1.62 V | 78.8, 74.7 | 39.3, 35.7 | 19.7, 18.6 |
| first cut, slow at 1.98 V | 119.0, 118.2 | 58.9, 56.5 | 28.3, 28.3 |
| now, fast at 1.62 V | 86.1, 83.5 | 42.3, 41.7 | 21.5, 21.2 |
| now, tt at 1.8 V | 99.9, 99.2 | 49.6, 48.8 | 24.7, 24.4 |
| now, slow at 1.98 V | 115.1, 113.0 | 57.6, 55.1 | 28.5, 27.2 |

The margin is about 4% at both ends of every code. The C-only extraction of the drawn core lengthened the 25 ns code by about 2.4% against the schematic core without wire loads, so the branches were sized on the extracted core, and a redrawn core must be checked against the driver rows again.

The first-cut figures come from `signoff sim` runs of an earlier revision of the driver testbench on 2026-12-20 (1 us pulse period, levels read at code 0), with the schematic core and its wire loads. The present figures come from `signoff sim signoff/mazret.toml driver --corner C --at vdd=1.62,1.98` at tt, slow and fast on 2026-12-20, with the drawn core as the load.
