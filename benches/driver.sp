injection driver edges at in8, loaded by mux9 and the buffer
.include ../spice/core.spice

* SUPPLY AND BIAS
vsup sup 0 {vdd}
rsup sup vdd 0.5
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ib idrv vdd 0 vdd 0 bias

* LOAD: CHANNEL 8 CLOSED, PADS AT MID SPAN
vmid mid 0 0.4
ren8 vdd en8 50
xcore mid mid mid mid mid mid mid mid in8 0 0 0 0 0 0 0 0 en8 ib 0 out vdd 0 core
cload out 0 2p

* EDGE CODES THROUGH 50 OHM, 1 NS EDGES
* Code 0 (001) from the start, code 1 (011) from 2.3 us, code 2 (111) from 4.6 us, each while tp is low.
vdrive1 drive1_s 0 pwl(0 0 2300n 0 2301n {vdd})
vdrive2 drive2_s 0 pwl(0 0 4600n 0 4601n {vdd})
rdrive0 vdd drive0 50
rdrive1 drive1_s drive1 50
rdrive2 drive2_s drive2 50

* TEST PULSE AT 1.8 MHZ, 50% DUTY
* The bias lines carry the switching kicks of the previous edges, so the edges are read at the pulse rate.
vtp tp_s 0 pulse(0 {vdd} 300n 1n 1n 276.78n 555.56n)
rtp tp_s tp 50

xdut tp drive0 drive1 drive2 idrv 0 in8 vdd 0 inj_drv

.control
set num_threads=1
save v(in8)
tran 1n 5900n 0 2n

* LEVELS HELD BEFORE EACH PAIR OF EDGES
* The top level depends on the code, because the divider draws its current through the
* branches in triode, so each code is read against its own levels.
meas tran low100 find v(in8) at=1405n
meas tran high100 find v(in8) at=1683n
meas tran low50 find v(in8) at=3072n
meas tran high50 find v(in8) at=3350n
meas tran low25 find v(in8) at=5294n
meas tran high25 find v(in8) at=5572n

* EDGES, 10 TO 90 PERCENT, AS A FULL RAMP
let level10 = low100 + 0.1*(high100 - low100)
let level90 = low100 + 0.9*(high100 - low100)
meas tran rise100 trig v(in8) val=$&level10 rise=1 td=1400n targ v(in8) val=$&level90 rise=1 td=1400n
meas tran fall100 trig v(in8) val=$&level90 fall=1 td=1680n targ v(in8) val=$&level10 fall=1 td=1680n
let level10 = low50 + 0.1*(high50 - low50)
let level90 = low50 + 0.9*(high50 - low50)
meas tran rise50 trig v(in8) val=$&level10 rise=1 td=3070n targ v(in8) val=$&level90 rise=1 td=3070n
meas tran fall50 trig v(in8) val=$&level90 fall=1 td=3350n targ v(in8) val=$&level10 fall=1 td=3350n
let level10 = low25 + 0.1*(high25 - low25)
let level90 = low25 + 0.9*(high25 - low25)
meas tran rise25 trig v(in8) val=$&level10 rise=1 td=5290n targ v(in8) val=$&level90 rise=1 td=5290n
meas tran fall25 trig v(in8) val=$&level90 fall=1 td=5570n targ v(in8) val=$&level10 fall=1 td=5570n
let edge_ns_100 = 1e9*max(rise100, fall100)/0.8
let edge_ns_50 = 1e9*max(rise50, fall50)/0.8
let edge_ns_25 = 1e9*max(rise25, fall25)/0.8
let edge_min_ns_100 = 1e9*min(rise100, fall100)/0.8
let edge_min_ns_50 = 1e9*min(rise50, fall50)/0.8
let edge_min_ns_25 = 1e9*min(rise25, fall25)/0.8
print edge_ns_100 edge_ns_50 edge_ns_25 edge_min_ns_100 edge_min_ns_50 edge_min_ns_25
.endc
.end
