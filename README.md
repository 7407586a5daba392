# Mazret

Mazret is the protected analog input path of a SKY130 wearable biopotential and sensor chip. One of eight ESD-protected pads, or an internal pulse channel, passes through a T-switch multiplexer into a unity-gain two-stage Miller buffer that drives the ADC's 2 pF sampling capacitor. The ninth channel injects a pulse with controlled edges (100, 50 or 25 ns, full ramp: the 10 to 90% time divided by 0.8), so that a tester or the on-chip processor can check the whole path with a time-domain signature. The supply is 1.8 V (1.62 to 1.98 V), the temperature range is -20 to 85 C and the input span is 0.2 to 0.6 V. There is no trim.

```
pad0..7 -> esd_in x8 --in0..7--> +---------- core (drawn) ----------+
           leadoff x8 -> in0..7  |  mux9: 9 x tswitch --bus--> buf  |--> out -> 2 pF
tp -> ctrl --tp_gated--> inj_drv --in8-->                 park --> |
sel, test_en, edge, sleep, leadoff_en, clk, rst_n -> ctrl          |
        --en0..8, drive0..2, pd, park, lo_en                       |
ibias -> bias --> buf, inj_drv, leadoff   rail_clamp across vdd/vss +
```

Three modes serve a wearable front end. sleep powers the path down and parks out at vss without a clock, and after its release a wake count of 32 clocks lets the buffer start before the selected channel closes. leadoff_en turns on a current source of about 10.5 nA on each pad, so an open electrode drives its channel above the span within a millisecond. With test_en high and tp held, channel 8 rests at 0.25/1.8 or 0.55/1.8 of vdd, two quiet levels from which a tester reads the path's offset and gain. The datasheet's Modes section gives their timing.

The controller (rtl/ctrl.sv) has two views. Its kit-gate netlist, 126 sky130_fd_sc_hd cells from scripts/synth.tcl, is the IP's netlist, and testbenches run it as transistors where its own current or timing is the figure: the gates testbench (sleep current and the break-before-make gap), power, and the unpowered ESD strike. Where the logic only acts (scan, thd, settle, leak, wake and test_wake), the testbenches run the RTL itself in Icarus inside ngspice through XSPICE d_cosim (spice/ctrl_cosim.spice), as a mixed-signal top level is run. Its pins cross at vdd/2, and every output reaches the analog blocks through a kit buffer cell simulated as transistors on the IP's rails. The logic testbench compares the kit-gate netlist with the RTL in Icarus (row gates_equivalence).

## Results

