model parameters: pad to out transfer of each channel, and switch resistance

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ib idrv vdd 0 vdd 0 bias

* PADS AND IN8 THROUGH 1 KOHM FROM ONE SLOW RAMP
* The DC operating point of the extracted core takes hundreds of iterations a point, so the
* transfer is read on a 10 us ramp up and back down. The follower lags a ramp by its slope
* over its unity-gain frequency (about 0.6 mV here), which the mean of the two branches removes.
vsweep sweep 0 pwl(0 0.4 1u 0.15 11u 0.65 21u 0.15)
voff8 sweep s8 0
rs0 sweep pad0 1k
rs1 sweep pad1 1k
rs2 sweep pad2 1k
rs3 sweep pad3 1k
rs4 sweep pad4 1k
rs5 sweep pad5 1k
rs6 sweep pad6 1k
rs7 sweep pad7 1k
rs8 s8 pad8 1k
xesd0 pad0 in0 vdd 0 esd_in
xesd1 pad1 in1 vdd 0 esd_in
xesd2 pad2 in2 vdd 0 esd_in
xesd3 pad3 in3 vdd 0 esd_in
xesd4 pad4 in4 vdd 0 esd_in
xesd5 pad5 in5 vdd 0 esd_in
xesd6 pad6 in6 vdd 0 esd_in
xesd7 pad7 in7 vdd 0 esd_in

* ENABLES
* A closed channel has its control source at 1, so no supply figure is needed in the control loop.
vc0 c0 0 0
ben0 en0 0 v = v(vdd)*v(c0)
vc1 c1 0 0
ben1 en1 0 v = v(vdd)*v(c1)
vc2 c2 0 0
ben2 en2 0 v = v(vdd)*v(c2)
vc3 c3 0 0
ben3 en3 0 v = v(vdd)*v(c3)
vc4 c4 0 0
ben4 en4 0 v = v(vdd)*v(c4)
vc5 c5 0 0
ben5 en5 0 v = v(vdd)*v(c5)
vc6 c6 0 0
ben6 en6 0 v = v(vdd)*v(c6)
vc7 c7 0 0
ben7 en7 0 v = v(vdd)*v(c7)
vc8 c8 0 0
ben8 en8 0 v = v(vdd)*v(c8)

xcore in0 in1 in2 in3 in4 in5 in6 in7 pad8 en0 en1 en2 en3 en4 en5 en6 en7 en8 ib 0 out vdd 0 core
cload out 0 2p

* The cubic's second and third terms are a few microvolts over the span. At the default reltol
* the ramp's own truncation error was of that size and set the model's THD 2.5 dB off the
* transistors' at tt and fast.
.option reltol=1e-5

.control
set num_threads=1
op

* RESISTANCE: CHANNEL K AND CHANNEL 8 CLOSED, IN8 PULLED 0.1 V BELOW THE PADS
* Each line gives the pad to bus resistance of channel K and the bus to in8 resistance of channel 8.
alter voff8 dc = 0.1
alter vc8 dc = 1
foreach k 0 1 2 3 4 5 6 7
  alter vc$k dc = 1
  op
  let current = (v(pad8) - v(s8))/1k
  let ron = (v(pad$k) - v(xcore.bus))/current
  let ron8 = (v(xcore.bus) - v(pad8))/current
  echo ron $k $&ron $&ron8
  alter vc$k dc = 0
end
alter voff8 dc = 0
alter vc8 dc = 0

* TRANSFER: CHANNEL K CLOSED ON THE RAMP
foreach k 0 1 2 3 4 5 6 7 8
  alter vc$k dc = 1
  tran 20n 21u 0 100n
  wrdata model_dc_{$k}.txt v(pad$k) v(out)
  alter vc$k dc = 0
end
.endc
.end
