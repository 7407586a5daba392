# Mazret

Mazret is the protected analog input path of a SKY130 wearable biopotential and sensor chip. One of eight ESD-protected pads, or an internal pulse channel, passes through a T-switch multiplexer into a unity-gain two-stage Miller buffer that drives the ADC's 2 pF sampling capacitor. The ninth channel injects a pulse with controlled edges (100, 50 or 25 ns), so that a tester or the on-chip processor can check the whole path with a time-domain signature. The supply is 1.8 V (1.62 to 1.98 V), the temperature range is -20 to 85 C and the input span is 0.2 to 0.6 V. There is no trim.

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

The core (mux9 and the buffer) is drawn, and its C-only extraction stands in for its schematic in every whole-circuit testbench. In the run below the pads, lead-off sources, clamp, bias and driver were still schematics. The pad cell and the lead-off source are drawn since, and their figures before and after are in the design notes Pad cell layout and Lead-off source layout. The source column says which netlist each figure comes from, and for a whole-circuit testbench which view of the controller ran. The figures come from the CI run of 2026-12-21 (`.ci/run` in a fresh clone of commit f43452e, with an empty HOME, which runs `signoff run` on signoff/core.toml and signoff/mazret.toml). core.toml gave SIGNOFF PASS, and mazret.toml met every row but levels_mismatch, which is open and out of reach. The datasheet, doc/datasheet.md, gives every row at every corner with its curves and the error budget.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| scan_tt, scan: worst level error at out (mV) | 10 | 1.25 | 1.30 | 1.02 | whole circuit, core extracted, controller in Verilog |
| thd: 0.4 Vpp at 10 kHz, pad to out (dBc) | -68 | -94.4 | -91.5 | -102.5 | whole circuit, core extracted, controller in Verilog |
| noise: input, 0.5 Hz to 10 kHz, worst vcm (uVrms) | 15 | 6.09 | 5.72 | 6.46 | .noise, core extracted |
| offset_sigma: 30 fixed-seed samples (mV) | 3 | 1.27 | 1.28 | 1.26 | buf schematic |
| settle: error 250 ns after each edge (mV) | 1 | 0.0005 | 0.0032 | 0.0008 | whole circuit, core extracted, controller in Verilog |
| leak: pad current (nA) | 5 | | | 0.201 | whole circuit, core extracted, controller in Verilog (fast only) |
| esd: mux input node at a 1 A strike (V) | 3.6 | 2.73 | 2.86 | 2.57 | whole circuit, core extracted, controller as kit gates, unpowered |
| power: larger of normal and test mode (mW) | 0.65 | 0.431 | | | whole circuit, core extracted, controller as kit gates (tt only) |
| phase_margin: follower into 2.1 pF (deg) | 45 | 74.6 | 80.6 | 68.1 | buf schematic |
| edge_100, edge_50, edge_25 at in8 (ns) | within 20% | 102.9, 50.2, 24.8 | 101.3, 50.5, 25.7 | 103.7, 49.9, 23.9 | whole circuit, core extracted, controller in Verilog |
| driver edges at 1.62 and 1.98 V, slowest and fastest of rise and fall (ns) | within 20% | 90.8 to 108.0, 45.8 to 53.6, 23.3 to 26.3 | 98.4 to 115.1, 49.2 to 57.7, 25.3 to 28.5 | 83.5 to 100.1, 41.7 to 49.2, 21.2 to 23.8 | driver into the extracted core |
| track: follower error, 0.15 to 0.65 V (mV) | 10 | 0.07 | 0.16 | 0.14 | buf schematic |
| clamp_release, after ramps of 10 us, 1 us and 1 ms (uA) | 1 | 0.0002 | 0.00002 | 0.007 | rail_clamp schematic |
| thd_stretch (stretch, dBc) | -76 | -94.4 | -91.5 | -102.5 | whole circuit, core extracted, controller in Verilog |
| isolation_stretch (stretch, dB) | -90 | -186.6 | -185.7 | -187.1 | core extracted, pads, clamp and bias |
| model, model_50, model_100: largest model error at a settled sample of the 25, 50 and 100 ns records (mV) | 2 | 1.65, 0.20, 0.15 | 0.51, 0.82, 0.37 | 0.62, 1.15, 0.69 | model in Icarus against the transistors, core extracted |
| model_thd: model THD against the transistors' on the same 10 kHz record (dB) | 2 | 1.67 | 1.04 | 1.08 | model and transistors, core extracted |
| model_slew: slower 25 to 75% slope of out on 25 ns steps (V/us) | at least 5 | 6.98 | 5.86 | 8.24 | model testbench, core extracted |
| logic_bench, logic_reset: failed checks, unknown outputs after reset | 0, 0 | 0, 0 | | | model and controller in Icarus (no corner) |
| gates_equivalence: kit-gate netlist against the RTL (mismatches) | 0 | 0 | | | both views in Icarus under the logic testbench's stimulus (no corner) |
| flow_violations, flow_slack_slow, flow_slack_fast (ns) | 0, at least 0, at least 0 | 0, 0.277, 0.207 | | | controller through the stock OpenROAD flow, sky130hd (no corner) |

