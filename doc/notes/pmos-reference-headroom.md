# PMOS reference left the bias mirror no headroom

A pfet_01v8 diode at the buffer's ib pin needs 1.25 to 1.33 V of Vsg at slow and -20 C. That leaves about 0.3 V at ib for the NMOS mirror of the bias block, which then leaves saturation.

The reference, the tail and the second-stage source are pfet_01v8_lvt. ib now sits at 0.88 V at slow.

The figures come from `signoff sim` runs of the buffer and bias testbenches (pm and a quiescent-point deck) at tt, slow and fast on 2026-12-20.
