mazret pad leakage: pad 0 at 0.2 and 0.6 V, its channel on, then another channel on
.include ../spice/mazret.spice
.include ../spice/ctrl_cosim.spice

* SUPPLY AND BIAS
vsup sup 0 {vdd}
rsup sup vdd 0.5
ibias vdd ibias 10u
rbias vdd ibias 10meg

* PAD 0 STEPPED, OTHER PADS AT MID SPAN, ALL THROUGH 1 KOHM
vp0 s0 0 pwl(0 0.2 3u 0.2 3.01u 0.6 7u 0.6 7.01u 0.2)
vmid smid 0 0.4
rs0 s0 pad0 1k
rs1 smid pad1 1k
rs2 smid pad2 1k
rs3 smid pad3 1k
rs4 smid pad4 1k
rs5 smid pad5 1k
rs6 smid pad6 1k
rs7 smid pad7 1k

* CHANNEL 0 LOADED FROM RESET, CHANNEL 1 AT 5 US, CLOCK HELD BETWEEN LOADS
* The first burst covers the reset synchroniser, the wake count and the first close (1.65 us).
vclka clk_a 0 pulse(0 {vdd} 10n 1n 1n 19n 40n 42)
vclkb clk_b clk_a pulse(0 {vdd} 5010n 1n 1n 19n 40n 5)
vrst rst_s 0 pwl(0 0 100n 0 101n {vdd})
vsel0 sel0_s 0 pwl(0 0 5000n 0 5001n {vdd})
rclk clk_b clk 50
rrst rst_s rst_n 50
rsel0 sel0_s sel0 50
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

* KLU, as in the settle testbench: the same figures at fast.
.option klu

.control
set num_threads=1
save i(vp0) v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.en4) v(xdut.en5) v(xdut.en6) v(xdut.en7) v(xdut.en8) v(xdut.xctrl.unknown)
tran 2n 10u 0 10n

* UNKNOWN CONTROLLER OUTPUT
* The Verilog view raises unknown while any of its outputs is x or z. The deck then quits with
* status 1 before it prints a figure, so every row that it feeds fails.
let unknown_v = 1
meas tran unknown_v max v(xdut.xctrl.unknown) from=1n
if unknown_v > 0.5
  echo "controller output unknown: unknown_v = $&unknown_v"
  quit 1
end

* PAD CURRENT, AVERAGED ONCE THE BUS SETTLES
meas tran on_low avg i(vp0) from=2u to=3u
meas tran on_high avg i(vp0) from=4u to=5u
meas tran off_high avg i(vp0) from=6u to=7u
meas tran off_low avg i(vp0) from=9u to=10u
let pad_leak_na = 1e9*max(max(abs(on_low), abs(on_high)), max(abs(off_high), abs(off_low)))

* ENABLES AT THEIR RAILS: CHANNEL 0 CLOSED EARLY, CHANNEL 1 LATE, ALL OTHERS OPEN
meas tran supply find v(vdd) at=2.9u
let enable_v = 0
foreach k 0 1 2 3 4 5 6 7 8
  let early_want = 0
  let late_want = 0
  if $k = 0
    let early_want = supply
  end
  if $k = 1
    let late_want = supply
  end
  meas tran enable_early find v(xdut.en$k) at=2.9u
  meas tran enable_late find v(xdut.en$k) at=9.9u
  let enable_v = max(enable_v, max(abs(enable_early - early_want), abs(enable_late - late_want)))
end
print pad_leak_na enable_v
.endc
.end
