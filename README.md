# Mazret

Mazret is the protected analog input path of a SKY130 wearable biopotential and sensor chip. One of eight ESD-protected pads, or an internal pulse channel, passes through a T-switch multiplexer into a unity-gain two-stage Miller buffer that drives the ADC's 2 pF sampling capacitor. The ninth channel injects a pulse with controlled edges (100, 50 or 25 ns), so that a tester or the on-chip processor can check the whole path with a time-domain signature. The supply is 1.8 V (1.62 to 1.98 V), the temperature range is -20 to 85 C and the input span is 0.2 to 0.6 V. There is no trim.

```
pad0..7 -> esd_in x8 --in0..7--> +------------- core -------------+
                                 |  mux9: 9 x tswitch --bus--> buf  |--> out -> 2 pF
tp -> ctrl --tp_gated--> inj_drv --in8-->                          |
sel, test_en, edge, clk, rst_n -> ctrl --en0..8, drive0..2         |
ibias -> bias --> buf, inj_drv        rail_clamp across vdd/vss    +
```

## Results

Figures from the schematic, from the CI run of 2026-12-20 (`.ci/run` in a fresh clone, which runs `signoff run signoff/mazret.toml`), with the controller as sky130_fd_sc_hd transistors in every whole-circuit testbench. The ESD figures come from `signoff sim signoff/mazret.toml esd --corner C` runs of the same day, because sign-off does not judge that row yet (see signoff/pending). Nothing is drawn yet, so no figure comes from an extracted layout, and the model does not exist yet.

| row | limit | tt | slow | fast | testbench |
|---|---|---|---|---|---|
| scan_tt, scan: worst level error at out | 10 mV | 1.29 | 1.40 | 1.07 | scan (whole circuit) |
| thd: 0.4 Vpp at 10 kHz, pad to out | -68 dBc | -94.4 | -91.6 | -101.9 | thd (whole circuit) |
| noise: input, 0.5 Hz to 10 kHz, worst vcm | 15 uVrms | 6.09 | 5.70 | 6.46 | noise (.noise) |
| offset_sigma: 30 fixed-seed samples | 3 mV | 1.09 | 1.09 | 1.08 | offset |
| settle: error 250 ns after each edge | 1 mV | 0.0008 | 0.0009 | 0.0011 | settle (whole circuit) |
| leak: pad current | 5 nA | | | 0.198 | leak (whole circuit, fast only) |
| esd: mux input node at a 1 A strike | 3.6 V | 2.64 | 2.77 | 2.48 | esd (whole circuit, unpowered) |
| power: larger of normal and test mode | 0.65 mW | 0.417 | | | power (whole circuit, tt only) |
| phase_margin: follower into 2.1 pF | 45 deg | 74.7 | 80.6 | 68.3 | pm |
| edge_100, edge_50, edge_25 at in8 (ns) | within 20% | 100.1, 49.6, 24.1 | 110.2, 55.2, 27.3 | 89.7, 44.0, 21.1 | settle (whole circuit) |
| track: follower error, 0.15 to 0.65 V | 10 mV | 0.08 | 0.17 | 0.14 | pm |
| clamp_release: clamp current after power-up | 1 uA | 0.0002 | 0.00001 | 0.007 | clamp |
| thd_stretch (stretch) | -76 dBc | -94.4 | -91.6 | -101.9 | thd |
| isolation_stretch (stretch) | -90 dB | -315 | -312 | -272 | isolation (.ac, ideal supplies) |

The isolation figure counts only the coupling through the off switches on an ideal supply and substrate.

## Status

Every analog block is a first cut in schematic form, and the whole circuit does its job at tt, slow and fast. Not built yet: the drawn and extracted core, the real-number model and its signature test, the logic testbench and the controller's OpenROAD flow, the planted faults, the datasheet and the error budget. Each stands in signoff/pending with its reason, as do the rows that have no testbench yet (model, logic and flow). The design review and its cases are in doc/design_review.rst, and each design failure met so far has a short note in doc/notes/.

## Use

| command | what it does |
|---|---|
| `make` | netlists the xschem cells, synthesises the controller to sky130_fd_sc_hd gates, and runs the scan testbench at tt (the main function) |
| `make test` | the CI check: the build, the project's own tests, `signoff run` on every configuration in signoff/, then the open items |

The project needs `signoff`, the sign-off command of this workplace (`signoff help`), besides ngspice, xschem, Yosys, Tcl and the SKY130 PDK under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which `make test` prints at the end.

## Layout of the project

| folder | holds |
|---|---|
| cells/ | xschem leaf schematics and symbols: esd_in, rail_clamp, tswitch, bias, buf, inj_drv |
| spice/ | mux9, core and the top cell mazret |
| rtl/ | the controller ctrl in SystemVerilog |
| scripts/ | the Yosys synthesis script and the gate-netlist writer (Tcl) |
| benches/ | one ngspice deck a row of the specification |
| signoff/ | mazret.toml, the locked limits copy and the open items |
| doc/ | the design review, design notes and failure notes |
| tests/ | the project's own tests and their cases |
