lead-off detection on an open pad, then recovery on a pad behind 10 kOhm
.include ../spice/core.spice

.param t_on=20u t_break=3m sink=0

* SUPPLY AND BIAS
vsup sup 0 {vdd}
rsup sup vdd 0.5
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ib vdd ilo pd vdd vss bias
rpd 0 pd 50

* OPEN ELECTRODE ON PAD 0, BOARD CAPACITANCE ONLY
* The pad starts at the bottom of the span. The sink stands for the low-current sample: it takes
* away whatever the source gives above the 7 nA floor of the current row (see the control section).
cboard0 pad0 0 10p
isample pad0 0 pwl(0 0 {t_on} 0 {t_on+1n} {sink})
.ic v(pad0)=0.2

* ELECTRODE ON PAD 1, 10 KOHM AT 0.2 V
velectrode electrode 0 0.2
relectrode electrode pad1 10k
cboard1 pad1 0 10p

* PAD 2 MEASURES THE SOURCE AT 0.2 V, THE OTHERS SIT MID SPAN
vpad2 low s2 0
vlow low 0 0.2
vmid mid 0 0.4
rs2 s2 pad2 1k
rs3 mid pad3 1k
rs4 mid pad4 1k
rs5 mid pad5 1k
rs6 mid pad6 1k
rs7 mid pad7 1k

xesd0 pad0 in0 vdd vss esd_in
xesd1 pad1 in1 vdd vss esd_in
xesd2 pad2 in2 vdd vss esd_in
xesd3 pad3 in3 vdd vss esd_in
xesd4 pad4 in4 vdd vss esd_in
xesd5 pad5 in5 vdd vss esd_in
xesd6 pad6 in6 vdd vss esd_in
xesd7 pad7 in7 vdd vss esd_in

* LEAD-OFF SOURCES ON AT T_ON
vlo lo_s 0 pwl(0 0 {t_on} 0 {t_on+1n} {vdd})
rlo lo_s lo_en 50
xlo0 in0 lo_en ilo vdd vss leadoff
xlo1 in1 lo_en ilo vdd vss leadoff
xlo2 in2 lo_en ilo vdd vss leadoff
xlo3 in3 lo_en ilo vdd vss leadoff
xlo4 in4 lo_en ilo vdd vss leadoff
xlo5 in5 lo_en ilo vdd vss leadoff
xlo6 in6 lo_en ilo vdd vss leadoff
xlo7 in7 lo_en ilo vdd vss leadoff

* CHANNEL 0 CLOSED, ONE 40 NS CLOCK ALL OPEN AT T_BREAK, THEN CHANNEL 1
ven0 en0_s 0 pwl(0 {vdd} {t_break} {vdd} {t_break+1n} 0)
ven1 en1_s 0 pwl(0 0 {t_break+40n} 0 {t_break+41n} {vdd})
ren0 en0_s en0 50
ren1 en1_s en1 50
ren2 0 en2 50
ren3 0 en3 50
ren4 0 en4 50
ren5 0 en5 50
ren6 0 en6 50
ren7 0 en7 50
ren8 0 en8 50
rs8 mid in8 1k

cload out 0 2p
xcore in0 in1 in2 in3 in4 in5 in6 in7 in8 en0 en1 en2 en3 en4 en5 en6 en7 en8 ib 0 out vdd vss core
vss vss 0 0

* Gear integration, because after the switch the trapezoidal rule rings at out by millivolts from
* one time point to the next, and the recovery is judged to 1 mV.
.option method=gear

.control
set num_threads=1
save v(out) i(vpad2)

* SOURCE CURRENT AT 0.2 V, FROM PAD 2 WITH THE SOURCES OFF AND ON
tran 100n 40u
let source_off = 1
let source_on = 1
meas tran source_off avg i(vpad2) from=15u to=20u
meas tran source_on avg i(vpad2) from=35u to=40u
if abs(source_off) + abs(source_on) > 1
  echo "ERROR: no source current"
  quit 1
end
let source_na = 1e9*(source_off - source_on)
let sink_value = max(0, 1e-9*(source_na - 7))
alterparam sink = $&sink_value
reset

* DETECTION AND RECOVERY AT THE LOW-CURRENT SAMPLE
tran 100n 3.006m 0 1u
wrdata leadoff_out.txt v(out)
* times of the .param line
let t_on = 20u
let t_close = 3m + 40n
let detect_at = -1
let held = -1
meas tran detect_at when v(out)=0.65 rise=1
meas tran held avg v(out) from=3.004m to=3.006m
if detect_at < 0 or held < 0
  echo "ERROR: no detection or no held level"
  quit 1
end
let detect_us = 1e6*(detect_at - t_on)
let error = abs(v(out) - held)
let settled_at = -1
meas tran settled_at when error=1m cross=last
if settled_at < t_close
  echo "ERROR: out did not leave its 1 mV band after the switch"
  quit 1
end
let recover_us = 1e6*(settled_at - t_close)
let source_na = tran1.source_na
let sink_na = 1e9*tran1.sink_value
print source_na sink_na detect_us recover_us
.endc
.end
