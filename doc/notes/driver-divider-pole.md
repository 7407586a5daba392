# Divider pole stretched the 25 ns edge

The driver's mixing divider (about 9 kOhm Thevenin) against about 0.6 pF of switch and bus load is a 6 to 7 ns pole. At slow it stretched the 25 ns code to 27% over its nominal time.

A MIM capacitor of about 81 fF across the ramp resistor makes the divider a compensated attenuator. Both the resistor ratio and the capacitor ratio are fixed, so the compensation tracks the corners. It depends on the bus capacitance, so the edge rows are read at in8 of the whole circuit with mux9 and the buffer as the load.
