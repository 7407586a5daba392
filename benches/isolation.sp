off-channel isolation: pad 1 at 10 kHz while channel 0 is closed
.include ../spice/core.spice

* SUPPLY THROUGH ITS SOURCE IMPEDANCE
vsup sup 0 {vdd}
rsup sup vdd 0.5
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ib idrv vdd 0 vdd 0 bias
xdrv 0 vdd 0 0 idrv 0 in8 vdd 0 inj_drv
xclamp vdd 0 rail_clamp

* PADS THROUGH 1 KOHM
* Channel 0 sits at DC, pad 1 carries the 1 V test tone, the rest sit at mid span.
v0 s0 0 0.4
rs0 s0 pad0 1k
v1 s1 0 dc 0.4 ac 1
rs1 s1 pad1 1k
vmid smid 0 0.4
rs2 smid pad2 1k
rs3 smid pad3 1k
rs4 smid pad4 1k
rs5 smid pad5 1k
rs6 smid pad6 1k
rs7 smid pad7 1k
xesd0 pad0 in0 vdd 0 esd_in
xesd1 pad1 in1 vdd 0 esd_in
xesd2 pad2 in2 vdd 0 esd_in
xesd3 pad3 in3 vdd 0 esd_in
xesd4 pad4 in4 vdd 0 esd_in
xesd5 pad5 in5 vdd 0 esd_in
xesd6 pad6 in6 vdd 0 esd_in
xesd7 pad7 in7 vdd 0 esd_in

* ENABLES FROM KIT INVERTERS
* Channel 0 closed, the other eight held open.
xen0 0 0 0 vdd vdd en0 sky130_fd_sc_hd__inv_2
xen1 vdd 0 0 vdd vdd en1 sky130_fd_sc_hd__inv_2
xen2 vdd 0 0 vdd vdd en2 sky130_fd_sc_hd__inv_2
xen3 vdd 0 0 vdd vdd en3 sky130_fd_sc_hd__inv_2
xen4 vdd 0 0 vdd vdd en4 sky130_fd_sc_hd__inv_2
xen5 vdd 0 0 vdd vdd en5 sky130_fd_sc_hd__inv_2
xen6 vdd 0 0 vdd vdd en6 sky130_fd_sc_hd__inv_2
xen7 vdd 0 0 vdd vdd en7 sky130_fd_sc_hd__inv_2
xen8 vdd 0 0 vdd vdd en8 sky130_fd_sc_hd__inv_2

xcore in0 in1 in2 in3 in4 in5 in6 in7 in8 en0 en1 en2 en3 en4 en5 en6 en7 en8 ib 0 out vdd 0 core
cload out 0 2p

.control
set num_threads=1
ac lin 1 10k 10k
let isolation_db = db(v(out)/v(s1))
let supply_db = db(v(vdd)/v(s1))
print isolation_db supply_db
.endc
.end
