v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=vss}
T {RC TRIGGER} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=430 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=rc}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {400 kOhm, tau 1 us} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=C1 model=cap_mim_m3_1 W=24.7 L=24.7 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 120 0 1 {name=l4 sig_type=std_logic lab=rc}
C {lab_pin.sym} 0 180 0 1 {name=l5 sig_type=std_logic lab=vss}
T {2.5 pF, two 24.7 um squares because the kit draws no side above 30 um} 40 140 0 0 0.2 0.2 {}
T {GATE DRIVER} 260 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1 L=0.2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=rc}
C {lab_pin.sym} 320 0 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {weak, trips low on power-up} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 180 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 150 0 0 {name=l12 sig_type=std_logic lab=rc}
C {lab_pin.sym} 320 150 0 1 {name=l13 sig_type=std_logic lab=vss}
T {strong, trips low on power-up} 360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2 L=0.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=n2}
C {lab_pin.sym} 580 0 0 0 {name=l16 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 0 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {weak, L 0.2 against ff leakage} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MN2 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l18 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 180 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 150 0 0 {name=l20 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 150 0 1 {name=l21 sig_type=std_logic lab=vss}
T {pulls n2 low fast} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP3 L=0.2 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l23 sig_type=std_logic lab=gate}
C {lab_pin.sym} 880 0 0 0 {name=l24 sig_type=std_logic lab=n2}
C {lab_pin.sym} 920 0 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {charges gate in 1 ns, L 0.2 leakage} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MN3 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l26 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 180 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 150 0 0 {name=l28 sig_type=std_logic lab=n2}
C {lab_pin.sym} 920 150 0 1 {name=l29 sig_type=std_logic lab=vss}
T {holds clamp off} 960 140 0 0 0.2 0.2 {}
T {CLAMP} 1160 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MC1 L=0.15 W=500 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 180 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 150 0 0 {name=l32 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 150 0 1 {name=l33 sig_type=std_logic lab=vss}
T {20 fingers of 25 um, few devices to simulate} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 150 0 0 {name=MC2 L=0.15 W=500 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 120 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1470 180 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1430 150 0 0 {name=l36 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1470 150 0 1 {name=l37 sig_type=std_logic lab=vss}
T {20 fingers of 25 um, few devices to simulate} 1510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=MC3 L=0.15 W=500 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 120 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 180 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 150 0 0 {name=l40 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1720 150 0 1 {name=l41 sig_type=std_logic lab=vss}
T {20 fingers of 25 um, few devices to simulate} 1760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 150 0 0 {name=MC4 L=0.15 W=500 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 120 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1970 180 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1930 150 0 0 {name=l44 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1970 150 0 1 {name=l45 sig_type=std_logic lab=vss}
T {20 fingers of 25 um, few devices to simulate} 2010 140 0 0 0.2 0.2 {}
T {COUPLING AND DECOUPLING} 1160 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -150 0 0 {name=C2 model=cap_mim_m3_1 W=24.7 L=24.7 MF=2 spiceprefix=X}
C {lab_pin.sym} 1200 -180 0 1 {name=l46 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1200 -120 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {near clamp gate C for the strike edge, two 24.7 um squares} 1240 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -150 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 1700 -180 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -120 0 1 {name=l49 sig_type=std_logic lab=vss}
T {11 pF, slows rail edge} 1740 -160 0 0 0.2 0.2 {}
