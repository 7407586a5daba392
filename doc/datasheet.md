# Mazret datasheet

Mazret is the protected analog input path of a SKY130 wearable biopotential and sensor chip. One of eight ESD-protected pads, or an internal pulse channel, passes through a T-switch multiplexer into a unity-gain two-stage Miller buffer that drives the ADC's 2 pF sampling capacitor. The ninth channel injects a 0.25 to 0.55 V pulse (at 1.8 V) with 100, 50 or 25 ns edges (full ramp: the 10 to 90% time divided by 0.8), so that a tester or the on-chip processor can check the whole path against a time-domain signature. A small controller synchronises the static pins and switches channels break before make.

```
pad0..7 -> esd_in x8 --in0..7--> +---------- core (drawn) ----------+
           leadoff x8 -> in0..7  |  mux9: 9 x tswitch --bus--> buf  |--> out -> 2 pF
tp -> ctrl --tp_gated--> inj_drv --in8-->                 park --> |
sel, test_en, edge, sleep, leadoff_en, clk, rst_n -> ctrl          |
        --en0..8, drive0..2, pd, park, lo_en                       |
ibias -> bias --> buf, inj_drv, leadoff   rail_clamp across vdd/vss +
```

## Pins

| pin | direction | description |
|---|---|---|
| pad0 to pad7 | analog in | input pads, 0.2 to 0.6 V, each behind a dual-diode ESD cell with a series res_high_po resistor |
| out | analog out | buffer output, drives the ADC's 2 pF sampling capacitor |
| tp | digital in | test pulse from core logic, reaches the driver through one gate in test mode only |
| sel0, sel1, sel2 | digital in, static | channel select (pad0 to pad7) |
| test_en | digital in, static | selects channel 8, the pulse driver, whatever sel says |
| edge0, edge1 | digital in, static | edge code: 0, 1, 2 and 3 give edges of 100, 50, 25 and 25 ns at in8, each edge time being the 10 to 90% time divided by 0.8 (the full ramp); the 10 to 90% time itself is 0.8 of these figures |
| clk | digital in | 25 MHz controller clock |
| rst_n | digital in | asynchronous reset, active low; opens every switch and parks out |
| sleep | digital in, static | powers the path down and parks out near vss at once; clk may stop while it is high |
| leadoff_en | digital in, static | turns on the lead-off current sources on the eight pads |
| ibias | analog in | 10 uA from the chip's bias generator, into the pin |
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) and ground |

The static pins are asynchronous to clk. The controller acts on a new value once two successive samples agree, opens every switch for one clock and then closes the new channel. A channel closes four to five clocks (160 to 200 ns) after a pin change.

sleep and rst_n park the path without a clock: every switch opens, tp no longer reaches the driver, the lead-off sources turn off and park rises. The controller's clock is stopped inside it while sleep is high. After sleep or rst_n is released, two clocks synchronise the release and a wake count of 32 clocks gives the buffer time to start, and only then does park fall. The selected channel closes five clocks later, 39 clocks (1.56 us at 25 MHz) after the release. A sleep pulse shorter than a clock, a sleep in the clock that has every switch open, and a reset while asleep all end the same way.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -20 | 27 | 85 | C |
| input span | 0.2 | | 0.6 | V |
| source resistance at a pad | | 1 | | kOhm |
| load at out | | 2 | | pF |
| bias current into ibias | | 10 | | uA |
| clk | | 25 | | MHz |
| vdd ramp time at power-up | 10 | | | us |

The rail clamp is triggered by an RC of about 1 us. A supply ramp of 10 us or slower turns it on only weakly, below its threshold, and it releases within 20 us after any ramp from 1 us to 1 ms. A 1 us ramp from a 1 Ohm supply draws 0.36 to 0.58 A through the clamp for about a microsecond, so 10 us is the fastest ramp that we allow.

The corners of sign-off are tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C, high resistance and capacitance) and fast (ff, 1.98 V, 85 C, low resistance and capacitance). There is no trim, so every offset is untrimmed.

## Modes

