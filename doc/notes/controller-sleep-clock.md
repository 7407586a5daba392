# Free-running synchronisers would have spent the sleep current

With the asleep flag gating every flop except the synchronisers, the flag and the wake count, ten flops and the clock buffer in front of them still toggled with clk left running in sleep. The kit's tt Liberty gives a dfrtp_1 about 0.041 pJ of internal energy a clock cycle on its clock pin (0.025 pJ falling and 0.016 pJ rising), which is 0.57 uA at 25 MHz and 1.8 V. Ten such flops come to about 5.7 uA before the buffer is counted, against the 1 uA budget at tt with clk running.

None of those flops needs a clock while the sleep pin is high, because the sleep synchroniser is held set and the flag is held asleep. A second kit clock gate, sky130_fd_sc_hd__dlclkp_1 with GATE tied to the inverted sleep pin, now feeds them, and the clock gate of the other flops sits behind it. The synthesis script takes the clock gate's CLK pin off the clock-buffer sinks, so clk reaches that one gate unbuffered and the gate cell alone toggles in sleep. Its Liberty clock energy with GATE low is about 0.027 pJ a cycle, or 0.37 uA.

The sleep pin is asynchronous to clk, so the gate's latch can be caught changing at a rising edge and pass a short pulse. That pulse comes with the release of sleep itself, which the first stage of the sleep synchroniser is there to absorb. The second stage then holds a steady 1 at its input, and the flag and the wake count are still held in reset, so the pulse can move the end of the wake by one clock at most. The logic testbench releases sleep at sixteen phases of the clock, including a picosecond either side of the edge.

The figures are read from sky130_fd_sc_hd__tt_025C_1v80.lib. The current in transistors comes from the sleep testbench.
