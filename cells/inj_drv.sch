v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=tp}
C {ipin.sym} -500 -380 0 0 {name=p2 lab=drive0}
C {ipin.sym} -500 -360 0 0 {name=p3 lab=drive1}
C {ipin.sym} -500 -340 0 0 {name=p4 lab=drive2}
C {ipin.sym} -500 -320 0 0 {name=p5 lab=ib}
C {ipin.sym} -500 -310 0 0 {name=p9 lab=pd}
C {opin.sym} -500 -300 0 0 {name=p6 lab=out}
C {iopin.sym} -500 -280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -500 -260 0 0 {name=p8 lab=vss}
T {BIAS MIRROR} -20 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPD L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {diode at ib, 4 fingers 2/1} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MPR L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l6 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 160 0 0 {name=l7 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {same as MPD, 5 uA} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MND L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 350 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 320 0 0 {name=l11 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=vss}
T {diode, same finger as legs} 60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 40 0 0 {name=CPB model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} -200 10 0 1 {name=l13 sig_type=std_logic lab=ib}
C {lab_pin.sym} -200 70 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {switching kick filter, 7.2 pF as 4 units} -160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 320 0 0 {name=CNB model=cap_mim_m3_1 W=28.28 L=28.29 MF=8 spiceprefix=X}
C {lab_pin.sym} -200 290 0 1 {name=l15 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -200 350 0 1 {name=l16 sig_type=std_logic lab=vss}
T {switching kick filter, 12.8 pF as 8 units} -160 360 0 0 0.2 0.2 {}
T {TP INVERTER} 380 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPI L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l18 sig_type=std_logic lab=tp_b}
C {lab_pin.sym} 380 0 0 0 {name=l19 sig_type=std_logic lab=tp}
C {lab_pin.sym} 420 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {drives six switch gates} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=MNI L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l21 sig_type=std_logic lab=tp_b}
C {lab_pin.sym} 420 190 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 160 0 0 {name=l23 sig_type=std_logic lab=tp}
C {lab_pin.sym} 420 160 0 1 {name=l24 sig_type=std_logic lab=vss}
T {drives six switch gates} 460 150 0 0 0.2 0.2 {}
T {DRIVE INVERTERS} 780 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPB0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l26 sig_type=std_logic lab=drive_b0}
C {lab_pin.sym} 780 0 0 0 {name=l27 sig_type=std_logic lab=drive0}
C {lab_pin.sym} 820 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {static, L 0.5 against leakage asleep} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=MNB0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l29 sig_type=std_logic lab=drive_b0}
C {lab_pin.sym} 820 190 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 160 0 0 {name=l31 sig_type=std_logic lab=drive0}
C {lab_pin.sym} 820 160 0 1 {name=l32 sig_type=std_logic lab=vss}
T {minimum, static} 860 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MPB1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 30 0 1 {name=l34 sig_type=std_logic lab=drive_b1}
C {lab_pin.sym} 1080 0 0 0 {name=l35 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 1120 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {static, L 0.5 against leakage asleep} 1160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 160 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 130 0 1 {name=l37 sig_type=std_logic lab=drive_b1}
C {lab_pin.sym} 1120 190 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 160 0 0 {name=l39 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 1120 160 0 1 {name=l40 sig_type=std_logic lab=vss}
T {minimum, static} 1160 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPB2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l42 sig_type=std_logic lab=drive_b2}
C {lab_pin.sym} 1380 0 0 0 {name=l43 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 1420 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {static, L 0.5 against leakage asleep} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l45 sig_type=std_logic lab=drive_b2}
C {lab_pin.sym} 1420 190 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 160 0 0 {name=l47 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 1420 160 0 1 {name=l48 sig_type=std_logic lab=vss}
T {minimum, static} 1460 150 0 0 0.2 0.2 {}
T {BRANCHES, WEIGHTS 1:1:2} -20 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPS0 L=1 W=224 nf=112 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l50 sig_type=std_logic lab=ps0}
C {lab_pin.sym} -20 600 0 0 {name=l51 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {28 x MPD, 140 uA} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=MPE0 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l53 sig_type=std_logic lab=ps0}
C {lab_pin.sym} 20 790 0 1 {name=l54 sig_type=std_logic lab=pe0}
C {lab_pin.sym} -20 760 0 0 {name=l55 sig_type=std_logic lab=drive_b0}
C {lab_pin.sym} 20 760 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {svt, no leak when off} 60 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 920 0 0 {name=MPW0 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l57 sig_type=std_logic lab=pe0}
C {lab_pin.sym} 20 950 0 1 {name=l58 sig_type=std_logic lab=ramp}
C {lab_pin.sym} -20 920 0 0 {name=l59 sig_type=std_logic lab=tp_b}
C {lab_pin.sym} 20 920 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {svt, no leak when off} 60 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNW0 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l61 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 20 1130 0 1 {name=l62 sig_type=std_logic lab=ne0}
C {lab_pin.sym} -20 1100 0 0 {name=l63 sig_type=std_logic lab=tp_b}
C {lab_pin.sym} 20 1100 0 1 {name=l64 sig_type=std_logic lab=vss}
T {Ron well below leg} 60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1260 0 0 {name=MNE0 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l65 sig_type=std_logic lab=ne0}
C {lab_pin.sym} 20 1290 0 1 {name=l66 sig_type=std_logic lab=ns0}
C {lab_pin.sym} -20 1260 0 0 {name=l67 sig_type=std_logic lab=drive0}
C {lab_pin.sym} 20 1260 0 1 {name=l68 sig_type=std_logic lab=vss}
T {Ron well below leg} 60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1420 0 0 {name=MNS0 L=0.5 W=168 nf=84 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l69 sig_type=std_logic lab=ns0}
C {lab_pin.sym} 20 1450 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1420 0 0 {name=l71 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 1420 0 1 {name=l72 sig_type=std_logic lab=vss}
T {21 x MND, fall matches rise} 60 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MPS1 L=1 W=210 nf=105 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 630 0 1 {name=l74 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 380 600 0 0 {name=l75 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 600 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {26.25 x MPD, centres code 1} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 760 0 0 {name=MPE1 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 730 0 1 {name=l77 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 420 790 0 1 {name=l78 sig_type=std_logic lab=pe1}
C {lab_pin.sym} 380 760 0 0 {name=l79 sig_type=std_logic lab=drive_b1}
C {lab_pin.sym} 420 760 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {svt, no leak when off} 460 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 920 0 0 {name=MPW1 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 890 0 1 {name=l81 sig_type=std_logic lab=pe1}
C {lab_pin.sym} 420 950 0 1 {name=l82 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 380 920 0 0 {name=l83 sig_type=std_logic lab=tp_b}
C {lab_pin.sym} 420 920 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {svt, no leak when off} 460 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MNW1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l85 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 420 1130 0 1 {name=l86 sig_type=std_logic lab=ne1}
C {lab_pin.sym} 380 1100 0 0 {name=l87 sig_type=std_logic lab=tp_b}
C {lab_pin.sym} 420 1100 0 1 {name=l88 sig_type=std_logic lab=vss}
T {Ron well below leg} 460 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1260 0 0 {name=MNE1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l89 sig_type=std_logic lab=ne1}
C {lab_pin.sym} 420 1290 0 1 {name=l90 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 380 1260 0 0 {name=l91 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 420 1260 0 1 {name=l92 sig_type=std_logic lab=vss}
T {Ron well below leg} 460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1420 0 0 {name=MNS1 L=0.5 W=176 nf=88 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1390 0 1 {name=l93 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 420 1450 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1420 0 0 {name=l95 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 1420 0 1 {name=l96 sig_type=std_logic lab=vss}
T {22 x MND, centres code 1} 460 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MPS2 L=1 W=460 nf=230 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 630 0 1 {name=l98 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 780 600 0 0 {name=l99 sig_type=std_logic lab=ib}
C {lab_pin.sym} 820 600 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {57.5 x MPD, centres code 2} 860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 760 0 0 {name=MPE2 L=0.15 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 730 0 1 {name=l101 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 820 790 0 1 {name=l102 sig_type=std_logic lab=pe2}
C {lab_pin.sym} 780 760 0 0 {name=l103 sig_type=std_logic lab=drive_b2}
C {lab_pin.sym} 820 760 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {svt, no leak when off} 860 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 920 0 0 {name=MPW2 L=0.15 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 890 0 1 {name=l105 sig_type=std_logic lab=pe2}
C {lab_pin.sym} 820 950 0 1 {name=l106 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 780 920 0 0 {name=l107 sig_type=std_logic lab=tp_b}
C {lab_pin.sym} 820 920 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {svt, no leak when off} 860 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MNW2 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l109 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 820 1130 0 1 {name=l110 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 780 1100 0 0 {name=l111 sig_type=std_logic lab=tp_b}
C {lab_pin.sym} 820 1100 0 1 {name=l112 sig_type=std_logic lab=vss}
T {Ron well below leg} 860 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1260 0 0 {name=MNE2 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1230 0 1 {name=l113 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 820 1290 0 1 {name=l114 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 780 1260 0 0 {name=l115 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 820 1260 0 1 {name=l116 sig_type=std_logic lab=vss}
T {Ron well below leg} 860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1420 0 0 {name=MNS2 L=0.5 W=326 nf=163 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1390 0 1 {name=l117 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 820 1450 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1420 0 0 {name=l119 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 1420 0 1 {name=l120 sig_type=std_logic lab=vss}
T {40.75 x MND, centres code 2} 860 1410 0 0 0.2 0.2 {}
T {RAMP AND DIVIDER} 1280 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 640 0 0 {name=CR model=cap_mim_m3_1 W=30 L=19 MF=2 spiceprefix=X}
C {lab_pin.sym} 1300 610 0 1 {name=l121 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1300 670 0 1 {name=l122 sig_type=std_logic lab=vss}
T {MIM share of edge capacitor, 2.3 pF as 2 units, wiring adds 0.23 pF} 1340 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 640 0 0 {name=MC L=4 W=172 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 610 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 670 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 640 0 0 {name=l136 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1520 640 0 1 {name=l137 sig_type=std_logic lab=vss}
T {gate-oxide share, 5.7 pF in inversion, 20 fingers fit under the NMOS legs} 1560 600 0 0 0.2 0.2 {}
T {thin oxide at ff offsets the low MIM corner} 1560 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 900 0 0 {name=CF model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 870 0 1 {name=l123 sig_type=std_logic lab=out}
C {lab_pin.sym} 1300 930 0 1 {name=l124 sig_type=std_logic lab=ramp}
T {half of bus pole and the divider wiring, more speeds the 25 ns code at fast} 1340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 600 0 0 {name=RA[39:0] W=1.41 L=5.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 570 0 1 {name=l125 sig_type=std_logic lab=top,ra[39:1]}
C {lab_pin.sym} 1700 630 0 1 {name=l126 sig_type=std_logic lab=ra[39:1],out}
C {lab_pin.sym} 1680 600 0 0 {name=l127 sig_type=std_logic lab=vss}
T {sets low level, 40 units, 0.4% long with the Ron of MPA} 1740 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 800 0 0 {name=RB[7:0] W=1.41 L=5.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 770 0 1 {name=l128 sig_type=std_logic lab=out,rb[7:1]}
C {lab_pin.sym} 1700 830 0 1 {name=l129 sig_type=std_logic lab=rb[7:1],vss}
C {lab_pin.sym} 1680 800 0 0 {name=l130 sig_type=std_logic lab=vss}
T {Thevenin 9 kOhm, 8 units of 1.62 kOhm} 1740 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 1000 0 0 {name=RC[32:0] W=1.41 L=5.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 970 0 1 {name=l131 sig_type=std_logic lab=ramp,rc[32:1]}
C {lab_pin.sym} 1700 1030 0 1 {name=l132 sig_type=std_logic lab=rc[32:1],out}
C {lab_pin.sym} 1680 1000 0 0 {name=l133 sig_type=std_logic lab=vss}
T {sets step, load below I/5, 33 units} 1740 990 0 0 0.2 0.2 {}
T {SLEEP} 2080 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MPA L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 600 0 0 {name=l139 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2120 630 0 1 {name=l140 sig_type=std_logic lab=top}
C {lab_pin.sym} 2120 600 0 1 {name=l141 sig_type=std_logic lab=vdd}
T {opens the divider, 150 Ohm at tt, L 0.5 against leakage} 2160 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l142 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2080 800 0 0 {name=l143 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2120 830 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=l145 sig_type=std_logic lab=vss}
T {turns the nfet legs off} 2160 790 0 0 0.2 0.2 {}
