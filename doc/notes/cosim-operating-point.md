# The Verilog controller at the operating point

XSPICE d_cosim sets every output to 0 when it starts and sends the Verilog's first values only after
its output delay, 0.25 ns into the transient. The operating point of a whole-circuit testbench is
therefore solved with every controller output low, whatever reset and the pins say. The kit-gate
controller has no such gap: its operating point already has park and drive0 high (reset) and pd
equal to the sleep pin.

The first wake testbench showed the cost (`signoff sim signoff/mazret.toml wake --corner tt`,
2026-12-21). The wrapper then sent park and drive0 inverted, with kit inverters in the subcircuit,
so the operating point had both high. The testbench starts asleep, but pd was low at the operating
point, so the bias and the buffer were running with every switch open. out sat at 0.683 V at time
zero with park high, so out_sleep read that operating point instead of the path asleep. The floating
bus kept the charge of that start, and the first wake count then read 0.683 V against 0.774 V for
the sleep testbench with the kit-gate controller.

Sending pd inverted as well fixed the wake testbench and broke settle. Its operating point then had
pd high, and the driver started its bias at 0.3 ns. The driver's bias lines carry large MIM
decoupling capacitors (about 7 pF on ib and 13 pF on nbias) that recharge from a few microamps once
pd falls, and in8 was still off its levels when the first 100 ns edge was measured at 1.7 us:
edge_100 read 758 ns at tt.

The fix is in spice/ctrl_cosim.spice. For the first nanosecond a source in the subcircuit holds
drive0 and park high, as reset does, and passes the sleep pin to pd, as ctrl does, through XSPICE OR
and AND gates of 1 ps delay between d_cosim and the output bridges. After 1 ns every output is the
Verilog's own. Every testbench holds rst_n low until 100 ns, so the Verilog already drives the same
values when the hold ends, and no output moves then. The wake testbench now reads out at 21 uV at
time zero and 0.773 V through the first wake count, and settle reads edge_100 at 101.9 ns (both at
tt, 2026-12-21).

The driver's slow start is worth keeping in mind for the self-test after a wake. pd falls at the
release of sleep, and channel 8 can close about 1.4 us later (the two synchroniser clocks, the
32-clock wake count and the pin synchroniser). The run above suggests that the driver's bias needs
more than 1.7 us from pd, so the first test edges after a wake may be slow. No row checks this, and
the run that showed it started from an operating point with pd high rather than from a real sleep.
