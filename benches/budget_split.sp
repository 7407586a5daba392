mazret error budget: distortion and offset added by the pad, the mux and the buffer
.include ../spice/core.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ib idrv vdd 0 vdd 0 bias
xdrv 0 vdd 0 0 idrv 0 in8 vdd 0 inj_drv

* PAD 0 SINE THROUGH 1 KOHM
vp0 s0 0 dc 0.4 sin(0.4 0.2 10k 0 0 0)
rs0 s0 pad0 1k
xesd pad0 in0 vdd 0 esd_in

* CHANNEL 0 CLOSED FROM THE BENCH, OTHER PADS AT MID SPAN, DRIVER IDLE
ven0 en0 0 {vdd}
vmid vmid_s 0 0.4
rmid vmid_s vmid 1k
xcore in0 vmid vmid vmid vmid vmid vmid vmid in8 en0 0 0 0 0 0 0 0 0 ib 0 out vdd 0 core
cload out 0 2p

.control
set num_threads=1

* STATIC ERROR AT MID SPAN
op
let offset_pad_mv = 1000*(v(in0) - v(s0))
let offset_mux_mv = 1000*(v(xcore.bus) - v(in0))
let offset_buf_mv = 1000*(v(out) - v(xcore.bus))
print offset_pad_mv offset_mux_mv offset_buf_mv

* HARMONICS AT EACH NODE, TEN PERIODS FROM 20 US
tran 10n 120u 0 100n
linearize v(in0) v(xcore.bus) v(out)
let first = 2000
let last = 11999
let wave_in = v(in0)[first, last]
let wave_bus = v(xcore.bus)[first, last]
let wave_out = v(out)[first, last]
let phase = 2*pi*10e3*time[first, last]
let fundamental = 2*sqrt(mean(wave_out*sin(phase))^2 + mean(wave_out*cos(phase))^2)

* The source is an ideal sine, so in0 carries the pad's harmonics alone. Each later
* stage adds the difference of its harmonic vectors (unity gain, flat to 90 kHz).
let pad_power = 0
let mux_power = 0
let buf_power = 0
let path_power = 0
let k = 2
while k <= 9
  let c_in = mean(wave_in*cos(k*phase))
  let s_in = mean(wave_in*sin(k*phase))
  let c_bus = mean(wave_bus*cos(k*phase))
  let s_bus = mean(wave_bus*sin(k*phase))
  let c_out = mean(wave_out*cos(k*phase))
  let s_out = mean(wave_out*sin(k*phase))
  let pad_power = pad_power + 4*(c_in^2 + s_in^2)
  let mux_power = mux_power + 4*((c_bus - c_in)^2 + (s_bus - s_in)^2)
  let buf_power = buf_power + 4*((c_out - c_bus)^2 + (s_out - s_bus)^2)
  let path_power = path_power + 4*(c_out^2 + s_out^2)
  let k = k + 1
end
let thd_pad_dbc = 10*log10(pad_power/fundamental^2)
let thd_mux_dbc = 10*log10(mux_power/fundamental^2)
let thd_buf_dbc = 10*log10(buf_power/fundamental^2)
let thd_path_dbc = 10*log10(path_power/fundamental^2)
print thd_pad_dbc thd_mux_dbc thd_buf_dbc thd_path_dbc
.endc
.end