Every analog block is drawn, and every whole-circuit testbench simulates the extracted blocks (capacitance only) in place of their schematics. The buffer's own testbenches (offset, phase margin, track) still take the buffer cell as its schematic, with the extracted bias cell. The source column says which netlist each figure comes from, and for a whole-circuit testbench which view of the controller ran. The figures come from the CI run of 2026-12-21 (`.ci/run` in a fresh clone of commit 9532021, with an empty HOME, which runs `signoff run` on every configuration in signoff/). core.toml and the five leaf configurations gave SIGNOFF PASS, and mazret.toml met every row but levels_mismatch, which is open and out of reach. The datasheet, doc/datasheet.md, gives every row at every corner with its curves and the error budget.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| scan_tt, scan: worst level error at out (mV) | 10 | 0.78 | 0.68 | 0.84 | whole circuit, every block extracted, controller in Verilog |
| thd: 0.4 Vpp at 10 kHz, pad to out (dBc) | -68 | -94.3 | -91.4 | -102.4 | whole circuit, every block extracted, controller in Verilog |
| noise: input, 0.5 Hz to 10 kHz, worst vcm (uVrms) | 15 | 6.09 | 5.72 | 6.46 | .noise, pad cell, core, bias and driver extracted |
| offset_sigma: 30 fixed-seed samples (mV) | 3 | 1.34 | 1.35 | 1.33 | buf schematic, bias extracted |
| settle: error 250 ns after each edge (mV) | 1 | 0.0003 | 0.0028 | 0.0005 | whole circuit, every block extracted, controller in Verilog |
| leak: pad current (nA) | 5 | | | 0.149 | whole circuit, every block extracted, controller in Verilog (fast only) |
| esd: mux input node at a 1 A strike (V) | 3.6 | 2.68 | 2.82 | 2.53 | whole circuit, every block extracted, controller as kit gates, unpowered |
| esd_2kv: the same at a 2 kV strike (1.33 A), both polarities (V) | 3.6 | 3.02 | 3.13 | 2.89 | whole circuit, every block extracted, controller as kit gates, unpowered |
| power: larger of normal and test mode (mW) | 0.65 | 0.431 | | | whole circuit, every block extracted, controller as kit gates (tt only) |
| phase_margin: follower into 2.1 pF (deg) | 45 | 74.6 | 80.6 | 68.1 | buf schematic, bias extracted |
| edge_100, edge_50, edge_25 at in8, full ramp: the 10 to 90% time divided by 0.8 (ns) | within 20% | 102.5, 49.5, 24.9 | 102.0, 50.3, 26.2 | 103.2, 49.0, 23.8 | whole circuit, every block extracted, controller in Verilog |
| driver edges at 1.62 and 1.98 V, slowest and fastest of rise and fall, full ramp (ns) | within 20% | 90.8 to 108.1, 45.4 to 52.6, 23.8 to 26.2 | 98.7 to 115.8, 49.6 to 56.8, 25.9 to 28.6 | 83.3 to 100.0, 41.2 to 48.1, 21.5 to 23.8 | driver, core and bias extracted |
| track: follower error, 0.15 to 0.65 V (mV) | 10 | 0.07 | 0.16 | 0.14 | buf schematic, bias extracted |
| clamp_release, after ramps of 10 us, 1 us and 1 ms (uA) | 1 | 0.0004 | 0.0002 | 0.008 | rail_clamp extracted |
| thd_stretch (stretch, dBc) | -76 | -94.3 | -91.4 | -102.4 | whole circuit, every block extracted, controller in Verilog |
| isolation_stretch (stretch, dB) | -90 | -186.6 | -185.7 | -187.0 | core, pads, clamp, bias and driver extracted |
| model, model_50, model_100: largest model error at a settled sample of the 25, 50 and 100 ns records (mV) | 2 | 0.71, 0.18, 0.27 | 0.74, 0.91, 0.39 | 0.49, 0.46, 0.75 | model in Icarus against the transistors, every block extracted |
| model_thd: model THD against the transistors' on the same 10 kHz record (dB) | 2 | 1.40 | 1.39 | 1.87 | the same |
| model_slew: slower 25 to 75% slope of out on 25 ns steps (V/us) | at least 5 | 7.00 | 5.88 | 8.27 | model testbench, every block extracted |
| logic_bench, logic_reset: failed checks, unknown outputs after reset | 0, 0 | 0, 0 | | | model and controller in Icarus (no corner) |
| gates_equivalence: kit-gate netlist against the RTL (mismatches) | 0 | 0 | | | both views in Icarus under the logic testbench's stimulus (no corner) |
| flow_violations, flow_slack_slow, flow_slack_fast (ns) | 0, at least 0, at least 0 | 0, 0.277, 0.207 | | | controller through the stock OpenROAD flow, sky130hd (no corner) |

The modes have rows of their own.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| sleep_current_tt, sleep_current: vdd current asleep, clk stopped (uA) | 0.1 at tt, 1 | 0.0078 | 0.0047 | 0.519 | whole circuit, every block extracted, controller as kit gates |
| sleep_current_clocked: the same with clk running at 25 MHz (uA) | 1 | 0.225 | 0.159 | 1.028 | the same (judged at tt only, where its budget is stated) |
| bbm_gap: shortest time from an enable falling to the next rising, both through vdd/2 (ns) | at least 20 | 40.0 | 40.1 | 40.0 | the same |
| out_sleep: out while park is high (V) | 0.05 | 0.0050 | 0.0048 | 0.0051 | whole circuit, every block extracted, controller in Verilog |
| park_entry: out below 50 mV after sleep rises from a closed channel (us) | 0.1 | 0.0078 | 0.0087 | 0.0084 | the same |
| wake: release of sleep to out within 1 mV of the pad (us) | 10 | 1.67 | 1.68 | 1.66 | the same |
| test_wake: worst edge at in8 after a wake, first four of each direction, 100 and 25 ns codes, full ramp, 1.62 and 1.98 V (%) | 20 | 8.1 to 9.6 | 4.3 to 15.9 | 7.1 to 17.2 | the same |
| leadoff_current: each source at 1.62 and 1.98 V, 30 samples (nA) | 7 to 15 | 10.2 to 11.2 | 9.9 to 11.1 | 10.2 to 11.2 | lead-off source, pad cell and bias extracted |
| leadoff_detect: open pad with 10 pF above 0.65 V at 7 nA (us) | 1000 | 712 | 717 | 717 | the same with the core |
| leadoff_recover: next channel within 1 mV (us) | 1 | 0.42 | 0.41 | 0.39 | the same |
| levels: held levels at out against their ratios, 1.62 and 1.98 V (mV) | 3 | 0.79 | 0.68 to 0.94 | 0.84 to 0.89 | driver, bias and core extracted |
| levels_mismatch: the same over 30 samples (mV), open | 3 | 4.10 | 3.88 | 4.28 | the same |

