leadoff alone: source current into in at an end of the input span
.param vin=0.2

* DEVICE UNDER TEST
* The bias cell sinks 1.3 uA from ilo for the eight cells, so one cell sees an eighth of it.
Xdut in lo_en ilo vdd vss leadoff
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven lo_en 0 {vdd}
Iref ilo vss 162.5n
Vin in 0 {vin}

.control
set num_threads=1
op
let leadoff_na = abs(i(vin)) * 1e9
let ilo_v = v(ilo)
print leadoff_na ilo_v
.endc
.end