**Sleep.** While sleep is high, pd turns off the bias mirrors, the buffer's tail and second stage, the driver's legs and divider, and the lead-off sources, and park holds out at vss, so the ADC never samples a floating node. While park is high the buffer's second-stage current source is taken off the bias line and turned off, an nfet (W 4 um, L 0.5 um) holds out, and a small nfet holds the bus at vss. The pads keep their diodes, so leakage and ESD protection are unchanged. A chip that keeps ibias flowing asleep sinks it through the bias cell's input diode, which costs its bias generator and not vdd. clk may be stopped or left running: a clock gate closed by the sleep pin stops the controller's synchronisers, so a running clock reaches one kit clock-gate cell. On release, pd falls at once and the bias and buffer start (the buffer's bias line settles to 2 mV within 0.36 us at slow and tt in a block run of bias and core, 2026-12-21), while park stays high through the two synchroniser clocks and the 32-clock wake count. The selected channel then closes and out settles to the pad within 1.7 us of the release at 25 MHz (row wake). Through the wake count the first stage restarts on the grounded bus while the second stage has no pull-up, so out stays within 6 mV of vss, and it moves by at most 18 mV between the fall of park and the close of the channel (park testbench of bias and the extracted core, run by the model testbench at tt, slow and fast, 2026-12-21; doc/notes/park-during-wake.md). Row out_sleep judges out on the whole circuit over the whole time that park is high. A sleep entered from a closed channel finds out at the pad's level, and out falls below 50 mV within 9 ns of sleep rising (row park_entry, held to 100 ns), so from there on out_sleep counts it too.

**Self-test after a wake-up.** The self-test may start with the release of sleep. In sleep the driver's bias lines rest at the rails, and on 5 uA alone they took more than 2 us to return, so the first edges after channel 8 closed were far off their codes. A start pulse in the bias cell now pulls the driver's PMOS bias line low for about 50 ns at the release, and both lines settle back within a few tenths of a microsecond. The first four rising and four falling edges at in8 after channel 8 closes lie within 20% of 100 ns and 25 ns, each edge time being its 10 to 90% time divided by 0.8 (the full ramp), at every corner and at 1.62 and 1.98 V (row test_wake, doc/notes/driver-lines-after-wake.md). The pulse draws about 2.1 mA from vdd for 50 ns at each release.

**Lead-off detection.** With leadoff_en high, each pad's in node (behind the ESD cell's series resistor) is fed by a pfet current source of about 10.5 nA. With an electrode in place this shifts the input by the current times the electrode impedance (0.1 mV at 10 kOhm). An open electrode lets the source charge the pad and the board capacitance, so out climbs above the span. With 10 pF at the pad and the source cut to the 7 nA floor of its row, out passes 0.65 V about 0.71 ms after leadoff_en rises. The processor reads a channel above 0.65 V as an electrode off. After an open channel, the next channel settles within 0.42 us of closing. The sources come from the 10 uA bias through two mirrors, a 1.3 uA reference in the bias cell and a 1:16 pfet mirror in each lead-off cell, and turn off with their gates at vdd.

**Self-test levels.** With test_en high and tp held low or high, channel 8 rests at 0.25/1.8 or 0.55/1.8 of vdd (0.1389 and 0.3056 of vdd), set by the driver's res_high_po divider. A tester reads both levels with the ADC. The difference of the two codes measures the path's gain against the ratio 0.1667 of vdd, their mean against 0.2222 of vdd measures the path's offset, and, because both levels scale with vdd, an ADC whose reference is not vdd reads the supply itself. The held levels sit within 0.94 mV of their ratios at every corner and at 1.62 and 1.98 V (row levels). With mismatch the buffer's own offset (sigma 1.34 mV at tt in the CI run on 9532021) adds to that, and the worst of 30 samples reads 4.3 mV, over the 3 mV of row levels_mismatch (doc/notes/levels-mismatch.md). The levels are specified at edge code 2 or 3. At code 0 the divider's current drops about 20 mV across the one starved branch, which lowers the high level by up to 3.6 mV at fast. The noise behind a held level is 5.6 to 6.5 uVrms from 0.5 Hz to 10 kHz (.noise, levels testbench).

## Electrical characteristics