out_sleep counts out from time zero asleep through the first wake count, and, after a second sleep entered from a closed channel at pad 3's level, from 100 ns after sleep rises through the second wake count. park_entry holds the fall within those 100 ns. test_wake reads the self-test's edges right after a wake-up, which a start pulse on the driver's bias line brings within 20% from the first edge (doc/notes/driver-lines-after-wake.md). levels_mismatch is out of reach with the drawn buffer, whose own offset (sigma 1.34 mV at tt in the same run) already puts its worst of 30 samples near the 3 mV that the row allows for the whole path (doc/notes/levels-mismatch.md).

The isolation figure counts what couples from a 1 V tone on an off pad to out while channel 0 is closed: the off T-switches, the extracted wiring, and the supply through its 0.5 Ohm source. The enables come from kit inverters. The substrate is ideal, so substrate coupling is not in the figure.

Each drawn block has a configuration of its own with one row on the block alone, so every figure there comes from its extraction alone. core.toml holds the core to the specification's THD with 2 kOhm in front of channel 0, and to a small-step overshoot that shows the extracted loop stable.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| core_thd: 0.4 Vpp at 10 kHz into channel 0 (dBc) | -68 | -93.8 | -91.6 | -100.6 | core extracted |
| core_overshoot: 10 mV step at vcm 0.2, 0.4 and 0.6 V (%) | 15 | 1.34 | 0.29 | 3.72 | core extracted |
| esd_in_node: in at a 1 A strike, unpowered, with the clamp schematic on vdd (V) | 3.6 | 2.73 | 2.86 | 2.58 | pad cell extracted |
| leadoff_source: source current with in at 0.2 and 0.6 V (nA) | 7 to 15 | 10.7 | 10.4 | 10.8 | lead-off source extracted |
| rail_clamp_hold: peak vdd at a 1 A strike into the unpowered clamp (V) | 2.4 | 1.79 | 1.83 | 1.77 | rail clamp extracted |
| bias_currents: worse deviation of ibuf and idrv at 1.62 and 1.98 V (%) | 10 | 4.34 | 3.78 | 4.82 | bias cell extracted |
| inj_drv_edge_25: the 25 ns code into 0.4 pF, full ramp (ns) | 20 to 30 | 26.0 | 26.7 | 25.2 | driver extracted |

## Layout

![core layout](doc/plots/core_layout.png)

Every analog block is drawn in Magic by its own script in layout/, from the kit's device generators with hand-placed wires, and `make layout` writes the GDS files to build/layout. Each block passes DRC in KLayout and Magic and LVS with netgen in a configuration of its own (signoff/core.toml and signoff/NAME.toml for each leaf), which also holds one row on the block alone. The datasheet shows every block's layout.

| block | instances in the IP | area (um2) | matching and protection |
|---|---|---|---|
| core (mux9 and buf) | 1 | 16,836 | input pair ABBA over BAAB with end dummies, interdigitated mirror, n-tap and p-tap rings |
| esd_in | 8 | 3,600 | eight stripes per pad diode, a pad band on metals 2 to 4, substrate and n-well rings against latch-up |
| leadoff | 8 | 665 | diode and series units in one column, D S S D D S S D, with end dummies |
| rail_clamp | 1 | 13,442 | four clamp nfets of 20 fingers of 25 um on 11 um straps in a guard ring |
| bias | 1 | 1,888 | mirror units in one common-centroid row with end dummies |
| inj_drv | 1 | 17,457 | leg current sources as unit arrays mirrored about their centres, divider as unit segments with the level resistors sharing a centre |

Magic extracts every finger as a device of its own, and ngspice spends time in every run on each kit instance, so the whole-circuit testbenches simulate the core, the clamp and the driver from Magic's extraction with parallel fingers of one size merged into one instance (m and the kit's mult), each finger keeping its width. The pad cell is simulated from Magic's extraction with the kit's ESD series resistance (1.11 Ohm) put on each junction, because the plain diodes that Magic extracts carry almost none and stalled the strike (doc/notes/esd-in-layout.md). signoff matches each of these netlists against the schematic. The IP itself is not assembled yet.

## Status

