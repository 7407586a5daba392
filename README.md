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

RESULTS_TABLE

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