Each figure below comes from the CI run named under the table, at the corner of its column. The source column says which netlist made it. Every analog block is drawn, and "extracted" means that the block's C-only extraction stood in for its schematic: for the core, the clamp and the driver Magic's extraction with parallel fingers merged, and for the pad cell Magic's extraction with the kit's ESD series resistance on each junction (Layout section). The controller runs as its sky130_fd_sc_hd transistor netlist ("controller as kit gates") where its own current or timing is the figure, and elsewhere as its RTL in Icarus inside ngspice through XSPICE d_cosim ("controller in Verilog"), whose outputs reach the analog blocks through kit buffer cells simulated as transistors. The model and logic rows run in Icarus Verilog.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| scan_tt: whole circuit, transistors and controller: each pad and both pulse levels reach out | at most 10 mV | 0.777 |  |  | whole circuit, every block extracted, controller in Verilog |
| scan: whole circuit, transistors and controller: each pad and both pulse levels reach out | at most 10 mV | 0.777 | 0.679 | 0.842 | whole circuit, every block extracted, controller in Verilog |
| thd: pad to out, 0.4 Vpp at 10 kHz, 2 pF load, core extracted | at most -68 dBc | -94.32 | -91.39 | -102.4 | whole circuit, every block extracted, controller in Verilog |
| noise: input-referred noise from 0.5 Hz to 10 kHz, .noise | at most 15 uVrms | 5.92 to 6.09 | 5.52 to 5.72 | 6.28 to 6.46 | .noise, esd_in, core, bias and inj_drv extracted (worst of 0.2, 0.4, 0.6 V) |
| offset_sigma: buffer offset before any trim, fixed-seed mismatch | at most 3 mV | 1.34 | 1.35 | 1.33 | buf schematic with the extracted bias cell, 30 fixed-seed samples |
| settle: 0.25 to 0.55 V pulse, 25 ns edges, 1.8 MHz, 50% duty: error 250 ns after each edge starts, core extracted | at most 1 mV | 0.0003 | 0.00277 | 0.0005 | whole circuit, every block extracted, controller in Verilog |
| leak: pad current per channel, on and off, over the input span | at most 5 nA |  |  | 0.149 | whole circuit, every block extracted, controller in Verilog |
| esd: 1 A, 10 ns rise, 150 ns decay into any pad: peak at the mux input node | at most 3.6 V | 2.68 | 2.81 | 2.53 | whole circuit, every block extracted, controller as kit gates, unpowered |
| esd_2kv: 2 kV human-body strike (1.33 A peak) into any pad, both polarities: the mux input node | at most 3.6 V | 3.02 | 3.13 | 2.89 | whole circuit, every block extracted, controller as kit gates, unpowered |
| power: supply power with the bias current, normal and test mode | at most 0.65 mW | 0.431 |  |  | whole circuit, every block extracted, controller as kit gates |
| phase_margin: buffer loop as a follower into 2 pF | at least 45 deg | 74.64 | 80.63 | 68.09 | buf schematic with the extracted bias cell |
| model: model against transistors on the 1.8 MHz pulse record, every settled sample | at most 2 mV | 0.707 | 0.737 | 0.494 | model against transistors, every block extracted |
| logic_bench: self-checking bench around the model | at most 0 | 0 |  |  | model and controller RTL in Icarus |
| logic_reset: outputs that are unknown after reset | at most 0 | 0 |  |  | controller RTL in Icarus |
| flow_violations: routing violations after the stock OpenROAD flow | at most 0 | 0 |  |  | controller through OpenROAD (sky130hd) |
| flow_slack_slow: worst setup or hold slack at the slow corner, 5% derate | at least 0 ns | 0.277 |  |  | controller through OpenROAD (sky130hd) |
| flow_slack_fast: worst setup or hold slack at the fast corner, 5% derate | at least 0 ns | 0.207 |  |  | controller through OpenROAD (sky130hd) |
| thd_stretch: pad to out, 0.4 Vpp at 10 kHz | at most -76 dBc (stretch) | -94.32 | -91.39 | -102.4 | whole circuit, every block extracted, controller in Verilog |
| isolation_stretch: off-channel isolation at 10 kHz | at most -90 dB (stretch) | -186.6 | -185.7 | -187.0 | core, pads, clamp, bias and driver extracted |
| edge_100: edge code 0 at in8, 100 ns within 20%; edge time: the 10 to 90% time divided by 0.8 (the full ramp) | at least 80, at most 120 ns | 102.5 | 102.0 | 103.2 | whole circuit, every block extracted, controller in Verilog |
| edge_50: edge code 1 at in8, 50 ns within 20%; edge time: the 10 to 90% time divided by 0.8 (the full ramp) | at least 40, at most 60 ns | 49.51 | 50.31 | 49.02 | whole circuit, every block extracted, controller in Verilog |
| edge_25: edge code 2 at in8, 25 ns within 20%; edge time: the 10 to 90% time divided by 0.8 (the full ramp) | at least 20, at most 30 ns | 24.87 | 26.17 | 23.77 | whole circuit, every block extracted, controller in Verilog |
| leak_enables: every enable within 0.1 V of a rail while the leakage is read | at most 0.1 V |  |  | 1e-06 | whole circuit, every block extracted, controller in Verilog |
| clamp_release: rail clamp current 20 us after a 10 us supply ramp | at most 1 uA | 0.000348 | 0.000155 | 0.00773 | rail_clamp extracted alone |
| clamp_release_fast_ramp: rail clamp current 20 us after a 1 us supply ramp from 1 Ohm | at most 1 uA | 0.000354 | 0.000156 | 0.00769 | rail_clamp extracted alone |
| clamp_release_slow_ramp: rail clamp current 20 us after a 1 ms supply ramp | at most 1 uA | 0.000349 | 0.000154 | 0.00773 | rail_clamp extracted alone |
| track: follower error over 0.15 to 0.65 V | at most 10 mV | 0.0733 | 0.164 | 0.143 | buf schematic with the extracted bias cell |
| driver_edge_100: driver loaded by mux9 and the buffer, edge code 0 at in8, slower of rise and fall; edge time: the 10 to 90% time divided by 0.8 (the full ramp) | at least 80, at most 120 ns | 93.07 to 108.1 | 100.7 to 115.8 | 85.64 to 100.0 | inj_drv, core and bias extracted, at 1.62 and 1.98 V |
| driver_edge_50: driver loaded by mux9 and the buffer, edge code 1 at in8, slower of rise and fall; edge time: the 10 to 90% time divided by 0.8 (the full ramp) | at least 40, at most 60 ns | 45.60 to 52.57 | 49.81 to 56.84 | 41.96 to 48.11 | inj_drv, core and bias extracted, at 1.62 and 1.98 V |
| driver_edge_25: driver loaded by mux9 and the buffer, edge code 2 at in8, slower of rise and fall; edge time: the 10 to 90% time divided by 0.8 (the full ramp) | at least 20, at most 30 ns | 23.81 to 26.22 | 26.11 to 28.56 | 21.83 to 23.77 | inj_drv, core and bias extracted, at 1.62 and 1.98 V |
| driver_edge_100_faster: driver loaded by mux9 and the buffer, edge code 0 at in8, faster of rise and fall; edge time: the 10 to 90% time divided by 0.8 (the full ramp) | at least 80, at most 120 ns | 90.75 to 106.9 | 98.72 to 114.7 | 83.33 to 98.84 | inj_drv, core and bias extracted, at 1.62 and 1.98 V |
| driver_edge_50_faster: driver loaded by mux9 and the buffer, edge code 1 at in8, faster of rise and fall; edge time: the 10 to 90% time divided by 0.8 (the full ramp) | at least 40, at most 60 ns | 45.40 to 51.35 | 49.59 to 55.33 | 41.22 to 47.47 | inj_drv, core and bias extracted, at 1.62 and 1.98 V |
| driver_edge_25_faster: driver loaded by mux9 and the buffer, edge code 2 at in8, faster of rise and fall; edge time: the 10 to 90% time divided by 0.8 (the full ramp) | at least 20, at most 30 ns | 23.80 to 25.49 | 25.91 to 27.72 | 21.53 to 23.51 | inj_drv, core and bias extracted, at 1.62 and 1.98 V |
| model_slew: slower of the 25 to 75 percent slopes of out on the 25 ns steps, rising and falling, follower into 2 pF | at least 5 V/us | 7 | 5.88 | 8.27 | model testbench, every block extracted |
| gates_equivalence: kit-gate controller against the RTL under the logic testbench's stimulus | at most 0 | 0 |  |  | kit-gate netlist and RTL in Icarus |
| model_50: model against transistors on the 1.8 MHz pulse record with 50 ns edges, every settled sample | at most 2 mV | 0.179 | 0.911 | 0.461 | model against transistors, every block extracted |
| model_100: model against transistors on the 1.8 MHz pulse record with 100 ns edges, every settled sample | at most 2 mV | 0.272 | 0.387 | 0.752 | model against transistors, every block extracted |
| model_thd: model THD against the transistors' on one period of 0.4 Vpp at 10 kHz from pad 0 through channel 0, absolute difference | at most 2 dB | 1.4 | 1.38 | 1.87 | model against transistors, every block extracted |
| leadoff_current: each lead-off source with its pad at 0.2 and 0.6 V, smallest and largest of the eight | at least 7, at most 15 nA | 10.16 to 11.21 | 9.92 to 11.11 | 10.21 to 11.17 | leadoff, esd_in and bias extracted, at 1.62 and 1.98 V, 30 samples |
| leadoff_detect: open pad from 0.2 V with 10 pF, its channel on: out above 0.65 V after lo_en rises, source cut to the 7 nA floor | at most 1000 us | 711.8 | 717.1 | 717.4 | leadoff, esd_in, bias and core extracted |
| leadoff_recover: after the open channel, one all-open clock, then a pad at 0.2 V behind 10 kOhm and 10 pF: out within 1 mV of its held level | at most 1 us | 0.415 | 0.414 | 0.388 | leadoff, esd_in, bias and core extracted |
| levels: out against 0.25/1.8 and 0.55/1.8 of vdd with tp held low and high, 25 ns code | at most 3 mV | 0.787 to 0.791 | 0.678 to 0.936 | 0.841 to 0.889 | inj_drv, bias and core extracted, at 1.62 and 1.98 V |
| levels_mismatch: out against 0.25/1.8 and 0.55/1.8 of vdd with tp held low and high, 25 ns code, every sample | at most 3 mV | 0.501 to 4.1 | 0.604 to 3.88 | 0.406 to 4.28 | inj_drv, bias and core extracted, 30 samples; open, out of reach |
| sleep_current_tt: IP vdd current asleep with the clock stopped, bias current not counted, controller as kit gates | at most 0.1 uA | 0.00784 |  |  | whole circuit, every block extracted, controller as kit gates |
| sleep_current: IP vdd current asleep with the clock stopped, bias current not counted, controller as kit gates | at most 1 uA | 0.00784 | 0.00467 | 0.519 | whole circuit, every block extracted, controller as kit gates |
| sleep_current_clocked: IP vdd current asleep with the clock running at 25 MHz into the controller, controller as kit gates | at most 1 uA | 0.225 |  |  | whole circuit, every block extracted, controller as kit gates |
| bbm_gap: shortest time from an enable falling through vdd/2 to the next enable rising through it, controller as kit gates | at least 20 ns | 40.02 | 40.06 | 40.03 | whole circuit, every block extracted, controller as kit gates |
| out_sleep: out held near vss while park is high: asleep from time zero, asleep again from a closed channel (from 100 ns after sleep rises), and through each wake count | at most 0.05 V | 0.00501 | 0.00482 | 0.00514 | whole circuit, every block extracted, controller in Verilog |
| park_entry: sleep entered from a closed channel with out at pad 3's level: time for out to fall below 50 mV after sleep rises | at most 0.1 us | 0.00777 | 0.00872 | 0.00836 | whole circuit, every block extracted, controller in Verilog |
| wake: release of sleep to out within 1 mV of the level that pad 3 holds at out, clock stopped while asleep and restarted at the release | at most 10 us | 1.67 | 1.68 | 1.66 | whole circuit, every block extracted, controller in Verilog |
| test_wake: self-test right after a wake-up: worst of the first four rising and four falling edges at in8 after channel 8 closes, against 100 ns at code 0 and 25 ns at code 2; edge time: the 10 to 90% time divided by 0.8 (the full ramp) | at most 20 % | 8.11 to 9.64 | 4.31 to 15.87 | 7.09 to 17.20 | whole circuit, every block extracted, controller in Verilog, at 1.62 and 1.98 V |
| core_thd: mux9 and buffer alone, extracted: 0.4 Vpp at 10 kHz into one closed channel through 2 kOhm, out into 2 pF | at most -68 dBc | -93.83 | -91.64 | -100.6 | core extracted alone |
| core_overshoot: extracted core as a follower into 2 pF: overshoot of a 10 mV step, the worse of rise and fall | at most 15 % | 1.31 to 1.34 | 0.27 to 0.292 | 3.55 to 3.72 | core extracted alone (worst of vcm 0.2, 0.4, 0.6 V) |

