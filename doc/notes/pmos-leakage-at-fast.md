# pfet_01v8 at L 0.15 leaks at fast

In the rail clamp's gate driver, pfet_01v8 at L 0.15 drew 44 nA/um at ff, 85 C and 1.98 V, against 6.7 pA/um at L 0.2. With the last driver stage at L 0.15 the clamp block idled at 4.45 uA at fast. During a power-up ramp the first inverter also held its output high while vdd was under 0.7 V, and the clamp drew 6.1 mA.

Every driver PMOS is now L 0.2, and the first inverter is skewed to trip low. The block idles at 7 nA at fast and the clamp peaks at 6.5 uA during a 10 us ramp. The 2000 um clamp device itself leaks only 5.5 nA at fast, so the clamp leakage that the design review expected at ff and 85 C did not appear in the models.

The figures come from `signoff sim` runs of the clamp testbench (benches/clamp.sp) and its scratch variants at fast on 2026-12-20.
