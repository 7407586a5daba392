v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=lo_en}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=ilo}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=vss}
T {MIRROR} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD L=8 W=31.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ilo}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ilo}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {diode, an eighth of the ilo unit} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPS L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=s}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ilo}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {source, 1/62.5 of MPD} 460 -10 0 0 0.2 0.2 {}
T {SWITCH} 780 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPW L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=lo_b}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=s}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {series switch} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l14 sig_type=std_logic lab=lo_en}
C {lab_pin.sym} 820 230 0 1 {name=l15 sig_type=std_logic lab=lo_b}
C {lab_pin.sym} 820 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {minimum} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 360 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l17 sig_type=std_logic lab=lo_b}
C {lab_pin.sym} 780 360 0 0 {name=l18 sig_type=std_logic lab=lo_en}
C {lab_pin.sym} 820 390 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 360 0 1 {name=l20 sig_type=std_logic lab=vss}
T {minimum} 860 350 0 0 0.2 0.2 {}
