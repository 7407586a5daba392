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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD1 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ilo}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ilo}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {diode unit, W and L of the source units} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPD2 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=ilo}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=ilo}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {diode unit} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPD3 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=ilo}
C {lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=ilo}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {diode unit} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPD4 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=ilo}
C {lab_pin.sym} 20 630 0 1 {name=l15 sig_type=std_logic lab=ilo}
C {lab_pin.sym} 20 600 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {diode unit} 60 590 0 0 0.2 0.2 {}
T {SOURCE} 380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPS1 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=g}
C {lab_pin.sym} 420 30 0 1 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {four units in series, 1/16 of the diode current} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPS2 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=g}
C {lab_pin.sym} 420 230 0 1 {name=l23 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {series unit} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPS3 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l25 sig_type=std_logic lab=n2}
C {lab_pin.sym} 380 400 0 0 {name=l26 sig_type=std_logic lab=g}
C {lab_pin.sym} 420 430 0 1 {name=l27 sig_type=std_logic lab=n3}
C {lab_pin.sym} 420 400 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {series unit} 460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPS4 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l29 sig_type=std_logic lab=n3}
C {lab_pin.sym} 380 600 0 0 {name=l30 sig_type=std_logic lab=g}
C {lab_pin.sym} 420 630 0 1 {name=l31 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 600 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {series unit, small drain on in} 460 590 0 0 0.2 0.2 {}
T {GATE SWITCH} 880 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNG L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l33 sig_type=std_logic lab=ilo}
C {lab_pin.sym} 880 0 0 0 {name=l34 sig_type=std_logic lab=lo_en}
C {lab_pin.sym} 920 30 0 1 {name=l35 sig_type=std_logic lab=g}
C {lab_pin.sym} 920 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {minimum, no DC current} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPG L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l37 sig_type=std_logic lab=ilo}
C {lab_pin.sym} 880 200 0 0 {name=l38 sig_type=std_logic lab=lo_b}
C {lab_pin.sym} 920 230 0 1 {name=l39 sig_type=std_logic lab=g}
C {lab_pin.sym} 920 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {minimum, passes ilo near vdd at fast} 960 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l42 sig_type=std_logic lab=lo_en}
C {lab_pin.sym} 920 430 0 1 {name=l43 sig_type=std_logic lab=g}
C {lab_pin.sym} 920 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {gate to vdd while off} 960 390 0 0 0.2 0.2 {}
T {INVERTER} 1280 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l46 sig_type=std_logic lab=lo_en}
C {lab_pin.sym} 1320 30 0 1 {name=l47 sig_type=std_logic lab=lo_b}
C {lab_pin.sym} 1320 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {minimum} 1360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l49 sig_type=std_logic lab=lo_b}
C {lab_pin.sym} 1280 200 0 0 {name=l50 sig_type=std_logic lab=lo_en}
C {lab_pin.sym} 1320 230 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l52 sig_type=std_logic lab=vss}
T {minimum} 1360 190 0 0 0.2 0.2 {}
