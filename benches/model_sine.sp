model record: 0.4 Vpp, 10 kHz sine from pad 0 through channel 0 and the core

* SUPPLY AND BIAS
vsup sup 0 {vdd}
rsup sup vdd 0.5
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ib idrv vdd 0 vdd 0 bias
xclamp vdd 0 rail_clamp

* PAD 0 SINE, OTHER PADS AND IN8 AT MID SPAN, ALL THROUGH 1 KOHM
vp0 s0 0 sin(0.4 0.2 10k 0 0 0)
vmid smid 0 0.4
rs0 s0 pad0 1k
rs1 smid pad1 1k
rs2 smid pad2 1k
rs3 smid pad3 1k
rs4 smid pad4 1k
rs5 smid pad5 1k
rs6 smid pad6 1k
rs7 smid pad7 1k
rs8 smid in8 1k
xesd0 pad0 in0 vdd 0 esd_in
xesd1 pad1 in1 vdd 0 esd_in
xesd2 pad2 in2 vdd 0 esd_in
xesd3 pad3 in3 vdd 0 esd_in
xesd4 pad4 in4 vdd 0 esd_in
xesd5 pad5 in5 vdd 0 esd_in
xesd6 pad6 in6 vdd 0 esd_in
xesd7 pad7 in7 vdd 0 esd_in

* CHANNEL 0 CLOSED THROUGH 50 OHM
ren0 vdd en0 50
ren1 0 en1 50
ren2 0 en2 50
ren3 0 en3 50
ren4 0 en4 50
ren5 0 en5 50
ren6 0 en6 50
ren7 0 en7 50
ren8 0 en8 50

* PATH
xcore in0 in1 in2 in3 in4 in5 in6 in7 in8 en0 en1 en2 en3 en4 en5 en6 en7 en8 ib 0 out vdd 0 core
cload out 0 2p

* The operating point already holds the sine's start, so 5 us settles the follower, and one
* period from 5 to 105 us is kept.
.control
set num_threads=1
save v(out)
tran 10n 105u 0 100n
wrdata model_sine.txt v(out)
.endc
.end
