mazret gates: supply current asleep and break before make, controller as kit gates
.include ../spice/mazret.spice
.include ../build/ctrl/ctrl.spice

* SUPPLY AND BIAS
* vmeter carries the IP's own vdd current. The 10 uA bias keeps flowing in sleep, as a chip's
* generator would keep it, and is fed from the rail ahead of the meter.
vsup sup 0 {vdd}
rsup sup vdd 0.5
vmeter vdd vdd_ip 0
ibias vdd ibias 10u
rbias vdd ibias 10meg

* PADS THROUGH 1 KOHM, 0.2 TO 0.6 V
vp0 s0 0 0.2
vp1 s1 0 0.257143
vp2 s2 0 0.314286
vp3 s3 0 0.371429
vp4 s4 0 0.428571
vp5 s5 0 0.485714
vp6 s6 0 0.542857
vp7 s7 0 0.6
rs0 s0 pad0 1k
rs1 s1 pad1 1k
rs2 s2 pad2 1k
rs3 s3 pad3 1k
rs4 s4 pad4 1k
rs5 s5 pad5 1k
rs6 s6 pad6 1k
rs7 s7 pad7 1k

* CLOCK AT 25 MHZ IN TWO BURSTS
* Six cycles asleep, then 41 from the release of sleep: park falls at the 34th edge, pad 3
* closes at the 39th, every switch opens at the 40th and pad 4 closes at the 41st. The clock
* is held low in between and stops low before sleep is entered again.
vck0 ck0 0 pulse(0 {vdd} 3010n 1n 1n 19n 40n 6)
vck1 ck1 ck0 pulse(0 {vdd} 4020n 1n 1n 19n 40n 41)

* LOGIC THROUGH 50 OHM, 1 NS EDGES
* Asleep from time zero until 4 us and again from 5.66 us. sel moves from 011 to 100 halfway
* between the 36th and 37th edges, once pad 3 has reached the first two synchroniser stages,
* so pad 3 is still applied first and stays closed for one cycle. All three bits change at
* once. A clocked cycle costs about 10 s of simulation, so no cycle is spent holding pad 3.
vrst rst_s 0 pwl(0 0 100n 0 101n {vdd})
vsleep sleep_s 0 pwl(0 {vdd} 4000n {vdd} 4001n 0 5660n 0 5661n {vdd})
vlow low_s 0 pwl(0 {vdd} 5440n {vdd} 5441n 0)
vhigh high_s 0 pwl(0 0 5440n 0 5441n {vdd})
rclk ck1 clk 50
rrst rst_s rst_n 50
rsleep sleep_s sleep 50
rsel0 low_s sel0 50
rsel1 low_s sel1 50
rsel2 high_s sel2 50
rtest 0 test_en 50
rtp 0 tp 50
redge0 0 edge0 50
redge1 0 edge1 50
rleadoff 0 leadoff_en 50

* ADC SAMPLING LOAD
cload out 0 2p

xdut pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 tp sel0 sel1 sel2 test_en edge0 edge1 sleep leadoff_en clk rst_n ibias out vdd_ip vss mazret
vss vss 0 0

* Tight truncation control: with the default trtol a step spans a whole clock edge and a flop
* can miss its data (the controller closed no channel).
.option trtol=1
.option klu

.control
set num_threads=1
save i(vmeter) v(vdd_ip) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.en4) v(xdut.en5) v(xdut.en6) v(xdut.en7) v(xdut.en8)
tran 2n 11u 0 20n

* SUPPLY CURRENT ASLEEP
* Clock stopped: after reset, and again after sleep from a closed channel, whose current still
* falls for microseconds and is read late. The clocked window is four whole clock periods,
* after the first. At the 20 ns step the trapezoidal rule rings on the supply current by
* about 0.2 uA from point to point, which the averages over tens of points remove.
meas tran from_reset avg i(vmeter) from=1.5u to=2.9u
meas tran from_channel avg i(vmeter) from=9u to=10.9u
meas tran clocked avg i(vmeter) from=3.04u to=3.2u
let sleep_ua = 1e6*max(from_reset, from_channel)
let sleep_clocked_ua = 1e6*clocked
let sleep_reset_ua = 1e6*from_reset
let sleep_channel_ua = 1e6*from_channel

* BREAK BEFORE MAKE
* top is the highest enable at each point. From every fall of it through vdd/2 to its next
* rise, one enable was the last to open and another the first to close. Two enables above
* vdd/2 at once never let top fall, so that time is counted apart as a negative gap.
let half = 0.5*v(vdd_ip)
let top = v(xdut.en0)
let closed = v(xdut.en0) gt half
foreach k 1 2 3 4 5 6 7 8
  let top = 0.5*(top + v(xdut.en$k) + abs(top - v(xdut.en$k)))
  let closed = closed + (v(xdut.en$k) gt half)
end
let margin = top - half
let points = length(time)
let gap = 1
let gaps = 0
let overlap = 0
let fell = -1
let i = 1
while i < points
  let interval = time[i] - time[i-1]
  if closed[i] > 1
    let overlap = overlap + interval
  end
  if margin[i] > 0
    if margin[i-1] <= 0
      if fell >= 0
        let rose = time[i-1] - margin[i-1]*interval/(margin[i] - margin[i-1])
        let gap = min(gap, rose - fell)
        let gaps = gaps + 1
      end
    end
  else
    if margin[i-1] > 0
      let fell = time[i-1] - margin[i-1]*interval/(margin[i] - margin[i-1])
    end
  end
  let i = i + 1
end
let bbm_gap_ns = 1e9*gap
if overlap > 0
  let bbm_gap_ns = -1e9*overlap
end

print sleep_reset_ua sleep_channel_ua sleep_ua sleep_clocked_ua gaps
* The run must show one enable opening and another closing after it.
if gaps + overlap > 0
  print bbm_gap_ns
else
  echo "no enable closed after another opened"
end
.endc
.end
