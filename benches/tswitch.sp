tswitch on-resistance over the span and off leakage

* SUPPLY
vsup vdd 0 {vdd}

* CLOSED SWITCH, 10 MV ACROSS IT
ren_on vdd en_on 50
vin in_on 0 0.4
efollow shifted 0 in_on 0 1
vdrop shifted out_on 0.01
xon in_on out_on en_on vdd 0 tswitch

* OPEN SWITCHES, EACH WAY ROUND
ren_off 0 en_off 50
vleak_in_a in_a 0 0.6
vleak_out_a out_a 0 0.2
xoff_a in_a out_a en_off vdd 0 tswitch
vleak_in_b in_b 0 0.2
vleak_out_b out_b 0 0.6
xoff_b in_b out_b en_off vdd 0 tswitch

.control
set num_threads=1
dc vin 0.2 0.6 0.01

let ron = 0.01/abs(i(vin))
let ron_kohm = vecmax(ron)/1000
let leak_in_na = 1e9*max(vecmax(abs(i(vleak_in_a))), vecmax(abs(i(vleak_in_b))))
let leak_out_na = 1e9*max(vecmax(abs(i(vleak_out_a))), vecmax(abs(i(vleak_out_b))))
print ron_kohm leak_in_na leak_out_na
.endc
.end
