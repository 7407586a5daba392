# Buffer mirror gate above 0.45 V at fast

The NMOS mirror load of the buffer was first drawn in nfet_01v8 with a long L. At 10 uA and W/L 4 its gate sat near 0.64 V, and only a W/L near 100 would have brought it below the 0.45 V that the input pair needs at 0.2 V in at fast and 85 C.

We moved the mirror to nfet_01v8_lvt 48/4. Its gate is 0.442 V at fast, and the extra 1/f noise still leaves the buffer's input noise near 6 uVrms.

The figures come from `signoff sim` runs of the buffer and bias testbenches (pm and a quiescent-point deck) at tt, slow and fast on 2026-12-20.