The figures come from the CI run of 2026-12-21 on commit 9532021 (`.ci/run` in a fresh clone with an empty HOME, which runs `signoff run` on every configuration in signoff/). core.toml and the five leaf configurations gave SIGNOFF PASS. In mazret.toml every row was met but levels_mismatch, which is open and out of reach (doc/notes/levels-mismatch.md). Mismatch rows run 30 fixed-seed samples, at tt unless the row names its corners. sleep_current_clocked is judged at tt, where its budget is stated, and read 0.159 and 1.028 uA at slow and fast in the same run. The logic and flow rows run once, with no corner, and sit at tt as locked. The controller synthesises to 126 sky130_fd_sc_hd cells, which the kit-gate testbenches simulate. The flow's slow and fast slacks are taken with the kit's ss 1.60 V, -40 C and ff 1.95 V, 100 C Liberty. The esd_2kv strike is 2.2 kV into the testbench's human-body network, which peaks at 1.33 A, and its figure is the larger of the node's peak and the depth of its low over both polarities. The 1 A negative strikes take the node to -0.85 V at most, and vdd peaks at 1.83 V during the 1 A strikes.

Each drawn block also has a configuration of its own, with one row on the block alone.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| esd_in_node: 1 A strike into pad, unpowered, rail_clamp schematic on vdd: in, the larger of the peak and the depth of the low | at most 3.6 V | 2.73 | 2.87 | 2.58 | esd_in extracted alone |
| leadoff_source: source current with in at 0.2 and 0.6 V, an eighth of the bias cell's 1.3 uA into ilo | 7 to 15 nA | 10.66 to 10.68 | 10.39 to 10.40 | 10.79 to 10.80 | leadoff extracted alone |
| rail_clamp_hold: peak vdd of the unpowered clamp at a 1 A strike into vdd | at most 2.4 V | 1.79 | 1.83 | 1.77 | rail_clamp extracted alone |
| bias_currents: worse deviation of ibuf from 10 uA and idrv from 5 uA, at 1.62 and 1.98 V | at most 10 % | 2.54 to 4.34 | 1.75 to 3.78 | 3.21 to 4.82 | bias extracted alone |
| inj_drv_edge_25: edge code 2 into 0.4 pF, slower of rise and fall; edge time: the 10 to 90% time at the driver's output divided by 0.8 (the full ramp) | 20 to 30 ns | 25.99 | 26.71 | 25.21 | inj_drv extracted alone |

