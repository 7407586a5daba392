mazret human-body strike into each pad, unpowered
.include ../spice/mazret.spice
.include ../build/ctrl/ctrl.spice

.param strike=0 vstrike=1650

* DEVICE UNDER TEST
Xdut pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 tp sel0 sel1 sel2 test_en edge0 edge1 sleep leadoff_en clk rst_n ibias out vdd vss mazret
Vss vss 0 0

* vdd carries only the IP's own capacitance. The 1 GOhm gives the operating point a DC path and nothing else.
Rvdd vdd 0 1g

* LOGIC AND BIAS HELD LOW
Rtp tp 0 50
Rsel0 sel0 0 50
Rsel1 sel1 0 50
Rsel2 sel2 0 50
Rtest test_en 0 50
Redge0 edge0 0 50
Redge1 edge1 0 50
Rsleep sleep 0 50
Rleadoff leadoff_en 0 50
Rclk clk 0 50
Rrst rst_n 0 50
Ribias ibias 0 10meg
Cout out 0 2p

* HUMAN-BODY NETWORK
* 1.65 kV gives a 1 A peak: the 100 pF loses about 9% of its charge during the 10 ns rise.
* A step in series with the uncharged 100 pF is the charged capacitor, so the operating point stays at zero.
* The step takes 1 ns, well inside the 10 ns rise that the inductor sets. A 0.1 ns step stopped
* ngspice with a time step too small in the secondary diode at two crossings.
Vhbm charge 0 pwl(0 0 1n {vstrike})
Chbm charge body 100p
Rhbm body coil 1.5k
Lhbm coil tip 7.5u

* only the struck pad is joined to the tip
Rpad0 tip pad0 {strike == 0 ? 10m : 1g}
Rpad1 tip pad1 {strike == 1 ? 10m : 1g}
Rpad2 tip pad2 {strike == 2 ? 10m : 1g}
Rpad3 tip pad3 {strike == 3 ? 10m : 1g}
Rpad4 tip pad4 {strike == 4 ? 10m : 1g}
Rpad5 tip pad5 {strike == 5 ? 10m : 1g}
Rpad6 tip pad6 {strike == 6 ? 10m : 1g}
Rpad7 tip pad7 {strike == 7 ? 10m : 1g}

* Tight truncation control: with the default trtol a step spans a whole clock edge and a flop
* can miss its data (the controller closed no channel).
.option trtol=1

* KLU gave the same figures in two fifths less CPU time at tt.
.option klu

.control
set num_threads=1
let node_peak_v = -100
let node_min_v = 100
let vdd_peak_v = -100
let strike_peak_a = 0
let node_2kv_v = 0

* POSITIVE STRIKES
* The node leaves its extreme within 25 ns (80 ns for a negative strike, where the diode's
* forward drop falls only slowly) and the strike current has fallen to a quarter by 200 ns, so
* the run stops there. A node still within 10 mV of its extreme after 100 ns voids the run.
let k = 0
while k < 8
  alterparam strike = $&k
  alterparam vstrike = 1650
  reset
  save v(xdut.in$&k) v(pad$&k) v(vdd) i(lhbm)
  tran 0.1n 200n 0 5n
  let peak = vecmax(v(xdut.in$&k))
  let pad_peak = vecmax(v(pad$&k))
  let level = peak - 0.01
  let last_high = -1
  meas tran last_high when v(xdut.in$&k)=$&level cross=last
  if last_high < 0 or last_high > 100n
    echo "ERROR: in$&k has not left its peak by 100 ns"
    quit 1
  end
  echo "strike +1.65 kV on pad$&k: in$&k peaks at $&peak V and leaves it at $&last_high s, pad$&k at $&pad_peak V"
  if peak > node_peak_v
    let node_peak_v = peak
  end
  let peak = vecmax(v(vdd))
  if peak > vdd_peak_v
    let vdd_peak_v = peak
  end
  let peak = vecmax(i(lhbm))
  if peak > strike_peak_a
    let strike_peak_a = peak
  end
  destroy all
  let k = k + 1
end

* NEGATIVE STRIKES
let k = 0
while k < 8
  alterparam strike = $&k
  alterparam vstrike = -1650
  reset
  save v(xdut.in$&k) v(vdd)
  tran 0.1n 200n 0 5n
  let low = vecmin(v(xdut.in$&k))
  let level = low + 0.01
  let last_low = -1
  meas tran last_low when v(xdut.in$&k)=$&level cross=last
  if last_low < 0 or last_low > 100n
    echo "ERROR: in$&k has not left its low by 100 ns"
    quit 1
  end
  echo "strike -1.65 kV on pad$&k: in$&k falls to $&low V and leaves it at $&last_low s"
  if low < node_min_v
    let node_min_v = low
  end
  let peak = vecmax(v(vdd))
  if peak > vdd_peak_v
    let vdd_peak_v = peak
  end
  destroy all
  let k = k + 1
end

* 2 KV STRIKES
* 2.2 kV gives the 1.33 A peak of a 2 kV human-body strike. Both polarities strike every pad,
* with the same window and the same check as above, and the figure is the larger of the
* peak and the depth of the low.
let polarity = 1
while polarity > -2
  let vstrike = polarity * 2200
  let k = 0
  while k < 8
    alterparam strike = $&k
    alterparam vstrike = $&vstrike
    reset
    save v(xdut.in$&k)
    tran 0.1n 200n 0 5n
    if polarity > 0
      let extreme = vecmax(v(xdut.in$&k))
    else
      let extreme = vecmin(v(xdut.in$&k))
    end
    let level = extreme - polarity * 0.01
    let last_extreme = -1
    meas tran last_extreme when v(xdut.in$&k)=$&level cross=last
    if last_extreme < 0 or last_extreme > 100n
      echo "ERROR: in$&k has not left its extreme by 100 ns after a 2 kV strike"
      quit 1
    end
    echo "strike $&vstrike V on pad$&k: in$&k reaches $&extreme V and leaves it at $&last_extreme s"
    if polarity * extreme > node_2kv_v
      let node_2kv_v = polarity * extreme
    end
    destroy all
    let k = k + 1
  end
  let polarity = polarity - 2
end

print node_peak_v
print node_min_v
print vdd_peak_v
print strike_peak_a
print node_2kv_v
.endc
.end
