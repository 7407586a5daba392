v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=inm}
C {opin.sym} -300 -260 0 0 {name=p3 lab=out}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=ib}
C {ipin.sym} -300 -230 0 0 {name=p7 lab=park}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vss}
T {CURRENT SOURCES} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPR L=2 W=50 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {diode for ib, long L} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPT L=2 W=100 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {tail 2x, headroom at slow} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MP7 L=2 W=500 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=stage2_gate}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {second stage 10x, gate through MP8} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPD1 L=2 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {row end dummy, off} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MPD2 L=2 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {row end dummy, off} 1660 -10 0 0 0.2 0.2 {}
T {INPUT PAIR} -20 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MP1A L=1.5 W=25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 330 0 1 {name=l23 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {gm/Id 16, inp half, top row A} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MP1B L=1.5 W=25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 300 0 0 {name=l26 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 330 0 1 {name=l27 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {top row A} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MP1C L=1.5 W=25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 300 0 0 {name=l30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 820 330 0 1 {name=l31 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {bottom row A} 860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MP1D L=1.5 W=25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 300 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1220 330 0 1 {name=l35 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 300 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {bottom row A} 1260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MP2A L=1.5 W=25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 500 0 0 {name=l38 sig_type=std_logic lab=inm}
C {lab_pin.sym} 20 530 0 1 {name=l39 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 500 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {gm/Id 16, inm half, top row B} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=MP2B L=1.5 W=25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 500 0 0 {name=l42 sig_type=std_logic lab=inm}
C {lab_pin.sym} 420 530 0 1 {name=l43 sig_type=std_logic lab=d}
C {lab_pin.sym} 420 500 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {top row B} 460 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 500 0 0 {name=MP2C L=1.5 W=25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 500 0 0 {name=l46 sig_type=std_logic lab=inm}
C {lab_pin.sym} 820 530 0 1 {name=l47 sig_type=std_logic lab=d}
C {lab_pin.sym} 820 500 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {bottom row B} 860 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MP2D L=1.5 W=25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 500 0 0 {name=l50 sig_type=std_logic lab=inm}
C {lab_pin.sym} 1220 530 0 1 {name=l51 sig_type=std_logic lab=d}
C {lab_pin.sym} 1220 500 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {bottom row B} 1260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=MPD3 L=1.5 W=12.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 700 0 0 {name=l54 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 730 0 1 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 700 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {row end dummy, off} 60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 700 0 0 {name=MPD4 L=1.5 W=12.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l57 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 700 0 0 {name=l58 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 730 0 1 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 700 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 700 0 0 {name=MPD5 L=1.5 W=12.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l61 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 700 0 0 {name=l62 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 730 0 1 {name=l63 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 700 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 700 0 0 {name=MPD6 L=1.5 W=12.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l65 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 700 0 0 {name=l66 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 730 0 1 {name=l67 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 700 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {MIRROR LOAD} -20 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MN3 L=4 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l69 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 1000 0 0 {name=l70 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 1030 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l72 sig_type=std_logic lab=vss}
T {under 0.45 V at fast, ABBA fingers} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1000 0 0 {name=MN4 L=4 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l73 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 1000 0 0 {name=l74 sig_type=std_logic lab=d}
C {lab_pin.sym} 420 1030 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l76 sig_type=std_logic lab=vss}
T {matches MN3, 1/f noise} 460 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1000 0 0 {name=MND1 L=4 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l77 sig_type=std_logic lab=d}
C {lab_pin.sym} 780 1000 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1030 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l80 sig_type=std_logic lab=vss}
T {row end dummy, off} 860 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=MND2 L=4 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l81 sig_type=std_logic lab=d}
C {lab_pin.sym} 1180 1000 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1030 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l84 sig_type=std_logic lab=vss}
T {row end dummy, off} 1260 990 0 0 0.2 0.2 {}
T {SECOND STAGE} -20 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=MN6 L=1 W=300 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l85 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1300 0 0 {name=l86 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 1330 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l88 sig_type=std_logic lab=vss}
T {Vgs equals MN3 gate} 60 1290 0 0 0.2 0.2 {}
T {COMPENSATION} 380 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 400 1300 0 0 {name=RZ W=1.41 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1270 0 1 {name=l89 sig_type=std_logic lab=x}
C {lab_pin.sym} 400 1330 0 1 {name=l90 sig_type=std_logic lab=nc}
C {lab_pin.sym} 380 1300 0 0 {name=l91 sig_type=std_logic lab=vss}
T {zero for phase margin} 460 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1300 0 0 {name=CC1 model=cap_mim_m3_1 W=16 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1270 0 1 {name=l92 sig_type=std_logic lab=nc}
C {lab_pin.sym} 800 1330 0 1 {name=l93 sig_type=std_logic lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1300 0 0 {name=CC2 model=cap_mim_m3_1 W=16 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 1 {name=l94 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1200 1330 0 1 {name=l95 sig_type=std_logic lab=out}
T {Cc in two halves, GBW 11 MHz; no MIM is drawn wider than 30 um} 860 1290 0 0 0.2 0.2 {}
T {PARK} 1580 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=MN7 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l96 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 1300 0 0 {name=l97 sig_type=std_logic lab=park}
C {lab_pin.sym} 1620 1330 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1300 0 1 {name=l99 sig_type=std_logic lab=vss}
T {MP7 is off while parked, so this only takes the Miller kick when the first stage starts, out within 6 mV} 1660 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MN8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l100 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1580 1500 0 0 {name=l101 sig_type=std_logic lab=park}
C {lab_pin.sym} 1620 1530 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1500 0 1 {name=l103 sig_type=std_logic lab=vss}
T {bus to vss while parked, so the follower wakes on a defined input; off it leaks pA into the bus at fast} 1660 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1700 0 0 {name=MP8 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1670 0 1 {name=l104 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 1700 0 0 {name=l105 sig_type=std_logic lab=park}
C {lab_pin.sym} 1620 1730 0 1 {name=l106 sig_type=std_logic lab=stage2_gate}
C {lab_pin.sym} 1620 1700 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {lvt, because ib sits near 0.96 V at slow; Ron about 300 Ohm at tt keeps MP7 on the stiff ib node, and L 0.5 keeps its leakage while parked to 0.5 uA at fast} 1660 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1900 0 0 {name=MP9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1870 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1900 0 0 {name=l109 sig_type=std_logic lab=park_b}
C {lab_pin.sym} 1620 1930 0 1 {name=l110 sig_type=std_logic lab=stage2_gate}
C {lab_pin.sym} 1620 1900 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {holds MP7 off while parked; L 0.5, because L 0.15 leaks 26 nA/um at fast} 1660 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=MPI L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 1500 0 0 {name=l113 sig_type=std_logic lab=park}
C {lab_pin.sym} 2420 1530 0 1 {name=l114 sig_type=std_logic lab=park_b}
C {lab_pin.sym} 2420 1500 0 1 {name=l115 sig_type=std_logic lab=vdd}
T {park inverter; L 0.5 for the same leakage, asleep} 2460 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1700 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1670 0 1 {name=l116 sig_type=std_logic lab=park_b}
C {lab_pin.sym} 2380 1700 0 0 {name=l117 sig_type=std_logic lab=park}
C {lab_pin.sym} 2420 1730 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1700 0 1 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1900 0 0 {name=MP10 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1870 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 1900 0 0 {name=l121 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2420 1930 0 1 {name=l122 sig_type=std_logic lab=x_pull}
C {lab_pin.sym} 2420 1900 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {lifts x by 1 uA while parked, so MN6 holds out when MP7 comes back; off asleep with ib at vdd} 2460 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2100 0 0 {name=MP11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 1 {name=l124 sig_type=std_logic lab=x_pull}
C {lab_pin.sym} 2380 2100 0 0 {name=l125 sig_type=std_logic lab=park_b}
C {lab_pin.sym} 2420 2130 0 1 {name=l126 sig_type=std_logic lab=x}
C {lab_pin.sym} 2420 2100 0 1 {name=l127 sig_type=std_logic lab=vdd}
