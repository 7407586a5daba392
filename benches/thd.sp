mazret THD: 0.4 Vpp at 10 kHz from pad 0 to out
.include ../spice/mazret.spice
.include ../spice/ctrl_cosim.spice

* SUPPLY AND BIAS
vsup sup 0 {vdd}
rsup sup vdd 0.5
ibias vdd ibias 10u
rbias vdd ibias 10meg

* PAD 0 SINE, OTHER PADS AT MID SPAN, ALL THROUGH 1 KOHM
vp0 s0 0 sin(0.4 0.2 10k 0 0 0)
vmid smid 0 0.4
rs0 s0 pad0 1k
rs1 smid pad1 1k
rs2 smid pad2 1k
rs3 smid pad3 1k
rs4 smid pad4 1k
rs5 smid pad5 1k
rs6 smid pad6 1k
rs7 smid pad7 1k

* CHANNEL 0 LOADED FROM RESET, THEN CLOCK HELD LOW
* The first burst covers the reset synchroniser, the wake count and the first close (1.65 us).
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 19n 40n 42)
vrst rst_s 0 pwl(0 0 100n 0 101n {vdd})
rclk clk_s clk 50
rrst rst_s rst_n 50
rsel0 0 sel0 50
rsel1 0 sel1 50
rsel2 0 sel2 50
rtest 0 test_en 50
rtp 0 tp 50
redge0 0 edge0 50
redge1 0 edge1 50

* AWAKE, LEAD-OFF OFF
rsleep 0 sleep 50
rleadoff 0 leadoff_en 50

* ADC SAMPLING LOAD
cload out 0 2p

xdut pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 tp sel0 sel1 sel2 test_en edge0 edge1 sleep leadoff_en clk rst_n ibias out vdd vss mazret
vss vss 0 0

* Tight truncation control: a pin reaches the Verilog when a time step finds it past vdd/2, so
* steps must stay short across every clock edge. With the default trtol a step spanned a whole
* clock edge, and the kit-gate controller closed no channel.
.option trtol=1

* KLU, as in the settle testbench: the same figures at tt.
.option klu

.control
set num_threads=1
save v(out) v(xdut.xctrl.unknown)
tran 10n 120u 0 100n

* UNKNOWN CONTROLLER OUTPUT
* The Verilog view raises unknown while any of its outputs is x or z. The deck then quits with
* status 1 before it prints a figure, so every row that it feeds fails.
let unknown_v = 1
meas tran unknown_v max v(xdut.xctrl.unknown) from=1n
if unknown_v > 0.5
  echo "controller output unknown: unknown_v = $&unknown_v"
  quit 1
end

* LAST WHOLE PERIOD, 20 TO 120 US ON A 10 NS GRID
linearize v(out)
wrdata thd_out.txt v(out)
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
