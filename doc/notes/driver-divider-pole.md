# Divider pole stretched the 25 ns edge

The driver's mixing divider (about 9 kOhm Thevenin) against about 0.6 pF of switch and bus load is a 6 to 7 ns pole. At slow it stretched the 25 ns code to 27% over its nominal time.

A MIM capacitor of about 81 fF across the ramp resistor makes the divider a compensated attenuator. Both the resistor ratio and the capacitor ratio are fixed, so the compensation tracks the corners. It depends on the bus capacitance, so the edge rows are read at in8 of the whole circuit with mux9 and the buffer as the load.

With mux9 and the buffer as the real load, the 81 fF capacitor overcompensated. The 25 ns code came out at 19.7 ns at fast in the whole circuit (row edge_25, limit 20 to 30 ns), while the 100 ns code was untouched. The capacitor is now 3.5 by 3.5 um. In a driver testbench loaded by core (signoff sim at each corner), the 25 ns code then reads 27.2 ns at slow and 21.2 ns at fast, against 26.7 and 21.0 ns with 4.5 by 4.5 um and 19.6 ns at fast with the first size.

The figures come from `signoff sim` runs on 2026-12-20: the driver testbench with a stand-in load, the settle testbench of the whole circuit at each corner, and a driver testbench loaded by core.