The modes have rows of their own.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| sleep_current_tt, sleep_current: vdd current asleep, clk stopped (uA) | 0.1 at tt, 1 | 0.0071 | 0.0043 | 0.505 | whole circuit, core extracted, controller as kit gates |
| sleep_current_clocked: the same with clk running at 25 MHz (uA) | 1 | 0.224 | 0.159 | 1.014 | the same (judged at tt only, where its budget is stated) |
| bbm_gap: shortest time from an enable falling to the next rising, both through vdd/2 (ns) | at least 20 | 40.0 | 40.1 | 40.0 | the same |
| out_sleep: out while park is high (V) | 0.05 | 0.0050 | 0.0049 | 0.0052 | whole circuit, core extracted, controller in Verilog |
| park_entry: out below 50 mV after sleep rises from a closed channel (us) | 0.1 | 0.0078 | 0.0087 | 0.0084 | the same |
| wake: release of sleep to out within 1 mV of the pad (us) | 10 | 1.67 | 1.68 | 1.66 | the same |
| test_wake: worst edge at in8 after a wake, first four of each direction, 100 and 25 ns codes, 1.62 and 1.98 V (%) | 20 | 8.0 to 9.5 | 2.6 to 15.1 | 7.0 to 16.9 | the same |
| leadoff_current: each source at 1.62 and 1.98 V, 30 samples (nA) | 7 to 15 | 10.2 to 11.2 | 10.0 to 11.0 | 10.2 to 11.1 | leadoff, bias and esd_in schematics, core extracted |
| leadoff_detect: open pad with 10 pF above 0.65 V at 7 nA (us) | 1000 | 709 | 716 | 719 | the same |
| leadoff_recover: next channel within 1 mV (us) | 1 | 0.41 | 0.41 | 0.40 | the same |
| levels: held levels at out against their ratios, 1.62 and 1.98 V (mV) | 3 | 0.99 to 1.47 | 1.30 to 1.86 | 0.62 to 1.03 | driver and bias schematics, core extracted |
| levels_mismatch: the same over 30 samples (mV), open | 3 | 5.70 | 5.54 | 5.70 | the same |

out_sleep counts out from time zero asleep through the first wake count, and, after a second sleep entered from a closed channel at pad 3's level, from 100 ns after sleep rises through the second wake count. park_entry holds the fall within those 100 ns. test_wake reads the self-test's edges right after a wake-up, which a start pulse on the driver's bias line brings within 20% from the first edge (doc/notes/driver-lines-after-wake.md). levels_mismatch is out of reach with the drawn buffer, whose own offset (sigma 1.27 mV at tt in the same run) already puts its worst of 30 samples near the 3 mV that the row allows for the whole path (doc/notes/levels-mismatch.md).

The isolation figure counts what couples from a 1 V tone on an off pad to out while channel 0 is closed: the off T-switches, the extracted wiring of the core (about 3 aF from each input line to the bus), and the supply through its 0.5 Ohm source. The enables come from kit inverters. The substrate is ideal, so substrate coupling is not in the figure.

The drawn core has a configuration of its own, signoff/core.toml, which holds the core alone to the specification's THD with 2 kOhm in front of channel 0, and to a small-step overshoot that shows the extracted loop stable. Its testbenches sink the buffer's 10 uA from a bench current, so every figure there comes from the extraction alone.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| core_thd: 0.4 Vpp at 10 kHz into channel 0 (dBc) | -68 | -93.9 | -91.1 | -100.8 | core extracted |
| core_overshoot: 10 mV step at vcm 0.2, 0.4 and 0.6 V (%) | 15 | 1.28 | 0.23 | 3.63 | core extracted |

## Layout

![core layout](doc/plots/core_layout.png)

The core is 16,836 um2. layout/core.tcl draws it in Magic from the kit's device generators with hand-placed wires, and `make layout` writes build/layout/core.gds. The nine T-switches sit in a row along the bus on the left. The buffer sits on the right with its bias row at the top, the input pair in two rows (ABBA over BAAB, a dummy finger at each end), the two halves of the Miller capacitor beside the pair, and the interdigitated mirror, the nulling resistor and the second stage at the bottom. The devices that park out sit right of the second stage and of the capacitors, with the bus shunt left of the mirror. An n-tap ring and two n-tap strips tie the well to vdd, and p-tap rings tie the substrate to vss. The core passes DRC in KLayout and Magic and LVS with netgen in signoff/core.toml. The picture is drawn by scripts/layout_png.py (`make plots`).

