mazret self-test right after a wake-up: edges at in8 once channel 8 closes
.include ../spice/mazret.spice
.include ../spice/ctrl_cosim.spice

* SUPPLY AND BIAS
* The 10 uA bias keeps flowing in sleep, as a chip's generator would keep it.
vsup sup 0 {vdd}
rsup sup vdd 0.5
ibias vdd ibias 10u
rbias vdd ibias 10meg

* PADS AT MID SPAN THROUGH 1 KOHM
vmid smid 0 0.4
rs0 smid pad0 1k
rs1 smid pad1 1k
rs2 smid pad2 1k
rs3 smid pad3 1k
rs4 smid pad4 1k
rs5 smid pad5 1k
rs6 smid pad6 1k
rs7 smid pad7 1k

* CLOCK AT 25 MHZ FROM EACH RELEASE OF SLEEP
* Stopped while asleep. Each burst of 44 cycles covers the sleep synchroniser, the wake count and
* the close of channel 8, and the clock is then held low, because tp reaches the driver through
* one gate.
vck0 ck0 0 pulse(0 {vdd} 520n 1n 1n 19n 40n 44)
vck1 ck1 ck0 pulse(0 {vdd} 5520n 1n 1n 19n 40n 44)

* LOGIC THROUGH 50 OHM, 1 NS EDGES
* test_en high throughout. Asleep from time zero, so the first wake-up follows a sleep of any
* length, with reset released at 100 ns while asleep. Edge code 0 (100 ns) at the release at
* 0.5 us. Asleep again from 4.5 us, edge code 2 (25 ns) set at 4.6 us, released at 5.5 us.
vrst rst_s 0 pwl(0 0 100n 0 101n {vdd})
vsleep sleep_s 0 pwl(0 {vdd} 500n {vdd} 501n 0 4500n 0 4501n {vdd} 5500n {vdd} 5501n 0)
vtest test_s 0 {vdd}
vedge1 edge1_s 0 pwl(0 0 4600n 0 4601n {vdd})
rclk ck1 clk 50
rrst rst_s rst_n 50
rsleep sleep_s sleep 50
rtest test_s test_en 50
redge0 0 edge0 50
redge1 edge1_s edge1 50
rsel0 0 sel0 50
rsel1 0 sel1 50
rsel2 0 sel2 50
rleadoff 0 leadoff_en 50

* TEST PULSE AT 1.8 MHZ, 50% DUTY
* Both releases fall on a rising edge of tp. Channel 8 closes about 1.54 us later, while tp is
* low, so the first edge after the close is a whole rising edge.
vtrain tp_s 0 pulse(0 {vdd} 500n 1n 1n 276.78n 555.56n)
rtp tp_s tp 50

* ADC SAMPLING LOAD
cload out 0 2p

xdut pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 tp sel0 sel1 sel2 test_en edge0 edge1 sleep leadoff_en clk rst_n ibias out vdd vss mazret
vss vss 0 0

* Tight truncation control: a pin reaches the Verilog when a time step finds it past vdd/2, so
* steps must stay short across every clock edge.
.option trtol=1

* KLU gave the same figures in about a fifth less CPU time at tt.
.option klu

.control
set num_threads=1
save v(vdd) v(xdut.in8) v(xdut.en8) v(xdut.tp_gated) v(xdut.xctrl.unknown)

* A 1 ns step limit, because at 5 ns the 25 ns edges read up to 0.45% off.
tran 0.5n 9.4u 0 1n

* UNKNOWN CONTROLLER OUTPUT
* The Verilog view raises unknown while any of its outputs is x or z. The deck then quits with
* status 1 before it prints a figure, so every row that it feeds fails.
let unknown_v = 1
meas tran unknown_v max v(xdut.xctrl.unknown) from=1n
if unknown_v > 0.5
  echo "controller output unknown: unknown_v = $&unknown_v"
  quit 1
end

* EIGHT EDGES AFTER EACH CLOSE OF CHANNEL 8
* Each edge is timed from the tp_gated transition that starts it, between the levels held just
* before the last two edges of the eight. An edge whose 10 and 90 percent crossings do not both
* fall inside its own half period counts as 1000 percent off.
meas tran supply find v(vdd) at=0.4u
let half = supply/2
let worst_pct = vector(2)
let inside_us = vector(2)
let starts = vector(8)
let rising = vector(8)
let wake = 0
foreach nominal 100e-9 25e-9
  let released = 0.5e-6 + 5e-6*wake
  let closed = 0
  meas tran closed when v(xdut.en8)=$&half rise=1 td=$&released
  if closed <= released
    echo "channel 8 did not close"
    quit 1
  end

  let start = closed
  let edge = 0
  repeat 8
    let tk = 0
    meas tran tk when v(xdut.tp_gated)=$&half cross=1 td=$&start
    if tk <= start
      echo "tp_gated stopped"
      quit 1
    end
    let probe = tk + 20e-9
    meas tran gate_after find v(xdut.tp_gated) at=$&probe
    let starts[edge] = tk
    let rising[edge] = gate_after gt half
    let start = tk + 20e-9
    let edge = edge + 1
  end

  let before7 = starts[6] - 2e-9
  let before8 = starts[7] - 2e-9
  meas tran held7 find v(xdut.in8) at=$&before7
  meas tran held8 find v(xdut.in8) at=$&before8
  let low = held7
  let high = held8
  if rising[6] = 0
    let low = held8
    let high = held7
  end
  let level10 = low + 0.1*(high - low)
  let level90 = low + 0.9*(high - low)

  let inside_from = 0
  let edge = 0
  repeat 8
    let tk = starts[edge]
    let t10 = 0
    let t90 = 0
    if rising[edge] = 1
      meas tran t10 when v(xdut.in8)=$&level10 rise=1 td=$&tk
      meas tran t90 when v(xdut.in8)=$&level90 rise=1 td=$&tk
    else
      meas tran t90 when v(xdut.in8)=$&level90 fall=1 td=$&tk
      meas tran t10 when v(xdut.in8)=$&level10 fall=1 td=$&tk
    end
    let pct = 1000
    if min(t10, t90) > tk
      if max(t10, t90) < tk + 277.78e-9
        let pct = 100*abs(abs(t90 - t10)/0.8 - $nominal)/$nominal
      end
    end
    let worst_pct[wake] = max(worst_pct[wake], pct)
    if pct > 20
      let inside_from = 0
    else
      if inside_from = 0
        let inside_from = tk
      end
    end
    let edge = edge + 1
    echo "edge $&edge: $&pct percent"
  end

* FIRST EDGE FROM WHICH EVERY EDGE IS INSIDE 20%, FROM THE RELEASE
  let inside_us[wake] = 1e6*(inside_from - released)
  if inside_from = 0
    let inside_us[wake] = 1000
  end
  let wake = wake + 1
end

let edge_pct_100 = worst_pct[0]
let edge_pct_25 = worst_pct[1]
let inside_us_100 = inside_us[0]
let inside_us_25 = inside_us[1]
let wake_edge_pct = max(edge_pct_100, edge_pct_25)
print edge_pct_100 edge_pct_25 inside_us_100 inside_us_25 wake_edge_pct
.endc
.end
