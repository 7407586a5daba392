bias block alone: mirror currents into the buffer's and the driver's diode loads

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
vpd pd 0 0
xbias ibias ibuf idrv vdd pd vdd 0 bias

* LOADS
* Diodes of the sizes that take each line in the whole circuit: MPR of the buffer and MPD of
* the driver. Each meter sits between vdd and its diode's source.
vbuf vdd buf_source 0
xbuf_diode ibuf ibuf buf_source buf_source sky130_fd_pr__pfet_01v8_lvt L=2 W=50 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1
vdrv vdd drv_source 0
xdrv_diode idrv idrv drv_source drv_source sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
op
let ibuf_ua = 1e6*i(vbuf)
let idrv_ua = 1e6*i(vdrv)
let buf_err = 100*abs(ibuf_ua/10 - 1)
let drv_err = 100*abs(idrv_ua/5 - 1)
let bias_err_pct = 0.5*(buf_err + drv_err + abs(buf_err - drv_err))
print ibuf_ua idrv_ua bias_err_pct
.endc
.end
