# Injection driver: binning, leakage and switching kicks

Three faults of the driver's first cut:

- The kit's models are binned by finger width, so a one-finger diode did not mirror a 28-finger leg (the lvt diode came out 12% off). Some small sizes also stop ngspice with "Dsub negative" (nfet W 4 L 1, lvt W 4 L 0.5). The diodes are now four fingers with the same finger width as the legs.
- lvt branch switches leaked at fast and 85 C, which added about 16 uA idle current and let disabled branches pull on the ramp node. The switches are pfet_01v8 and nfet_01v8. They act as cascodes, so the branch current spreads by about 7% over the corners.
- When a branch switch closes, the leg's drain jumps about 1.7 V. Through the gate-drain and channel charge this lifted the NMOS bias by up to 31 mV at code 111, and falling edges came out up to 40% fast. MIM decoupling on both bias lines, NMOS legs at L 0.5 and a 21:1 NMOS leg ratio fixed it.

The figures come from `signoff sim` runs of a driver testbench at tt, slow and fast on 2026-12-20.
