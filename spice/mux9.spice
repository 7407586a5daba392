* mux9: nine T-switches on one bus

.subckt mux9 in0 in1 in2 in3 in4 in5 in6 in7 in8 en0 en1 en2 en3 en4 en5 en6 en7 en8 bus vdd vss
xs0 in0 bus en0 vdd vss tswitch
xs1 in1 bus en1 vdd vss tswitch
xs2 in2 bus en2 vdd vss tswitch
xs3 in3 bus en3 vdd vss tswitch
xs4 in4 bus en4 vdd vss tswitch
xs5 in5 bus en5 vdd vss tswitch
xs6 in6 bus en6 vdd vss tswitch
xs7 in7 bus en7 vdd vss tswitch
xs8 in8 bus en8 vdd vss tswitch
.ends mux9