The whole path does its job at tt, slow and fast with every block drawn and extracted, and so do the sleep, lead-off and self-test modes. out is held at vss from the moment sleep or reset is asserted until the selected channel closes. Each block's shortest testbench was also run at the crossings of the ranges on the schematics of the leaves, and doc/crossings.md records the results. The real-number model (model/) matches the transistors' 1.8 MHz pulse record within the specification's 2 mV at every corner, and the pulse-wave signature test (sig/) runs on it over the corners, mismatch samples, low supplies and path faults (doc/signature.md). The controller has a self-checking testbench around the model, a reset test, an equivalence run of its kit-gate netlist, and a run through the stock OpenROAD flow at 25 MHz. Six planted faults are caught: a Miller capacitor a tenth of its size (phase_margin), swapped pair fingers in the core's layout (lvs), a dropped all-open clock in the controller (logic_bench), a narrow buffer mirror in the bias cell's schematic and layout (bias_currents), a skipped wake count in the controller (logic_bench) and a lead-off diode unit whose drain is left off ilo in the layout (lvs). The datasheet with its curves and error budget is doc/datasheet.md. The design review and its cases are in doc/design_review.rst, and each design failure met so far has a short note in doc/notes/.

signoff/pending holds one open row, levels_mismatch, which is out of reach with the drawn buffer and has its three recorded attempts, and the parts of the plan that are not built yet: the assembled IP with its GDS and LEF, and the flow's routed netlist as the controller's kit-gate view.

The CI run on 9532021 took 19.1 minutes on 8 cores and 97.8 CPU minutes. doc/notes/ci-time.md gives each testbench's share.

## Use

| command | what it does |
|---|---|
| `make` | netlists the xschem cells, synthesises the controller to sky130_fd_sc_hd gates and compiles its Verilog view for ngspice, draws the core and every leaf and writes their simulation netlists, and runs the scan testbench at tt (the main function) |
| `make test` | the CI check: the build, the project's own tests, `signoff run` on every configuration in signoff/, then the open items |
| `make check` | the project's own tests: the gate-netlist writer, the controller's reset test against its planted fault, and the tcltest files in tests/ (model fits, signature, logic and flow report readers) |
| `make signature` | the signature test over every parameter set on the model, recorded in doc/signature.md |
| `make budget` | the error budget testbenches at tt, slow and fast |
| `make plots` | redraws the datasheet's curves and the layout pictures in doc/plots/ from runs at tt (`CURVES="wake leadoff"` picks some) |
| `make crossings` | each block's shortest testbench at the crossings of the ranges, outside CI |

The project needs `signoff`, the sign-off command of this workplace (`signoff help`), besides ngspice, xschem, Magic, Yosys, Icarus Verilog, OpenROAD with its flow scripts (`$FLOW_HOME`), Tcl with tcltest, KLayout's Python module, gnuplot (for `make plots` only) and the SKY130 PDK under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which `make test` prints at the end.

## Layout of the project

| folder | holds |
|---|---|
| cells/ | xschem leaf schematics and symbols: esd_in, leadoff, rail_clamp, tswitch, bias, buf, inj_drv |
| spice/ | mux9, core, the top cell mazret, and the controller's Verilog view for ngspice (ctrl_cosim) |
| layout/ | the Magic scripts: core.tcl (which sources mux9.tcl and buf.tcl), one script for each leaf (esd_in, leadoff, rail_clamp, bias, inj_drv), and draw.tcl with the procedures they share |
| rtl/ | the controller ctrl in SystemVerilog |
| model/ | the real-number model of the path (mazret_model.sv), its record testbench, and the model testbench with its fits (Tcl) |
| sig/ | the pulse-wave signature test (Tcl) and its run over the parameter sets |
| flow/ | the OpenROAD flow script and SDC of the controller |
| budget/ | the configuration of the error budget, kept out of signoff/ for the same reason as crossings/ |
| scripts/ | the Yosys synthesis script, the gate-netlist writer (Tcl), the simulation netlists of the drawn cells (extract_merged.tcl with merge_fingers.tcl), the datasheet curves (Tcl and gnuplot) and the layout pictures |
| benches/ | one ngspice deck a row of the specification, the block testbenches of the model and the budget, and the logic and flow command testbenches |
| signoff/ | mazret.toml, core.toml and a configuration for each drawn leaf, the locked limits copies, the leaves' corners (leaf.limits.toml) and the open items |
| crossings/ | the configuration of the crossings run, kept out of signoff/ because CI runs every configuration there |
| doc/ | the datasheet, the design review, the crossings, the signature record, design and failure notes, and plots |
| tests/ | the project's own tests, their cases and the planted faults |
