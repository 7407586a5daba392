injection driver alone: 25 ns edges into a stand-in for channel 8 and the buffer

* SUPPLY AND BIAS
* The bias cell sinks 5 uA from the driver's PMOS diode.
vsup sup 0 {vdd}
rsup sup vdd 0.5
isink ib 0 5u

* LOAD
* in8 with channel 8 closed reads 0.35 pF at 1 MHz and 0.42 pF at 25 MHz (extracted core, tt),
* so 0.4 pF stands for it at the 25 ns edges.
cload out 0 0.4p

* EDGE CODE 2 (111) AND THE TEST PULSE AT 1.8 MHZ
rdrive0 vdd drive0 50
rdrive1 vdd drive1 50
rdrive2 vdd drive2 50
vtp tp_s 0 pulse(0 {vdd} 300n 1n 1n 276.78n 555.56n)
rtp tp_s tp 50

xdut tp drive0 drive1 drive2 ib 0 out vdd 0 inj_drv

.control
set num_threads=1
save v(out)
tran 1n 1900n 0 1n

* LEVELS BEFORE THE THIRD PAIR OF EDGES
let low25 = -1
let high25 = -1
meas tran low25 find v(out) at=1405n
meas tran high25 find v(out) at=1683n
if low25 < 0 or high25 < 0
  echo "ERROR: a level measurement failed"
  quit 1
end

* EDGES, 10 TO 90 PERCENT, AS A FULL RAMP
let level10 = low25 + 0.1*(high25 - low25)
let level90 = low25 + 0.9*(high25 - low25)
let rise25 = -1
let fall25 = -1
meas tran rise25 trig v(out) val=$&level10 rise=1 td=1400n targ v(out) val=$&level90 rise=1 td=1400n
meas tran fall25 trig v(out) val=$&level90 fall=1 td=1680n targ v(out) val=$&level10 fall=1 td=1680n
if rise25 < 0 or fall25 < 0
  echo "ERROR: an edge measurement failed"
  quit 1
end
let edge_ns_25 = 1e9*max(rise25, fall25)/0.8
print low25 high25 edge_ns_25
.endc
.end
