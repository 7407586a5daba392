* mazret: the protected analog input path

.include core.spice

.subckt mazret pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 tp sel0 sel1 sel2 test_en edge0 edge1 sleep leadoff_en clk rst_n ibias out vdd vss

* PADS
xesd0 pad0 in0 vdd vss esd_in
xesd1 pad1 in1 vdd vss esd_in
xesd2 pad2 in2 vdd vss esd_in
xesd3 pad3 in3 vdd vss esd_in
xesd4 pad4 in4 vdd vss esd_in
xesd5 pad5 in5 vdd vss esd_in
xesd6 pad6 in6 vdd vss esd_in
xesd7 pad7 in7 vdd vss esd_in
xclamp vdd vss rail_clamp

* LEAD-OFF SOURCES
xlo0 in0 lo_en ilo vdd vss leadoff
xlo1 in1 lo_en ilo vdd vss leadoff
xlo2 in2 lo_en ilo vdd vss leadoff
xlo3 in3 lo_en ilo vdd vss leadoff
xlo4 in4 lo_en ilo vdd vss leadoff
xlo5 in5 lo_en ilo vdd vss leadoff
xlo6 in6 lo_en ilo vdd vss leadoff
xlo7 in7 lo_en ilo vdd vss leadoff

* PATH
xcore in0 in1 in2 in3 in4 in5 in6 in7 in8 en0 en1 en2 en3 en4 en5 en6 en7 en8 ib park out vdd vss core
xbias ibias ib idrv ilo pd vdd vss bias
xdrv tp_gated drive0 drive1 drive2 idrv pd in8 vdd vss inj_drv

* CONTROL
xctrl clk rst_n sel0 sel1 sel2 test_en edge0 edge1 tp sleep leadoff_en en0 en1 en2 en3 en4 en5 en6 en7 en8 drive0 drive1 drive2 tp_gated pd park lo_en vdd vss ctrl
.ends mazret
