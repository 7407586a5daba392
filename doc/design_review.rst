Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it and reported only faults they could
show. A second set of cases was raised later against the same plan. Each fault below was fixed in the
plan or in the design, and no limit was eased. The last column names the testbench or run that covers
the fault.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - A pfet_01v8 input pair needs about 1.1 V of Vsg at slow and -20 C, so at 0.6 V in and 1.62 V
       the tail has no headroom. The PMOS half of each transmission gate never conducts in the span.
     - high
     - pfet_01v8_lvt pair in an n-well tied to vdd, NMOS mirror gate at 0.45 V or less at fast,
       switch on-resistance carried by the nfet.
     - pm testbench follower sweep from 0.15 to 0.65 V (row ``track``) at every corner, noise at
       vcm 0.2 and 0.6 V, rows ``scan`` and ``settle``
   * - DR-2
     - A 15 V/us slew target with a 10 MHz GBW forces the pair to gm/Id 8.4, so the mirror dominates
       1/f noise and its pole costs about 19 deg of phase margin.
     - high
     - No slew target. The pair runs at gm/Id 15 to 20, and settling is budgeted as a slew followed by
       linear settling.
     - rows ``phase_margin``, ``noise`` and ``settle`` at every corner
   * - DR-3
     - A 30 kOhm divider on the 0.5 pF bus is a 15 ns pole, so the 25 ns code gives about 40 ns edges
       at in8 and the 25 and 50 ns codes nearly merge.
     - high
     - Divider Thevenin resistance 10 kOhm or less, divider load on the ramp node at most a fifth of the
       100 ns branch current, edges measured at in8 with mux9 and buf as the load.
     - settle testbench, rows ``edge_100``, ``edge_50`` and ``edge_25``, row ``power``
   * - DR-4
     - An unpowered rail holds only a few pF, so a 0.1 A/ns strike passes 2.4 V within 0.4 ns, before
       the inverters can turn the clamp on. The mux input node would reach about 4 V.
     - high
     - MIM coupling from vdd to the clamp gate, the clamp's own decoupling, and an ESD testbench with
       the exact human-body network and only the IP's own rail capacitance.
     - row ``esd`` (node_peak_v over the whole event, node_min_v printed for the negative strike)
   * - DR-5
     - The settling testbench compared the value at 250 ns with the value 27.8 ns later, so an error
       with a 40 ns tail read at half its size.
     - medium
     - The final value is the level held for 5 us at the end of the run.
     - row ``settle``
   * - DR-6
     - The pulse levels scale with vdd, so at 1.62 V the step is 0.27 V and the slow corner is judged on
       a smaller step.
     - medium
     - The settling error is scaled up to a 0.30 V step wherever the step is smaller, never down.
     - row ``settle`` at slow
   * - DR-7
     - With the applied selection reset to channel 0 and sel held at 000, no change is ever seen and no
       channel closes. With drive reset to 000 the ramp node floats.
     - medium
     - Reset puts the applied selection outside the nine channels and drive at the code-0 pattern 001.
     - rows ``scan_tt`` and ``scan`` start from reset with sel at 000, and rows ``logic_bench`` and
       ``logic_reset`` release reset with every selection held
   * - DR-8
     - An unpowered leakage testbench forward-biases the pad diode at 0.6 V and can't close a channel.
       With the controller taken from an operating point, latches can sit metastable.
     - medium
     - Leakage testbench powered at 1.98 V, controller clocked through reset and a channel load before
       the clock stops, current averaged once the bus settles.
     - rows ``leak`` and ``leak_enables`` (every enable within 0.1 V of a rail)
   * - DR-9
     - A 2000 um clamp at L 0.15 leaks 0.55 to 0.7 uA at ff and 85 C, against a 0.2 uA plan.
     - medium
     - Clamp leakage target 1 uA at fast. Power is judged at typical.
     - row ``clamp_release`` (clamp current after a 10 us supply ramp), row ``power``
   * - DR-10
     - The pulse levels scale with vdd and the fault-free sets span 1.62 to 1.98 V, so the min/max
       envelope of the signature test is as wide as the supply range. A 20 mV buffer offset or a path
       gain of 0.92 at 1.8 V stays inside it and gives a zero signature.
     - high
     - Every record is divided by its own vdd before the envelope and the signature are formed, and a
       test with a 20 mV offset at 1.8 V must give a nonzero signature.
     - ``tests/sig.test`` (a 20 mV offset at 1.8 V against fault-free sets from 1.62 to 1.98 V) and
       ``make signature`` (the offset_20mv set, recorded in doc/signature.md)
   * - DR-11
     - The drive bits had no stated weights, so the controller and the driver could read 1:1:2 in
       opposite orders and give 50, 33 and 25 ns edges. Only the 25 ns code was measured.
     - medium
     - drive0 and drive1 each switch one unit branch and drive2 a double one. Codes 0, 1 and 2 send 001,
       011 and 111. The settling testbench measures all three edges at in8 on transistors.
     - rows ``edge_100``, ``edge_50`` and ``edge_25`` (each within 20%)

Review of the first landing
---------------------------

