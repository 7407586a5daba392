* core: mux9 and the buffer as a follower, the part that is drawn

.include mux9.spice

.subckt core in0 in1 in2 in3 in4 in5 in6 in7 in8 en0 en1 en2 en3 en4 en5 en6 en7 en8 ib park out vdd vss
xmux in0 in1 in2 in3 in4 in5 in6 in7 in8 en0 en1 en2 en3 en4 en5 en6 en7 en8 bus vdd vss mux9
xbuf bus out out ib park vdd vss buf
.ends core
