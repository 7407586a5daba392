model record: 1.8 MHz test pulse through the driver, channel 8 and the core at each edge code

* SUPPLY AND BIAS
vsup sup 0 {vdd}
rsup sup vdd 0.5
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ib idrv vdd 0 vdd 0 bias
xclamp vdd 0 rail_clamp

* PADS AT MID SPAN THROUGH 1 KOHM
vmid smid 0 0.4
rs0 smid pad0 1k
rs1 smid pad1 1k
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

* CONTROLLER OUTPUTS IN TEST MODE THROUGH 50 OHM, 1 NS EDGES
* Code 2 (111) from the start, code 1 (011) from 3.3 us, code 0 (001) from 6.3 us, each while tp is low.
ren0 0 en0 50
ren1 0 en1 50
ren2 0 en2 50
ren3 0 en3 50
ren4 0 en4 50
ren5 0 en5 50
ren6 0 en6 50
ren7 0 en7 50
ren8 vdd en8 50
vdrive1 drive1_s 0 pwl(0 {vdd} 6300n {vdd} 6301n 0)
vdrive2 drive2_s 0 pwl(0 {vdd} 3300n {vdd} 3301n 0)
rdrive0 vdd drive0 50
rdrive1 drive1_s drive1 50
rdrive2 drive2_s drive2 50

* TP_GATED: FIVE 1.8 MHZ PERIODS OF EACH CODE FROM 0.4, 3.4 AND 6.4 US
vtp tp_s 0 pwl(0.00n 0 400.00n 0 401.00n {vdd} 677.78n {vdd} 678.78n 0 955.56n 0 956.56n {vdd} 1233.33n
+ {vdd} 1234.33n 0 1511.11n 0 1512.11n {vdd} 1788.89n {vdd} 1789.89n 0 2066.67n 0 2067.67n
+ {vdd} 2344.44n {vdd} 2345.44n 0 2622.22n 0 2623.22n {vdd} 2900.00n {vdd} 2901.00n 0
+ 3400.00n 0 3401.00n {vdd} 3677.78n {vdd} 3678.78n 0 3955.56n 0 3956.56n {vdd} 4233.33n
+ {vdd} 4234.33n 0 4511.11n 0 4512.11n {vdd} 4788.89n {vdd} 4789.89n 0 5066.67n 0 5067.67n
+ {vdd} 5344.44n {vdd} 5345.44n 0 5622.22n 0 5623.22n {vdd} 5900.00n {vdd} 5901.00n 0
+ 6400.00n 0 6401.00n {vdd} 6677.78n {vdd} 6678.78n 0 6955.56n 0 6956.56n {vdd} 7233.33n
+ {vdd} 7234.33n 0 7511.11n 0 7512.11n {vdd} 7788.89n {vdd} 7789.89n 0 8066.67n 0 8067.67n
+ {vdd} 8344.44n {vdd} 8345.44n 0 8622.22n 0 8623.22n {vdd} 8900.00n {vdd} 8901.00n 0)
rtp tp_s tp_gated 50

* PATH
xcore in0 in1 in2 in3 in4 in5 in6 in7 in8 en0 en1 en2 en3 en4 en5 en6 en7 en8 ib 0 out vdd 0 core
xdrv tp_gated drive0 drive1 drive2 idrv 0 in8 vdd 0 inj_drv
cload out 0 2p

.control
set num_threads=1
save v(out)
tran 1n 9400n 0 2n
wrdata model_record.txt v(out)
.endc
.end
