input-referred noise, pad 0 to out, 0.5 Hz to 10 kHz
.include ../spice/core.spice
.param vcm=0.4

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ib idrv vdd 0 vdd 0 bias
xdrv 0 vdd 0 0 idrv 0 in8 vdd 0 inj_drv

* NOISELESS 1 KOHM SOURCE
vin src 0 dc {vcm} ac 1
rsrc src pad0 1k noisy=0
xesd pad0 in0 vdd 0 esd_in

* CHANNEL 0 CLOSED FROM THE BENCH, OTHER PADS AT MID SPAN, DRIVER IDLE
ven0 en0 0 {vdd}
vmid vmid_s 0 0.4
rmid vmid_s vmid 1k
xcore in0 vmid vmid vmid vmid vmid vmid vmid in8 en0 0 0 0 0 0 0 0 0 ib 0 out vdd 0 core
cload out 0 2p

.control
set num_threads=1
noise v(out) vin dec 20 0.5 10k 1
setplot noise1
wrdata noise_density.txt inoise_spectrum
setplot noise2
let in_uvrms = 1e6*inoise_total
let out_uvrms = 1e6*onoise_total
print in_uvrms out_uvrms
.endc
.end