The core's two rows are in the table above (core_thd and core_overshoot), from signoff/core.toml in the same run.

## Curves

The curves are drawn by `make plots` (scripts/plots.tcl) from `signoff sim` runs of the same testbenches at tt, on 2026-12-21: the THD, settling, loop, noise and offset curves on commit 16ac4b6, the lead-off curve on commit 9d8d53d, the wake-up curve on commit 5c23dea and the layout pictures on commit ef9f2ca, whose drawn geometry is that of 9532021 but for the bus label in the core.

![THD spectrum](plots/thd_spectrum.png)

The spectrum is taken over one whole period of the 10 kHz, 0.4 Vpp tone at out, pad 0 to out with the core extracted. The second harmonic dominates.

![settling at each edge code](plots/settle_codes.png)

out during one period of the 1.8 MHz test pulse at each edge code, from the settle testbench (whole circuit, core extracted). The 25 ns code undershoots its falling edge by several millivolts, because the mirror side of the input pair is cut off while out slews down and recovers slowly. The high level depends a little on the code (0.5475, 0.5500 and 0.5513 V at tt in the model testbench), and the model carries a level for each code.

![loop gain and phase](plots/loop_gain.png)

The buffer's loop gain as a follower into 2 pF, broken at inm by voltage injection (buf schematic).

