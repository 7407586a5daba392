# ESD testbench stopped with the drawn core at two crossings

With the C-only extraction of the drawn core in place of its schematic, the ESD testbench gave no figure at ff, 1.62 V, 85 C and at ss, 1.62 V, 27 C with low passives. Every one of the 16 strikes stopped at about 0.1 ns, where the strike source ends its step, with "Timestep too small" on node xdut.xesd0.xd4.a1, the inner node of the secondary diode to vss in esd_in. The same testbench with the drawn core ran at ss, 1.62 V, -20 C (2.87 V) and at ff, 1.62 V, 27 C with high passives (2.59 V).

With the schematic core and the present driver, the ff, 1.62 V, 85 C crossing gives 2.57 V, so the failure follows the drawn core. The strike source stepped from 0 to the full strike voltage in 0.1 ns. At that corner of the waveform the diode's inner node needed a time step below ngspice's floor. Why only the extracted core tips it over was not traced. The step now takes 1 ns, still well inside the 10 ns rise that the inductor sets. Integration with gear instead of the default trapezoid also ran, and the two gave node peaks 2 mV apart at ff_hot_low on one strike. With the 1 ns step, ff_hot_low gives 2.57 V and ss_rc_low_1v62 gives 2.82 V over all 16 strikes.

The runs were `make crossings` (crossings/crossings.toml, esd at each crossing) on 2026-12-20 from 23:08 UTC, the same esd testbench at ff_hot_low in a scratch configuration without the core's layout key at 23:28 UTC, single-strike trials of the 1 ns step and of gear at ff_hot_low at 23:37 UTC, and the whole testbench with the 1 ns step at both crossings at 23:41 UTC.
