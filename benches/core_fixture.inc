* SUPPLY AND BIAS
vsup sup 0 {vdd}
rsup sup vdd 0.5
* The core's ib pin is the buffer's PMOS diode, and the bias block sinks 10 uA from it.
iib ib 0 10u
rib ib 0 10meg

* INPUTS
rs0 s0 in0 2k
rs1 smid in1 2k
rs2 smid in2 2k
rs3 smid in3 2k
rs4 smid in4 2k
rs5 smid in5 2k
rs6 smid in6 2k
rs7 smid in7 2k
rs8 smid in8 2k

* CHANNEL 0 CLOSED AT 100 NS, OTHERS HELD OPEN
ven0 en0_s 0 pwl(0 0 100n 0 101n {vdd})
ren0 en0_s en0 50
ren1 0 en1 50
ren2 0 en2 50
ren3 0 en3 50
ren4 0 en4 50
ren5 0 en5 50
ren6 0 en6 50
ren7 0 en7 50
ren8 0 en8 50

* ADC SAMPLING LOAD
cload out 0 2p

xdut in0 in1 in2 in3 in4 in5 in6 in7 in8 en0 en1 en2 en3 en4 en5 en6 en7 en8 ib 0 out vdd vss core
vss vss 0 0