![input noise density](plots/noise_density.png)

Input-referred noise density from .noise, pad 0 to out, at three input levels (core extracted). The noise of the clocked controller is not included, because ngspice has no periodic noise analysis.

![offset histogram](plots/offset_histogram.png)

Buffer offset in 30 fixed-seed mismatch samples at tt (buf schematic).

![wake-up](plots/wake.png)

out through two sleeps and wake-ups at tt (wake testbench, whole circuit, core extracted, controller in Verilog), pad 3 (0.371 V) selected throughout. The path is asleep from time zero, and sleep is released at 2 us with the clock restarted. Sleep is entered again at 6 us from the closed channel, where out falls to vss within 8 ns, and released at 8 us. Each time out stays at vss through the wake count until the channel closes, and settles to the pad 1.67 us after the release.

![lead-off detection](plots/leadoff_detect.png)

out with the lead-off sources turned on at 20 us and pad 0 open with 10 pF, the source cut to the 7 nA floor of its row (lead-off testbench at tt, core extracted). out crosses 0.65 V (dashed) 0.71 ms later, and the switch to pad 1 at 3 ms recovers within 0.42 us.

## Layout

Every analog block is drawn by its own Magic script in layout/ from the kit's device generators with hand-placed wires, and `make layout` writes its GDS to build/layout. Each block passes DRC in KLayout and Magic and LVS with netgen in a configuration of its own, with one row on the block alone (next section). Every whole-circuit testbench simulates the extracted blocks in place of their schematics. The core, the clamp, the driver and the pad cell are simulated from netlists of the project's own, which signoff matches against their schematics: Magic's extraction with the parallel fingers of one size merged into one instance each for the first three (doc/notes/driver-extraction-simulation-time.md), and with the kit's ESD series resistance on each junction for the pad cell (doc/notes/esd-in-layout.md). The IP is not assembled yet, so there is no GDS or LEF of the whole.

| block | instances | area (um2) | drawing |
|---|---|---|---|
| core (mux9 and buf) | 1 | 16,836 | nine T-switches along the bus, the buffer with its pair as ABBA over BAAB and an interdigitated mirror |
| esd_in | 8 | 3,600 | eight p+ and eight n+ stripes of 2 x 12.5 um, a pad band 5.4 um wide on metals 2 to 4, R1 as three 5.73 um segments, substrate and n-well rings against latch-up |
| leadoff | 8 | 665 | the eight L 8 units in one column (D S S D D S S D) between dummies, so the 1:16 ratio shares its centroid |
| rail_clamp | 1 | 13,442 | four clamp nfets of 20 fingers of 25 um on 11 um straps, the trigger chain above them, the timer and bank MIMs beside and above |
| bias | 1 | 1,888 | the mirror units in one common-centroid row between dummies, MN4 centred below it |
| inj_drv | 1 | 17,457 | the leg current sources as unit arrays mirrored about their centres, the divider as 83 segments of 1.41 x 5.83 um, the MIMs over the devices |

