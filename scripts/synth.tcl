yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [lindex $::argv 0]

# The kit's cells are read first, because the RTL instantiates the clock gate
read_liberty -lib $liberty
read_slang rtl/ctrl.sv
synth -top ctrl -flatten
dfflibmap -liberty $liberty
opt_merge
abc -liberty $liberty -dont_use *probe* -dont_use *lpflow*

# One clock buffer in front of the flops, until the flow builds its own tree
setattr -set clkbuf_sink 1 =*/w:CLK
# The pin's gate cell is the clock pin's only load, so it takes the clock unbuffered and
# nothing in front of it toggles in sleep.
setattr -unset clkbuf_sink =sky130_fd_sc_hd__dlclkp_1/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_8 X:A

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge

# pd follows sleep through one buffer, because an output may not be a bare wire to an input
insbuf -buf sky130_fd_sc_hd__buf_2 A X
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out
