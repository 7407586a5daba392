# ngspice fft read a false THD

ngspice's fft command zero-pads a 40001-point record to 65536 points. The harmonics then leak into their neighbours and the THD read -6.6 dBc on a clean follower.

The THD testbenches take a plain DFT over exactly whole periods of a linearized record, with the repeated end point dropped.

The figures come from `signoff sim` runs of a follower THD deck at tt on 2026-12-20.
