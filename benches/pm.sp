buffer loop gain and follower range
* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias 0 ibias 10u
Rbias ibias 0 10meg
Xbias ibias ib vdd vdd 0 vdd 0 bias

* INPUT THROUGH THE BUS
Vin src 0 0.4
Rsrc src inp 1k
Cbus inp 0 0.5p

* LOOP BROKEN AT INM
* The injection source sits in series between out and inm, so the follower stays closed at DC.
Xbuf inp inm out ib 0 vdd 0 buf
Vinj inm out dc 0 ac 1
Cload out 0 2p
* Bus and out wire loads stay in the testbench. The wiring inside buf comes
* from its extraction, and the schematic has none.
Cwire out 0 100f

.control
set num_threads=1

* LOOP GAIN
ac dec 50 10 1g
let loop = -v(out)/v(inm)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
wrdata pm_loop.txt loop_db loop_deg

let unity_hz = -1
meas ac unity_hz when loop_db=0
if unity_hz < 0
  echo "ERROR: loop gain never crosses 0 dB"
  quit 1
end
let unity_deg = 1e9
meas ac unity_deg find loop_deg at=unity_hz
if unity_deg > 1e8
  echo "ERROR: no loop phase at the crossover"
  quit 1
end
let flip_hz = -1
meas ac flip_hz when loop_deg=-180
if flip_hz < 0
  echo "ERROR: loop phase never reaches -180 deg"
  quit 1
end
let flip_db = 1e9
meas ac flip_db find loop_db at=flip_hz
if flip_db > 1e8
  echo "ERROR: no loop gain at the phase crossover"
  quit 1
end

let phase_margin_deg = 180 + unity_deg
let gbw_mhz = unity_hz/1e6
let gain_margin_db = -flip_db
let dc_gain_db = loop_db[0]
print phase_margin_deg gbw_mhz gain_margin_db dc_gain_db

* FOLLOWER RANGE
dc vin 0.15 0.65 0.005
let error_mv = abs(v(out) - v(inp))*1000
let track_err_mv = -1
meas dc track_err_mv max error_mv
if track_err_mv < 0
  echo "ERROR: no follower sweep"
  quit 1
end
print track_err_mv
.endc
.end
