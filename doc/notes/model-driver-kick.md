# out kicks in8 back through the input pair

With the follower fitted to its own step waveforms, the model still missed the falling edges of the pulse by a few millivolts. In the driver testbench, in8 itself undershoots a 25 ns falling edge by 2.3 mV and overshoots a rising one by about 3 mV, and recovers over some 50 ns. The ramp of the model has neither.

While out slews, the input pair's gate capacitance couples the change of out into the bus. The bus sees in8 through the switch, and in8 is the driver's divider with about 9 kOhm of Thevenin resistance, so a fraction of a microamp is enough. A 1 kOhm source in place of the driver shows the same current (0.25 uA while out slews at about 7 V/us) and only a quarter of a millivolt.

The model now adds a kick to in8 while channel 8 is on the bus, kick' = -kick / kick_ns + kick_ratio * out'. The driver testbench saves out besides in8. Each edge is fitted as before, the kick is fitted on what the ramp leaves after its linear part, and the ramps are fitted again on in8 less the kick.

A first kick fit that took the whole edge, ramp included, gave a ratio of 0.25 and left 2.9 mV rms, because the linear ramp does not describe the soft start of the real one. Leaving out the samples up to the end of the linear part gave 0.54 mV rms at tt.

A single delay from tp to the ramp, the mean of the fitted starts, put the falling ramps 2 ns early. Rising ramps start softly and fit to a start just before tp moves, falling ones about 2 ns after it. The model now has a delay for each code and direction, and a fitted start before tp is taken as zero.

The figures come from `signoff sim` of the model testbench on scratch configurations at tt on 2026-12-21, and from a follower testbench with in8 driven through 1 kOhm on the same day.
