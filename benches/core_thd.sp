core THD: 0.4 Vpp at 10 kHz through channel 0 to out

* SUPPLY AND BIAS
vsup sup 0 {vdd}
rsup sup vdd 0.5
* The core's ib pin is the buffer's PMOS diode, and the bias block sinks 10 uA from it.
iib ib 0 10u
rib ib 0 10meg

* CHANNEL 0 SINE, OTHER INPUTS AT MID SPAN, ALL THROUGH 2 KOHM
vin0 s0 0 sin(0.4 0.2 10k 0 0 0)
vmid smid 0 0.4
rs0 s0 in0 2k
rs1 smid in1 2k
rs2 smid in2 2k
rs3 smid in3 2k
rs4 smid in4 2k
rs5 smid in5 2k
rs6 smid in6 2k
rs7 smid in7 2k
rs8 smid in8 2k

* CHANNEL 0 CLOSED AT 100 NS, OTHERS HELD OPEN
ven0 en0_s 0 pwl(0 0 100n 0 101n {vdd})
ren0 en0_s en0 50
ren1 0 en1 50
ren2 0 en2 50
ren3 0 en3 50
ren4 0 en4 50
ren5 0 en5 50
ren6 0 en6 50
ren7 0 en7 50
ren8 0 en8 50

* ADC SAMPLING LOAD
cload out 0 2p

xdut in0 in1 in2 in3 in4 in5 in6 in7 in8 en0 en1 en2 en3 en4 en5 en6 en7 en8 ib out vdd vss core
vss vss 0 0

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
