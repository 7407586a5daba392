# Controller grew an inverter for every gated flop

The first gated controller kept the asleep flag as `asleep`, active high, and held every gated flop in reset with it. `make ctrl` then gave 44 sky130_fd_sc_hd__clkinv_1 cells, one in front of the RESET_B pin of each gated flop, besides the flops and the gate cell.

Yosys inferred flops with an active-high reset, and the kit has no such flop, so dfflibmap put a separate inverter in front of each of them. abc maps the inverters that dfflibmap leaves behind but does not merge them, so none was shared.

The flag is now stored as its complement, `awake`, which resets to 0, drives the clock gate's GATE pin and the gated flops' RESET_B pins directly, and gives park through one inverter. The synthesis script also runs opt_merge after dfflibmap, which joins the two inverters of the sleep pin that set the sleep synchroniser. The controller is now 126 cells (45 dfrtp, 6 dfstp, two dlclkp, 2 clkbuf_8), against 116 before the clock gates.

The figures come from `make ctrl` (Yosys 0.69 with the tt Liberty) on 2026-12-21.
