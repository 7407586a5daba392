# Model late on the 50 ns rising edge at fast

At the fast corner the model missed the 50 ns pulse record by 2.52 mV (max_error_mv_50, `signoff sim signoff/mazret.toml model --corner fast`, 2026-12-21), against 0.94 mV at tt. The worst settled sample lay 71 ns after a falling edge, but the model also trailed the transistors by 17 to 21 mV through the middle of every rising edge, which the settled-sample rule hides until the end of the ramp.

The follower was not the cause. On the follower testbench's own 50 ns steps the fitted follower stays within 1.5 mV of out. The driver ramp was. A rising ramp of the injection driver starts softly, so the linear part of the fitted ramp starts before tp moves: 6.9, 2.4 and 0.4 ns before it at codes 0, 1 and 2 at fast (6.7, 2.4 and 0.4 ns at tt). The model cannot start a ramp before tp, and the bench clamped those starts to zero, so every rising ramp of the model ran 2.4 ns late at code 1. At 6.6 mV/ns that is the 17 mV seen mid-edge, and at the knee it left the model about 2 mV behind when the transistors came within 1 mV of their level. At code 2 the lead is short, and at code 0 the long exponential tail hides it.

We kept the start at tp and gave the ramp its lead instead. The bench writes drive_lead_ns.K and drive_fall_lead_ns.K (the part of a fitted start that lies before tp), and the model adds that much ramp in the sub-step in which tp_gated lands. Falling ramps fit to starts 1.2 to 2.7 ns after tp, so their leads are zero.

Two faults of the follower fit sat beside it at fast:
- The hand-written simplex stopped after 150 steps a round with the fit at 0.95 mV rms, its output pole at 49 GHz and its mirror exponent at 0.20. tcllib's Nelder-Mead on the same 450 steps reached 0.80 mV.
- The follower's pair current jumped between its rising and falling slew figures at zero error, and the tail node followed a hard minimum of the two gates. Both kinked the loop at zero error, so the settled follower chattered by about 50 uV and the cost had no smooth floor. The pair current now moves between the two figures by a tanh of the error, and the tail node follows the soft minimum of the gates, whose slope against the error is half the pair's split. The fit then reached 0.65 mV rms.

With the lead alone on the old follower, code 1 read 1.86 mV at fast. With all three changes the bench gives the figures below (`signoff sim signoff/mazret.toml model --corner C`, 2026-12-21).

| corner | max_error_mv (25 ns) | max_error_mv_50 | max_error_mv_100 |
|---|---|---|---|
| tt | 1.62 | 0.19 | 0.15 |
| slow | 0.60 | 0.85 | 0.35 |
| fast | 0.59 | 1.10 | 0.67 |

The 25 ns code at tt moved from 0.93 to 1.62 mV. Its worst sample lies 59 ns after a falling edge, where the transistors come out of their undershoot.
