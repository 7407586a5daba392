# The controller's Verilog view

The scan, thd, settle, leak and wake testbenches run ctrl as its RTL in Icarus, inside ngspice
through XSPICE d_cosim. spice/ctrl_cosim.sv wraps ctrl with one input vector and one output vector,
`make ctrl` compiles it with the kit's functional models of the clock gate into
build/ctrl/ctrl_cosim.vvp, and spice/ctrl_cosim.spice is the subcircuit ctrl with the ports of the
kit-gate view. The esd, power and gates testbenches keep the kit-gate transistors, because there the
controller's own capacitance or current is the figure.

Each pin crosses into the Verilog at one threshold, vdd/2, so that no pin arrives as x, and the
wrapper delays every pin by 1 ps, so that a level held from time zero still arrives as an edge
(DR-23). Each output leaves through a dac_bridge at the corner's vdd into a kit cell powered from
the subcircuit's rails, a buffer of the drive of the cell that drives that port in the kit-gate view
(buf_1, and buf_2 for pd). The T-switches' enable inverters, the driver's legs and the bias switches
therefore see a real gate's edge and output resistance.

| stage | delay or edge | source of the figure |
|---|---|---|
| adc_bridge | 10 ps | the input stage of a kit cell; the rest of a flop's delay is in d_cosim's |
| wrapper | 1 ps on every pin | DR-23 |
| d_cosim | 0.25 ns | dfrtp_1 clock to Q into a small load, 0.28 to 0.32 ns in the kit's tt Liberty, less the 0.05 ns of buf_1 |
| XSPICE OR and AND of the operating-point hold | 1 ps | drive0, park and pd only |
| dac_bridge | 55 ps, whole swing | dfrtp_1 Q into a buf_1 in the kit's tt Liberty, 35 ps from 20 to 80% |
| output cell | simulated | the kit cell at the corner |

The digital delays are tt figures at every corner, and the corner shows only in the output cells. No
testbench depends on them: every pin edge lies at least 10 ns from a clock edge, and tp reaches
tp_gated about 0.2 ns later than through the and3_1 of the kit-gate view, on a 250 ns settling
window.

d_cosim holds its outputs at 0 through the operating point, so the subcircuit holds drive0, park and
pd at their reset and sleep values for the first nanosecond. The note "The Verilog controller at the
operating point" gives the reason.

## Unknown outputs

The wrapper raises a further output, unknown, while any output of ctrl is x or z. Every deck that
runs the view measures it from 1 ns to the end and, if it ever rises above 0.5 V, echoes the reason
and quits with status 1 before it prints a figure. signoff then reports each row of that testbench
as not measured, which fails it. A scratch run of thd at tt with lo_en forced to x from 2 us (a
change to the wrapper that was not committed, 2026-12-21) ended so: the deck printed `controller
output unknown: unknown_v = 1.8`, and signoff reported thd and thd_stretch as "not measured: 1 of 1
runs gave no value".

## Figures

Every row of the testbenches on the view is met at tt, slow and fast, except out_sleep, which is
open (`signoff sim signoff/mazret.toml BENCH --corner CORNER` on commit d007340, 2026-12-21). The
kit-gate figures are those of the CI run of 2026-12-21 on 9d8d53d.

| row | kit-gate tt, slow, fast | Verilog view tt, slow, fast |
|---|---|---|
| scan_tt, scan (mV) | 1.25, 1.30, 1.02 | 1.247, 1.300, 1.025 |
| thd, thd_stretch (dBc) | -94.4, -91.5, -102.5 | -94.38, -91.46, -102.46 |
| settle (mV) | 0.0001, 0.0003, 0.0001 | 0.0002, 0.0002, 0.0001 |
| edge_100 (ns) | 101.6, 100.6, 103.1 | 101.89, 100.63, 103.26 |
| edge_50 (ns) | 50.1, 50.6, 49.9 | 50.17, 50.47, 49.89 |
| edge_25 (ns) | 24.7, 25.7, 23.8 | 24.72, 25.64, 23.85 |
| leak (nA, fast) | 0.196 | 0.196 |
| leak_enables (V, fast) | | 1e-6 |
| wake (us) | 1.64, 1.66, 1.62 (sleep testbench) | 1.64, 1.66, 1.62 |
| out_sleep (V), open | 0.774, 0.880, 0.487 (sleep testbench) | 0.773, 0.880, 0.496 |

A run of the settle testbench at tt with the kit-gate controller on the same tree (its deck with the
old include, `signoff sim` of a scratch configuration, 2026-12-21) read 101.64, 50.10 and 24.74 ns
for the three edges and 0.0001 mV for settle, and took 31 CPU minutes. Against it the view moves
edge_100 by 0.25 ns (rising from 10 to 90% in 81.5 ns against 81.3 ns) and the other edges by less
than 0.1 ns. tp_gated comes from a buf_1 in the view and from an and3_1 in the kit-gate netlist, so
the ramp starts from a slightly different edge. No other cause was looked for.

settle is printed as measured and sits at a few tenths of a microvolt, so its last digit moves with
the time steps.

## The wake testbench

The wake testbench starts asleep from time zero with rst_n released at 100 ns, releases sleep at 2
us with pad 3 selected, enters sleep again at 6 us from the closed channel with out at pad 3's
level, and releases it again at 8 us. The clock is stopped while asleep and restarts 20 ns after
each release for 44 cycles. wake_us is the slower of the two wake-ups, each measured as the sleep
testbench does.

out_sleep_v counts out wherever park, probed in the design, is above vdd/2. At the second sleep,
park rises while out still holds pad 3's level (0.37 V), so counting from that instant would make
the row unreachable for any design. That window therefore starts once out has first fallen below 50
mV, and the fall itself is reported as out_fall_us (0.15, 0.19 and 0.14 us at tt, slow and fast). If
out never falls below 50 mV, the whole second sleep counts and out_fall_us reads 1000.

At tt and slow, out_sleep is set by the first wake count (0.773 and 0.880 V), as in the sleep
testbench. At fast the first wake count reads 0.487 V, as there, and the second, after the closed
channel, 0.496 V. The row stays open until the parking devices of DR-25 are in the drawn core.

## Time

CPU time of `signoff sim` (user and system) for one run, 2026-12-21:

| testbench | tt (s) | slow (s) | fast (s) |
|---|---|---|---|
| scan | 42 | 40 | 41 |
| thd | 31 | 25 | 30 |
| settle | 62 | 54 | 57 |
| leak | | | 28 |
| wake | 40 | 37 | 38 |

In the CI run on 9d8d53d the same testbenches with the kit-gate controller took 20 to 50 minutes a
run with eight runs at once (note "CI time with the modes").
