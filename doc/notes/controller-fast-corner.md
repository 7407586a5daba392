# Controller missed its data at a clock edge

At ff, 1.98 V and 85 C the whole circuit closed no channel after reset, and channels 0, 1, 4, 5 and 8 never closed on a later change either, while tt and slow were clean. In the transient the closing flop fell at the clock edge that should have loaded en0, and en0 stayed low although its D input had been high.

We first read it as a hold race. The clock pin drove the 36 flops directly through the testbench's 50 Ohm source with a 1 ns edge, so the synthesis script now puts one sky130_fd_sc_hd__clkbuf_8 between the pin and the flops, as a clock input with that fanout needs anyway. The scan testbench then passed at fast, but the leakage testbench still failed the same way.

A look at 0.1 ns spacing showed that the closing flop's output fell before the buffered clock had started to rise, with node voltages ringing in sign from one timepoint to the next. The integrator was taking steps of a few tenths of a nanosecond across gates that switch in tens of picoseconds, so the order of events inside the flops was not resolved. Gear integration removed the ringing in that deck, but the power testbench then missed the closing flop at tt.

Every testbench that holds the controller now sets `.option trtol=1`, which tightens ngspice's truncation-error control from its default of 7. On 0.5 us of the power testbench at tt the controller then loads every channel, with either integration method. It costs about twice the CPU: those 0.5 us took 101 s with the trapezoidal method and trtol=1, against 58 s for Gear at the default trtol.

The leakage testbench had passed at fast with no channel closed, because it only checked that every enable sat at some rail. It now checks each enable against the rail that it should hold (channel 0 closed early, channel 1 late, all others open).

The figures come from `signoff sim` runs of cut-down scan, leakage and power testbenches at fast and tt on 2026-12-20.