The first landing was read as netlists and testbenches, and CI was run once in a fresh clone. Four
faults were found and fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-12
     - sel = 101 and test_en = 0 held through reset, clk at 25 MHz. In Icarus, en0 rose at the fourth
       clock after rst_n, stayed for two clocks, and then en5 closed. The synchroniser flops reset to
       000, a valid selection that agrees with itself, so pad 0 was joined to the bus after every
       reset whatever sel said.
     - medium
     - A valid bit enters the synchroniser behind reset and travels with the samples, so nothing is
       applied until two real samples of the pins agree.
     - the reset test in ``make check`` (each of the eight selections and test mode held through
       reset, with the old fault patched into a copy of the controller, which the test must catch);
       rows ``scan_tt`` and ``scan`` start from reset
   * - DR-13
     - The esd row was not judged, because sign-off refuses a deck that never uses the corner's supply
       unless the row gives its reason.
     - medium
     - The locked row now states that the strike reaches the IP unpowered. The testbench stops at
       200 ns, once every node has left its peak (it fails if a node is still within 10 mV of its
       extreme after 100 ns), and its strike is raised from 1.5 to 1.65 kV so that the current peaks at 1 A
       (the 100 pF loses about 9% of its charge during the 10 ns rise). Its source steps in 1 ns,
       because a 0.1 ns step stopped ngspice at two crossings of the ranges.
     - row ``esd`` at every corner
   * - DR-14
     - isolation_stretch read -272 to -315 dB, the numerical floor of an ideal substrate, ideal enable
       drivers and no wiring.
     - low
     - The isolation testbench now runs on the extracted core, with its coupling capacitance between
       the input lines and the bus, the enables driven by kit inverters, every pad behind its ESD cell
       and the supply through 0.5 Ohm. The substrate is still ideal, so the figure counts coupling
       through the off switches, the extracted wiring and the supply, and no substrate noise.
     - isolation testbench, row ``isolation_stretch`` (stretch, printed)
   * - DR-15
     - Phase margin was shown on the buf schematic only. The drawn core's parasitics on the first-stage
       and mirror nodes move its poles, and no run showed the extracted core stable.
     - medium
     - The core's own configuration has a step testbench on the extracted core: a 10 mV step into
       channel 0 through 2 kOhm, out into 2 pF, at vcm 0.2, 0.4 and 0.6 V. A second-order loop with the
       locked 45 deg of phase margin overshoots about 23%, and the row holds the overshoot of the rise
       and the fall to 15%.
     - row ``core_overshoot`` at every corner

Review of the modes and drawn-IP plan
-------------------------------------

The plan for sleep, lead-off, the self-test levels and the drawn IP was read against the
specification, the built cells and the controller, and cases were worked by hand from the kit's
Liberty and model files. Five faults were shown. Each is fixed in the plan and, except DR-19, in the
design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-16
     - Sleep with clk left running at 25 MHz. The controller's flops draw about 0.6 uA each on their
       clock pins, about 20 uA against a 0.1 uA budget, and tp toggling the driver adds about 0.5 uA.
     - high
     - The asleep flag gates the clock of every channel flop through a kit clock-gate cell
       (sky130_fd_sc_hd__dlclkp_1) and gates tp_gated. A second clock gate, closed by the sleep pin
       itself, stops the synchronisers, the flag and the wake count, so a clock left running in sleep
       reaches one gate cell (0.22 uA at tt in the CI run on 9d8d53d).
     - gates testbench with the kit-gate controller, rows ``sleep_current_tt``, ``sleep_current`` and
       ``sleep_current_clocked``
   * - DR-17
     - Slow corner, pad 3 applied, sleep rises, clk stops, sleep falls. A plain gate closes en3 within
       a nanosecond while the buffer's bias line needs 0.4 to 0.8 us, so out is driven by nothing. The
       same happens for a sleep in the break-before-make clock and a reset during sleep.
     - high
     - An asleep flag set asynchronously by sleep and by reset and cleared only by a wake count of
       32 clocks after the synchronised release. It holds every channel flop in reset, gates
       tp_gated and parks out through a small nfet in the buffer. sleep drives pd directly.
     - logic testbench cases (clk stopped at entry and at release, sleep in the break clock, reset
       while asleep, a sleep pulse shorter than a clock, test mode and lead-off changes while asleep),
       reset test, wake testbench rows ``out_sleep``, ``park_entry`` and ``wake``, planted fault
       ``wake_count_skipped``. ``out_sleep`` first failed: during the wake count the restarted
       buffer drove out to the floating bus against the small park nfet (DR-25)
   * - DR-18
     - Pad at 0.2 V opens with its channel on. 10 pF of board and about 1.1 pF of diodes and bus,
       charged by a 5 nA source against 0.2 nA of leakage at fast, take 1.04 ms to reach 0.65 V.
     - medium
     - Lead-off current 7 to 15 nA at every corner, supply and mismatch sample, and detection judged
       with the source cut to the 7 nA floor.
     - rows ``leadoff_current`` (30 samples at 1.62 and 1.98 V) and ``leadoff_detect``
   * - DR-19
     - LVS of the assembled IP compares the flow's routed controller (138 cells with its hold
       buffers) with the netlist of scripts/synth.tcl that every testbench simulates, so either LVS
       fails or the drawn controller is not the simulated one.
     - medium
     - Open. The flow's final netlist becomes the controller of spice/mazret.spice when the IP is
       assembled and drawn.
     - open, with the drawn IP
   * - DR-20
     - Slow corner: an open electrode drives the bus to about 1.5 V, and a switch to a pad at 0.2 V
       behind 10 kOhm and 10 pF makes out slew 1.3 V, about 0.44 us to 1 mV.
     - low
     - Recovery within 1 us of the channel closing is a row. It is met without a bus shunt, so the
       drawn core is unchanged for it.
     - row ``leadoff_recover`` at every corner

