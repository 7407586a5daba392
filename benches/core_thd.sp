core THD: 0.4 Vpp at 10 kHz through channel 0 to out

.include core_fixture.inc

* CHANNEL 0 SINE, OTHER INPUTS AT MID SPAN
vin0 s0 0 sin(0.4 0.2 10k 0 0 0)
vmid smid 0 0.4

.control
set num_threads=1
save v(out)
tran 10n 120u 0 100n

* LAST WHOLE PERIOD, 20 TO 120 US ON A 10 NS GRID
linearize v(out)
let first = 2000
let last = 11999
let wave = v(out)[first, last]
let phase = 2*pi*10e3*time[first, last]
let fundamental = 2*sqrt(mean(wave*sin(phase))^2 + mean(wave*cos(phase))^2)
let harmonics = 0
let k = 2
while k <= 9
  let harmonics = harmonics + 4*(mean(wave*sin(k*phase))^2 + mean(wave*cos(k*phase))^2)
  let k = k + 1
end
let thd_dbc = 10*log10(harmonics/fundamental^2)
let out_vpp_mv = 1000*(maximum(wave) - minimum(wave))
print thd_dbc out_vpp_mv
.endc
.end
