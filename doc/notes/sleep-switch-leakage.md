# Divider switch leaked at fast

The first switch that opens the injection driver's divider in sleep (MPA) was pfet_01v8 W 20, L 0.15. Off with vdd across it, it drew 0.87 uA at fast (ff, 1.98 V, 85 C), most of the 1 uA that the IP may draw asleep at that corner. A pfet_01v8 of W 1 at L 0.15 leaks 52 nA there, and at L 0.5 only 4 pA.

Every pfet that is off asleep with vdd across it is now L 0.5: MPA, the pd inverter of the bias cell, and the three drive inverters of the driver (the controller holds code 0 in sleep, so the first of them is off). The bias cell's two pull-ups are off while awake and are L 0.5 too, so they leak only picoamps into the mirror lines. These devices are static, so the driver's edges and the bias mirror currents did not move.

The leakage figures come from single-device transients through `signoff sim` on a scratch configuration at fast and tt, 2026-12-21. The note "pfet_01v8 at L 0.15 leaks at fast" records the same behaviour in the rail clamp.