## Status

The whole path does its job at tt, slow and fast with the drawn core, and so do the sleep, lead-off and self-test modes. out is held at vss from the moment sleep or reset is asserted until the selected channel closes. Each block's shortest testbench was also run at the crossings of the ranges, and doc/crossings.md records the results. The real-number model (model/) matches the transistors' 1.8 MHz pulse record within the specification's 2 mV at every corner, and the pulse-wave signature test (sig/) runs on it over the corners, mismatch samples, low supplies and path faults (doc/signature.md). The controller has a self-checking testbench around the model, a reset test, an equivalence run of its kit-gate netlist, and a run through the stock OpenROAD flow at 25 MHz. Six planted faults are caught: a Miller capacitor a tenth of its size (phase_margin), swapped pair fingers in the layout (lvs), a dropped all-open clock in the controller (logic_bench), a narrow bias mirror (model_slew), a skipped wake count in the controller (logic_bench) and a lead-off diode unit whose drain is left off ilo in the layout (lvs). The datasheet with its curves and error budget is doc/datasheet.md. The design review and its cases are in doc/design_review.rst, and each design failure met so far has a short note in doc/notes/.

signoff/pending holds one open row, levels_mismatch, which is out of reach with the drawn buffer and has its three recorded attempts, and the parts of the plan that are not built yet: the drawn leaves (rail_clamp, bias, inj_drv), the assembled IP with its GDS and LEF, and the flow's routed netlist as the controller's kit-gate view.

The CI run on f43452e took 21 minutes on 8 cores and 112 CPU minutes, against 72 minutes and 437 CPU minutes on 9d8d53d, when every whole-circuit testbench carried the controller as kit-gate transistors. doc/notes/ci-time.md gives each testbench's share.

## Use

| command | what it does |
|---|---|
| `make` | netlists the xschem cells, synthesises the controller to sky130_fd_sc_hd gates and compiles its Verilog view for ngspice, draws the core, and runs the scan testbench at tt (the main function) |
| `make test` | the CI check: the build, the project's own tests, `signoff run` on every configuration in signoff/, then the open items |
| `make check` | the project's own tests: the gate-netlist writer, the controller's reset test against its planted fault, and the tcltest files in tests/ (model fits, signature, logic and flow report readers) |
| `make signature` | the signature test over every parameter set on the model, recorded in doc/signature.md |
| `make budget` | the error budget testbenches at tt, slow and fast |
| `make plots` | redraws the datasheet's curves and the layout picture in doc/plots/ from runs at tt (`CURVES="wake leadoff"` picks some) |
| `make crossings` | each block's shortest testbench at the crossings of the ranges, outside CI |

The project needs `signoff`, the sign-off command of this workplace (`signoff help`), besides ngspice, xschem, Magic, Yosys, Icarus Verilog, OpenROAD with its flow scripts (`$FLOW_HOME`), Tcl with tcltest, KLayout's Python module, gnuplot (for `make plots` only) and the SKY130 PDK under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which `make test` prints at the end.

## Layout of the project

| folder | holds |
|---|---|
| cells/ | xschem leaf schematics and symbols: esd_in, leadoff, rail_clamp, tswitch, bias, buf, inj_drv |
| spice/ | mux9, core, the top cell mazret, and the controller's Verilog view for ngspice (ctrl_cosim) |
| layout/ | the Magic scripts of the core: core.tcl, which sources mux9.tcl and buf.tcl |
| rtl/ | the controller ctrl in SystemVerilog |
| model/ | the real-number model of the path (mazret_model.sv), its record testbench, and the model testbench with its fits (Tcl) |
| sig/ | the pulse-wave signature test (Tcl) and its run over the parameter sets |
| flow/ | the OpenROAD flow script and SDC of the controller |
| budget/ | the configuration of the error budget, kept out of signoff/ for the same reason as crossings/ |
| scripts/ | the Yosys synthesis script, the gate-netlist writer (Tcl), the datasheet curves (Tcl and gnuplot) and the layout picture |
| benches/ | one ngspice deck a row of the specification, the block testbenches of the model and the budget, and the logic and flow command testbenches |
| signoff/ | mazret.toml and core.toml, the locked limits copies and the open items |
| crossings/ | the configuration of the crossings run, kept out of signoff/ because CI runs every configuration there |
| doc/ | the datasheet, the design review, the crossings, the signature record, design and failure notes, and plots |
| tests/ | the project's own tests, their cases and the planted faults |