The areas are signoff's LVS figures in the CI run of 2026-12-21 on commit 9532021. The pictures are drawn by scripts/layout_png.py (`make plots`) on commit ef9f2ca, whose geometry is the same but for a label on the core's bus.

![core layout](plots/core_layout.png)

The core: mux9 on the left, the buffer on the right.

![pad cell layout](plots/esd_in_layout.png)

The pad cell: D2 at the bottom, D1 above it, the pad band between them, R1 on the right and the secondary diodes at the top.

![lead-off source layout](plots/leadoff_layout.png)

The lead-off source: the unit column below its switches.

![rail clamp layout](plots/rail_clamp_layout.png)

The rail clamp: the four clamp nfets at the bottom left, the trigger chain and timer resistor above them, the MIM capacitors on the right and across the top.

![bias cell layout](plots/bias_layout.png)

The bias cell: the mirror row and MN4 in their ring at the bottom, the switches and the start pulse above them, the timer capacitor on the right.

![injection driver layout](plots/inj_drv_layout.png)

The injection driver: the PMOS leg array at the top and the NMOS array below it under the bias and ramp MIMs, the branch switches and CF on the right, the divider at the bottom.

## Error budget

The budget splits each figure over the pad (esd_in), the mux (tswitch and the bus) and the buffer. `make budget` runs the two testbenches of budget/budget.toml at tt, slow and fast, with the core as its schematic so that the bus between mux and buffer can be probed.

- **THD** (benches/budget_split.sp): pad 0 is driven with 0.4 Vpp at 10 kHz through 1 kOhm, channel 0 is closed from the bench, and out carries 2 pF. The source is an ideal sine, so in0 carries the pad's harmonics alone. The mux's share is the difference of the harmonic vectors at the bus and at in0, and the buffer's is the difference at out and at the bus (harmonics 2 to 9 over one whole period).
- **Noise** (benches/budget_noise.sp): three copies of the path share one noiseless 1 kOhm source, the whole path, the path without esd_in, and the buffer alone with the bus capacitance. The shares are the differences in power of their input-referred noise from 0.5 Hz to 10 kHz.
- **Offset**: the same THD testbench takes an operating point at 0.4 V first, and the static error across each stage is read there. The buffer's mismatch offset is the offset testbench's sigma over 30 fixed-seed samples.

| figure (worst corner) | limit | pad | mux | buffer | sum of shares | whole path |
|---|---|---|---|---|---|---|
| THD (dBc), slow | -68 | -127.5 | -110.0 | -92.3 | -92.2 | -91.7 |
| THD (dBc), tt | -68 | -125.8 | -120.5 | -94.6 | -94.6 | -94.5 |
| THD (dBc), fast | -68 | -125.4 | -126.5 | -102.6 | -102.6 | -102.5 |
| noise (uVrms), fast, 0.6 V | 15 | 0.42 | 0.28 | 6.44 | 6.46 | 6.46 |
| noise (uVrms), tt, 0.6 V | 15 | 0.41 | 0.28 | 6.08 | 6.10 | 6.10 |
| noise (uVrms), slow, 0.6 V | 15 | 0.39 | 0.37 | 5.69 | 5.72 | 5.72 |
| static offset (mV), fast | | -0.0002 | -0.00004 | -0.106 | -0.106 | |
| static offset (mV), slow | | 0.00002 | 0.000004 | 0.090 | 0.090 | |
| offset sigma (mV), tt | 3 | | | 1.37 | 1.37 | |

The shares of THD add in power, and where the harmonics of two stages add in phase the whole path reads up to 0.5 dB higher than the sum. Noise adds in power. The buffer sets all three figures: its pair's 1/f noise, its second harmonic and its mismatch. The pad and the mux carry no DC current besides leakage, so their mismatch adds no offset.

The figures come from `make budget` on 2026-12-21 on commit 16ac4b6, with the core as its schematic. The whole-path column is the same testbench's out, and it agrees with the THD and noise rows of the specification to 0.2 dB and 0.02 uVrms.

## Model

model/mazret_model.sv is a real-number SystemVerilog model of the whole path around the real controller (rtl/ctrl.sv). It is used where a record is too long for transistors: the 16384-sample records of the signature test and THD over many parameter sets. The model testbench (model/model_bench.tcl, the `model` row) takes its parameters from block testbenches at the corner it is given, with the core extracted, and compares the model with a transistor record of the 1.8 MHz pulse.

