mazret error budget: input noise of the whole path, of the mux and buffer, and of the buffer alone
.include ../spice/core.spice
.param vcm=0.4

* SUPPLY, ONE BIAS CELL A PATH
vdd vdd 0 {vdd}
ibias_a vdd ibias_a 10u
rbias_a vdd ibias_a 10meg
xbias_a ibias_a ib_a idrv_a vdd 0 vdd 0 bias
ibias_b vdd ibias_b 10u
rbias_b vdd ibias_b 10meg
xbias_b ibias_b ib_b idrv_b vdd 0 vdd 0 bias
ibias_c vdd ibias_c 10u
rbias_c vdd ibias_c 10meg
xbias_c ibias_c ib_c idrv_c vdd 0 vdd 0 bias
xdrv_a 0 vdd 0 0 idrv_a 0 in8_a vdd 0 inj_drv
xdrv_b 0 vdd 0 0 idrv_b 0 in8_b vdd 0 inj_drv

* ONE NOISELESS 1 KOHM SOURCE A PATH
vin src 0 dc {vcm} ac 1
rsrc_a src pad0 1k noisy=0
rsrc_b src in0_b 1k noisy=0
rsrc_c src inp_c 1k noisy=0
ven0 en0 0 {vdd}
vmid vmid_s 0 0.4
rmid vmid_s vmid 1k

* PATH A: PAD, MUX AND BUFFER
xesd pad0 in0_a vdd 0 esd_in
xcore_a in0_a vmid vmid vmid vmid vmid vmid vmid in8_a en0 0 0 0 0 0 0 0 0 ib_a 0 out_a vdd 0 core
cload_a out_a 0 2p

* PATH B: MUX AND BUFFER
xcore_b in0_b vmid vmid vmid vmid vmid vmid vmid in8_b en0 0 0 0 0 0 0 0 0 ib_b 0 out_b vdd 0 core
cload_b out_b 0 2p

* PATH C: BUFFER WITH THE BUS LOAD
cbus_c inp_c 0 0.5p
xbuf_c inp_c out_c out_c ib_c 0 vdd 0 buf
cload_c out_c 0 2p

.control
set num_threads=1
noise v(out_a) vin dec 20 0.5 10k 1
setplot noise2
let path_uvrms = 1e6*inoise_total
noise v(out_b) vin dec 20 0.5 10k 1
setplot noise4
let mux_buf_uvrms = 1e6*inoise_total
noise v(out_c) vin dec 20 0.5 10k 1
setplot noise6
let buf_uvrms = 1e6*inoise_total

* Shares add in power.
let noise_pad_uvrms = sqrt(max(noise2.path_uvrms^2 - noise4.mux_buf_uvrms^2, 0))
let noise_mux_uvrms = sqrt(max(noise4.mux_buf_uvrms^2 - buf_uvrms^2, 0))
let noise_buf_uvrms = buf_uvrms
let noise_path_uvrms = noise2.path_uvrms
print noise_pad_uvrms noise_mux_uvrms noise_buf_uvrms noise_path_uvrms
.endc
.end
