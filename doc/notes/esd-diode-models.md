# Plain diode models stalled the ESD transient

The kit's diode_pd2nw_05v5 and diode_pw2nd_05v5 carry a series resistance that works out near 1e-11 Ohm in ngspice. A reverse-biased diode whose cathode (vdd) moves then gave singular-matrix messages on the internal node and about 46 iterations a timepoint, and a single 30 ns strike ran for more than five minutes.

The input cell uses the kit's ESD variants, diode_pd2nw_05v5_esd and diode_pw2nd_05v5_esd. They are the same junctions (area times 1.54) with no internal resistance and a fixed 1.11 Ohm series resistor. The whole ESD testbench then ran in seconds on a stand-in top. The 1.11 Ohm puts the pad near 3.8 V during a 1 A strike, while the mux input node stays near 2.6 V behind the 1 kOhm resistor. The ESD variants have no Magic or netgen device mapping, which is acceptable while esd_in stays a schematic block.

The figures come from `signoff sim` and plain ngspice runs of ESD testbenches on a stand-in top at tt, slow and fast on 2026-12-20, and the ESD row from `signoff sim signoff/mazret.toml esd` at each corner on the same day.

The drawn pad cell has plain diodes, because Magic extracts no others, and its simulation netlist gives each of them the kit's 1.11 Ohm through the model's rs_int. The design note Pad cell layout gives the model and its comparison with the _esd description.