| parameter | from | meaning |
|---|---|---|
| offset_v.N, a1.N, a2.N, a3.N | ramp up and down through each channel, pad to out | cubic fit about 0.4 V: out = 0.4 + offset + a1 x + a2 x^2 + a3 x^3 |
| ron_ohm.N, bus_cap_f | DC points and the bus | on-resistance (pad channels include esd_in) and the bus capacitance it charges |
| pole_hz, slew_rise_vps, slew_fall_vps, mirror_hz, pole2_hz | steps of 0.3 V with 25, 50 and 100 ns edges through the follower | two-stage macro-model: tanh-split tail current into the Miller integrator, mirror pole, output pole |
| noise_white_vrthz, noise_corner_hz | .noise of the path | white density and 1/f corner, from a seeded generator when asked |
| level_lo_v.K, level_hi_v.K, edge and tail times, kick | inj_drv into its real load at each code | ramp at the code's rate into an exponential approach, and the kick that out gives back into in8 |

A settled sample is one whose transistor value lies within 1 mV of the held level of its half period. The locked row holds the largest model error over those samples of the 25 ns record. The falling 25 ns edge undershoots by about 6 mV at tt, because the mirror side of the pair is cut off while out slews and recovers slowly, and the model carries it. Its own row model_slew holds the slower 25 to 75% slope of out on the 25 ns steps to 5 V/us, and rows model_50 and model_100 hold the other two codes to the same 2 mV. Design notes on the model are in doc/notes/model-*.md.

| corner | 25 ns code (row model, 2 mV) | 50 ns (row model_50, 2 mV) | 100 ns (row model_100, 2 mV) | THD, transistors / model (dBc) | THD difference (row model_thd, 2 dB) | slope of out on 25 ns steps (row model_slew, at least 5 V/us) |
|---|---|---|---|---|---|---|
| tt | 0.71 | 0.18 | 0.27 | -94.33 / -95.72 | 1.40 | 7.00 |
| slow | 0.74 | 0.91 | 0.39 | -91.40 / -92.78 | 1.39 | 5.88 |
| fast | 0.49 | 0.46 | 0.75 | -102.36 / -104.23 | 1.87 | 8.27 |

The model errors and THD pairs come from the model testbench's runs in the CI run on commit 9532021. The static transfer is read from a ramp at reltol 1e-5, because at the default tolerance its microvolt-sized second and third terms were set by the solver's error (doc/notes/model-transfer-tolerance.md). The model's THD is taken on its own transistor record of pad 0 through esd_in and channel 0 (benches/model_sine.sp), and the follower's loop scales with the input level by a quadratic fitted to its unity-gain frequency at 0.2 to 0.6 V from an AC sweep of the follower testbench, never to that record. The rising ramp of the driver starts softly, and the model carries how far it has run when tp_gated rises at each code (doc/notes/model-ramp-lead-at-fast.md). A model record of 16384 samples at 25 MHz takes about 16 s in Icarus Verilog, and the model testbench about 85 CPU seconds a corner.

While park is high the model holds the bus at vss and pulls out to vss with the time constant that the park testbench gives at the corner (2.43, 2.60 and 2.47 ns at tt, slow and fast), and the follower wakes from there.

## Signature test

A tester or the on-chip processor checks the whole path with the pulse of channel 8 (test_en high) rather than a clean sine. Following Section II.A of "Measurements of a digital adaptive pulse wave as an ADC test stimulus", it takes 16384 samples at 25 MHz of the 1.8 MHz pulse at each edge code, divides each record by its own vdd, and accumulates the deviation outside a min/max envelope built from fault-free devices. sig/ holds the measurement in Tcl, and `make signature` runs it on the model over the corners, four fixed-seed mismatch samples, three supplies below 1.62 V and four path faults. doc/signature.md holds every set's signature and THD, and the correlation of the two.

| set | code 0 | code 1 | code 2 | THD (dBc) |
|---|---|---|---|---|
| fault-free (3 corners, 4 samples) | 0 | 0 | 0 | -92.5 to -103.6 |
| supply 1.55 V | 0.101 | 0.029 | 0.008 | -93.4 |
| supply 1.45 V | 0.175 | 0.046 | 0.013 | -90.9 |
| channel 8 gain 0.92 | 0.343 | 0.419 | 0.434 | -96.1 |
| channel 8 offset 20 mV | 0.807 | 0.826 | 0.811 | -96.1 |
| follower pole four times slower | 2.15 | 2.22 | 2.16 | -90.1 |
| record of the wrong edge code | 1.20 | 0.52 | 1.87 | |

Signatures are in percent of vdd. A fault-free set judged against the others reads up to 0.18, 0.17 and 0.18 at codes 0, 1 and 2 (mismatch sample 3), so the low-supply faults no longer stand clear of the fault-free spread at any code, and the path faults do at every code. Over the fault-free and low-supply sets the signature and the model's THD correlate at 0.62. The figures come from `make signature` on 2026-12-21 (12.6 minutes), run on the tree of commit d588dad, with the model fitted at every edge code.
