model parameters: injection driver into its real load at each edge code

* SUPPLY AND BIAS
vsup sup 0 {vdd}
rsup sup vdd 0.5
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ib idrv vdd 0 vdd 0 bias

* LOAD: CHANNEL 8 CLOSED, PADS AT MID SPAN
vmid smid 0 0.4
rmid smid mid 1k
ren8 vdd en8 50
xcore mid mid mid mid mid mid mid mid in8 0 0 0 0 0 0 0 0 en8 ib 0 out vdd 0 core
cload out 0 2p

* EDGE CODES THROUGH 50 OHM, 1 NS EDGES
* Code 0 (001) from the start, code 1 (011) from 5.1 us, code 2 (111) from 10.1 us, each while tp is low.
vdrive1 drive1_s 0 pwl(0 0 5100n 0 5101n {vdd})
vdrive2 drive2_s 0 pwl(0 0 10100n 0 10101n {vdd})
rdrive0 vdd drive0 50
rdrive1 drive1_s drive1 50
rdrive2 drive2_s drive2 50

* TEST PULSE
* Each code gets four 1.8 MHz periods from 0.3, 5.3 and 10.3 us, then tp held high for 1.2 us and low.
vtp tp_s 0 pwl(0.00n 0 300.00n 0 301.00n {vdd} 577.78n {vdd} 578.78n 0 855.56n 0 856.56n {vdd} 1133.33n
+ {vdd} 1134.33n 0 1411.11n 0 1412.11n {vdd} 1688.89n {vdd} 1689.89n 0 1966.67n 0 1967.67n
+ {vdd} 2244.44n {vdd} 2245.44n 0 2522.22n 0 2523.22n {vdd} 3722.22n {vdd} 3723.22n 0
+ 5300.00n 0 5301.00n {vdd} 5577.78n {vdd} 5578.78n 0 5855.56n 0 5856.56n {vdd} 6133.33n
+ {vdd} 6134.33n 0 6411.11n 0 6412.11n {vdd} 6688.89n {vdd} 6689.89n 0 6966.67n 0 6967.67n
+ {vdd} 7244.44n {vdd} 7245.44n 0 7522.22n 0 7523.22n {vdd} 8722.22n {vdd} 8723.22n 0
+ 10300.00n 0 10301.00n {vdd} 10577.78n {vdd} 10578.78n 0 10855.56n 0 10856.56n {vdd}
+ 11133.33n {vdd} 11134.33n 0 11411.11n 0 11412.11n {vdd} 11688.89n {vdd} 11689.89n 0
+ 11966.67n 0 11967.67n {vdd} 12244.44n {vdd} 12245.44n 0 12522.22n 0 12523.22n {vdd}
+ 13722.22n {vdd} 13723.22n 0)
rtp tp_s tp 50

xdut tp drive0 drive1 drive2 idrv 0 in8 vdd 0 inj_drv

.control
set num_threads=1
save v(in8) v(out)
tran 1n 15000n 0 2n
wrdata model_driver.txt v(in8) v(out)
.endc
.end
