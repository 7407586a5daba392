# Miller capacitor wider than the kit's MIM generator

The buffer's Miller capacitor was a single cap_mim_m3_1 of 31 x 31 um. The kit's Magic generator refuses any side above 30 um ("Capacitor width must be <= 30.0"), so the capacitor could not be drawn as one device.

Cc is now two 16 x 30 um capacitors in parallel (CC1 and CC2), in the schematic and in the layout. Their sum is 1.955 pF against 1.946 pF before, so the GBW and phase margin barely move.

The refusal came from the first trial run of the buffer's Magic script (Magic 8.3.629, sky130A) on 2026-12-20.