Review of the co-simulated controller and the parked wake
---------------------------------------------------------

CI had grown to 72 minutes and 437 CPU minutes, because every whole-circuit testbench carried the
controller as about 1,500 kit-gate transistors. The plan now runs the controller as its Verilog
inside ngspice (XSPICE d_cosim with Icarus) wherever the logic only acts, keeps the kit-gate
transistors where their own current or timing is the figure, and parks out through the wake count.
The plan, the design and ngspice's bridge and d_cosim sources were read, and five faults were shown.
DR-25's reviewed fix failed in its turn, and the fix that was built is given below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-21
     - Icarus and the bridges draw nothing from vdd, so with the Verilog view the sleep-current rows
       would read analog leakage alone, and ungated flops (about 20 uA at 25 MHz) would pass.
     - high
     - Sleep current and power are measured with the kit-gate controller in the deck. The Verilog
       view serves the testbenches where the logic only acts. Its outputs reach the analog blocks
       through kit buffer cells as transistors, powered from the IP's rails.
     - gates testbench (rows ``sleep_current_tt``, ``sleep_current``, ``sleep_current_clocked``) and
       power testbench, both with the kit-gate controller and KLU. The flow's clock tree reaches the
       controller with the drawn IP (DR-19).
   * - DR-22
     - A transistor testbench of the controller through reset, the wake count, nine channel changes
       and the sleep cases needs about 170 clocks, some 45 minutes a corner.
     - high
     - Function is compared in Icarus, the kit-gate netlist with the kit's functional models against
       the RTL under the logic testbench's stimulus. Transistors are kept for one short run a corner
       of 47 clocks: sleep current with the clock stopped and running, and the break-before-make
       gap.
     - row ``gates_equivalence`` (logic testbench, 20,062 comparisons); gates testbench, rows
       ``bbm_gap`` (at least 20 ns) and the sleep-current rows at every corner
   * - DR-23
     - adc_bridge turns a voltage between its thresholds into an unknown, and Verilog counts 0 to x
       and x to 1 as two rising edges. Pins held from time zero (sleep high, rst_n low) may never
       reach the Verilog as edges.
     - medium
     - One threshold at vdd/2, every pin delayed by 1 ps in the wrapper, and a wrapper output that
       flags any unknown controller output. A deck whose flag rises after 1 ns quits before it
       prints a figure, so each of its rows fails as not measured. d_cosim also holds every output
       at 0 through the operating point, so the subcircuit holds drive0, park and pd at their reset
       and sleep values for the first nanosecond (doc/notes/cosim-operating-point.md).
     - wake testbench, which starts asleep from time zero; the flag in scan, thd, settle, leak, wake
       and test_wake; a scratch run with an output forced to x failed thd and thd_stretch
       (doc/notes/controller-verilog-view.md)
   * - DR-24
     - Comparing the two controllers at clock samples gives false mismatches where an output follows
       a pin asynchronously (tp_gated, pd), and no comparison while the clock is stopped.
     - medium
     - en, drive and lo_en are compared at every mid-cycle of a free-running grid, with pin edges at
       least 10 ns from a rising edge (a monitor fails the bench if one is not), and pd, park and
       tp_gated 1 ps after every change of either view, the stopped clock included.
     - row ``gates_equivalence``; scratch runs with a wake-count gate and the pd buffer rewired in a
       copy of the netlist gave 1,686 and 164 mismatches
   * - DR-25
     - With the bus shunted, out still rose at the release of pd, because MP7 sources current into
       out from the first microamp while the output nfet's gate is still low. The reviewed fix, a
       pfet that holds that gate at vdd while park is high, in turn drew 74 to 184 uA asleep: with
       the bus at vss the pair conducts backwards from the pulled-up gate into the mirror
       (doc/notes/park-pull-up-on-x.md).
     - medium
     - While park is high MP7's gate is switched off the bias line and pulled to vdd, an nfet
       (W 4 um, L 0.5 um) holds out and a small nfet holds the bus at vss. About 1 uA from ib lifts
       the output nfet's gate while parked, so out moves by at most 18 mV when park falls. All are
       drawn in the core (doc/notes/park-during-wake.md, doc/notes/park-release.md).
     - wake testbench, rows ``out_sleep`` (from time zero, and from 100 ns after an entry from a
       closed channel), ``park_entry`` and ``wake`` at every corner; the park testbench in the model
       testbench, which also fits the model's park time
