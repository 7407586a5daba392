v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=ibias}
C {opin.sym} -300 -280 0 0 {name=p2 lab=ibuf}
C {opin.sym} -300 -260 0 0 {name=p3 lab=idrv}
C {opin.sym} -300 -240 0 0 {name=p6 lab=ilo}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=pd}
C {iopin.sym} -300 -200 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vss}
T {INPUT DIODE} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1A L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {unit, 5 uA} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1B L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {unit, 5 uA} 460 -10 0 0 0.2 0.2 {}
T {SLEEP} 780 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MNP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l201 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 780 0 0 0 {name=l202 sig_type=std_logic lab=awake}
C {lab_pin.sym} 820 30 0 1 {name=l203 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 820 0 0 1 {name=l204 sig_type=std_logic lab=vss}
T {passes the mirror gate, lvt for Vgs at slow} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNG L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l205 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1180 0 0 0 {name=l206 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 30 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l208 sig_type=std_logic lab=vss}
T {mirror gate to vss asleep} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l210 sig_type=std_logic lab=awake}
C {lab_pin.sym} 1620 30 0 1 {name=l211 sig_type=std_logic lab=ibuf}
C {lab_pin.sym} 1620 0 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {buffer line to vdd asleep, L 0.5 against leakage} 1660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPV L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l214 sig_type=std_logic lab=awake}
C {lab_pin.sym} 2020 30 0 1 {name=l215 sig_type=std_logic lab=idrv}
C {lab_pin.sym} 2020 0 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {driver line to vdd asleep, L 0.5 against leakage} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPI L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l218 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2420 30 0 1 {name=l219 sig_type=std_logic lab=awake}
C {lab_pin.sym} 2420 0 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {off asleep, L 0.5 because L 0.15 leaks 50 nA at fast} 2460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 160 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 130 0 1 {name=l221 sig_type=std_logic lab=awake}
C {lab_pin.sym} 2380 160 0 0 {name=l222 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2420 190 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 160 0 1 {name=l224 sig_type=std_logic lab=vss}
T {minimum, static} 2460 150 0 0 0.2 0.2 {}
T {BUFFER MIRROR} -20 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN2A L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=ibuf}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 330 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {unit, long L for rout} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN2B L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l13 sig_type=std_logic lab=ibuf}
C {lab_pin.sym} 380 300 0 0 {name=l14 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 420 330 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {unit, long L for rout} 460 290 0 0 0.2 0.2 {}
T {DRIVER MIRROR} 780 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN3 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l17 sig_type=std_logic lab=idrv}
C {lab_pin.sym} 780 300 0 0 {name=l18 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 820 330 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {one unit, 5 uA} 860 290 0 0 0.2 0.2 {}
T {LEAD-OFF MIRROR} 1180 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN4 L=18 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l117 sig_type=std_logic lab=ilo}
C {lab_pin.sym} 1180 300 0 0 {name=l118 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1220 330 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l120 sig_type=std_logic lab=vss}
T {unit W, L 18 for 1.3 uA into the eight cells} 1260 290 0 0 0.2 0.2 {}
T {DRIVER LINE START} 1580 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MPT L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l302 sig_type=std_logic lab=awake}
C {lab_pin.sym} 1620 330 0 1 {name=l303 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1620 300 0 1 {name=l304 sig_type=std_logic lab=vdd}
T {charges the timer asleep, L 0.5 against leakage} 1660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CT model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l305 sig_type=std_logic lab=timer}
C {lab_pin.sym} 2000 330 0 1 {name=l306 sig_type=std_logic lab=vss}
T {timer, 0.45 pF} 2040 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MNT L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l307 sig_type=std_logic lab=timer}
C {lab_pin.sym} 2380 300 0 0 {name=l308 sig_type=std_logic lab=awake}
C {lab_pin.sym} 2420 330 0 1 {name=l309 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 300 0 1 {name=l310 sig_type=std_logic lab=vss}
T {drains the timer below 0.5 V in about 40 to 60 ns} 2460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 460 0 0 {name=MNK L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l311 sig_type=std_logic lab=idrv}
C {lab_pin.sym} 1580 460 0 0 {name=l312 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1620 490 0 1 {name=l313 sig_type=std_logic lab=pull_mid}
C {lab_pin.sym} 1620 460 0 1 {name=l314 sig_type=std_logic lab=vss}
T {pulls idrv far below its level, so both driver lines settle from the side where their diodes are strong} 1660 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 460 0 0 {name=MNA L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 430 0 1 {name=l315 sig_type=std_logic lab=pull_mid}
C {lab_pin.sym} 1980 460 0 0 {name=l316 sig_type=std_logic lab=awake}
C {lab_pin.sym} 2020 490 0 1 {name=l317 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 460 0 1 {name=l318 sig_type=std_logic lab=vss}
T {off asleep, so it never fights MPV, two fingers for a short cell} 2060 450 0 0 0.2 0.2 {}
