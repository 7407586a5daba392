buffer offset as a follower
* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias 0 ibias 10u
Rbias ibias 0 10meg
Xbias ibias ib vdd vdd 0 vdd 0 bias

* INPUT STEP THROUGH THE BUS
Vin src 0 pwl(0 0.2 1u 0.2 1.05u 0.4)
Rsrc src inp 1k
Cbus inp 0 0.5p

* FOLLOWER INTO THE SAMPLING LOAD
Xbuf inp out out ib 0 vdd 0 buf
Cload out 0 2p
* Bus and out wire loads stay in the testbench. The wiring inside buf comes
* from its extraction, and the schematic has none.
Cwire out 0 100f

.control
set num_threads=1
tran 5n 20u

let error_mv = (v(out) - v(src))*1000
let offset_mv = 1e9
meas tran offset_mv avg error_mv from=15u to=20u
if offset_mv > 1e8
  echo "ERROR: no settled window"
  quit 1
end
print offset_mv
.endc
.end
