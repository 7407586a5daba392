v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {opin.sym} -300 -280 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=en}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=vss}
T {INPUT GATE} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W/L 40, Ron at slow} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 150 0 1 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 120 0 0 {name=l7 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 120 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {small, balances charge} 60 110 0 0 0.2 0.2 {}
T {OUTPUT GATE} 280 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 320 30 0 1 {name=l10 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 0 0 0 {name=l11 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {W/L 40, Ron at slow} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 120 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 150 0 1 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 280 120 0 0 {name=l15 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 320 120 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {small, balances charge} 360 110 0 0 0.2 0.2 {}
T {SHUNT} 580 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 620 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l19 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {grounds mid when off} 660 -10 0 0 0.2 0.2 {}
T {ENABLE INVERTER} 580 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 230 0 1 {name=l22 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 580 200 0 0 {name=l23 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {minimum, drives four gates} 660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l25 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 620 350 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 320 0 0 {name=l27 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 320 0 1 {name=l28 sig_type=std_logic lab=vss}
T {minimum} 660 310 0 0 0.2 0.2 {}
