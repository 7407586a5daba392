lead-off source current on every pad at both ends of the span

* SUPPLY AND BIAS
vsup sup 0 {vdd}
rsup sup vdd 0.5
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ib vdd ilo pd vdd vss bias
rpd 0 pd 50

* PADS THROUGH 1 KOHM, EVEN PADS LOW AND ODD PADS HIGH, SWAPPED AT 4 US AND 12 US
vlow_first low_first 0 pwl(0 0.2 4u 0.2 4.01u 0.6 12u 0.6 12.01u 0.2)
vhigh_first high_first 0 pwl(0 0.6 4u 0.6 4.01u 0.2 12u 0.2 12.01u 0.6)
vpad0 low_first s0 0
vpad1 high_first s1 0
vpad2 low_first s2 0
vpad3 high_first s3 0
vpad4 low_first s4 0
vpad5 high_first s5 0
vpad6 low_first s6 0
vpad7 high_first s7 0
rs0 s0 pad0 1k
rs1 s1 pad1 1k
rs2 s2 pad2 1k
rs3 s3 pad3 1k
rs4 s4 pad4 1k
rs5 s5 pad5 1k
rs6 s6 pad6 1k
rs7 s7 pad7 1k

xesd0 pad0 in0 vdd vss esd_in
xesd1 pad1 in1 vdd vss esd_in
xesd2 pad2 in2 vdd vss esd_in
xesd3 pad3 in3 vdd vss esd_in
xesd4 pad4 in4 vdd vss esd_in
xesd5 pad5 in5 vdd vss esd_in
xesd6 pad6 in6 vdd vss esd_in
xesd7 pad7 in7 vdd vss esd_in

* LEAD-OFF SOURCES, ON FROM 8 US
vlo lo_s 0 pwl(0 0 8u 0 8.001u {vdd})
rlo lo_s lo_en 50
xlo0 in0 lo_en ilo vdd vss leadoff
xlo1 in1 lo_en ilo vdd vss leadoff
xlo2 in2 lo_en ilo vdd vss leadoff
xlo3 in3 lo_en ilo vdd vss leadoff
xlo4 in4 lo_en ilo vdd vss leadoff
xlo5 in5 lo_en ilo vdd vss leadoff
xlo6 in6 lo_en ilo vdd vss leadoff
xlo7 in7 lo_en ilo vdd vss leadoff

* The core is left out. Its inputs draw the same leakage in the windows with the sources off and
* on, which cancels in the source current (0.007 nA of 10.6 at tt), and its 188 kit devices took
* two thirds of each run's time in the expansion of their subcircuits.
vss vss 0 0

* Gear integration, because the trapezoidal rule rings on the pad currents after lo_en rises.
.option method=gear

.control
set num_threads=1
save i(vpad0) i(vpad1) i(vpad2) i(vpad3) i(vpad4) i(vpad5) i(vpad6) i(vpad7)
tran 100n 16u

* PAD CURRENTS, SOURCES OFF THEN ON, EACH PAD AT 0.2 AND 0.6 V
let leadoff_low = 1e9
let leadoff_high = -1e9
foreach k 0 1 2 3 4 5 6 7
  let off_first = 1
  let off_second = 1
  let on_second = 1
  let on_first = 1
  meas tran off_first avg i(vpad$k) from=3u to=4u
  meas tran off_second avg i(vpad$k) from=7u to=8u
  meas tran on_second avg i(vpad$k) from=11u to=12u
  meas tran on_first avg i(vpad$k) from=15u to=16u
  if abs(off_first) + abs(off_second) + abs(on_second) + abs(on_first) > 1
    echo "ERROR: pad $k has a window without its average"
    quit 1
  end
  let source_first = 1e9*(off_first - on_first)
  let source_second = 1e9*(off_second - on_second)
  let leadoff_low = min(leadoff_low, min(source_first, source_second))
  let leadoff_high = max(leadoff_high, max(source_first, source_second))
end

* Both ends of the spread print under one name, so the row holds each of them.
let leadoff_na = leadoff_low
print leadoff_na
let leadoff_na = leadoff_high
print leadoff_na
.endc
.end
