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
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {second stage 10x} 860 -10 0 0 0.2 0.2 {}
T {INPUT PAIR} -20 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MP1A L=1.5 W=50 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 330 0 1 {name=l15 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {gm/Id 16, inp half} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MP1B L=1.5 W=50 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 300 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 330 0 1 {name=l19 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {other half, ABBA} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MP2A L=1.5 W=50 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 300 0 0 {name=l22 sig_type=std_logic lab=inm}
C {lab_pin.sym} 820 330 0 1 {name=l23 sig_type=std_logic lab=d}
C {lab_pin.sym} 820 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {gm/Id 16, inm half} 860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MP2B L=1.5 W=50 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 300 0 0 {name=l26 sig_type=std_logic lab=inm}
C {lab_pin.sym} 1220 330 0 1 {name=l27 sig_type=std_logic lab=d}
C {lab_pin.sym} 1220 300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {other half, ABBA} 1260 290 0 0 0.2 0.2 {}
T {MIRROR LOAD} -20 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MN3 L=4 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l29 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 600 0 0 {name=l30 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 630 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l32 sig_type=std_logic lab=vss}
T {under 0.45 V at fast} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MN4 L=4 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l33 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 600 0 0 {name=l34 sig_type=std_logic lab=d}
C {lab_pin.sym} 420 630 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l36 sig_type=std_logic lab=vss}
T {matches MN3, 1/f noise} 460 590 0 0 0.2 0.2 {}
T {SECOND STAGE} 780 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MN6 L=1 W=300 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 600 0 0 {name=l38 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 630 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l40 sig_type=std_logic lab=vss}
T {Vgs equals MN3 gate} 860 590 0 0 0.2 0.2 {}
T {COMPENSATION} 1180 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RZ W=1.41 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 1 {name=l41 sig_type=std_logic lab=x}
C {lab_pin.sym} 1200 630 0 1 {name=l42 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1180 600 0 0 {name=l43 sig_type=std_logic lab=vss}
T {zero for phase margin} 1260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=CC model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l44 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1200 830 0 1 {name=l45 sig_type=std_logic lab=out}
T {GBW 11 MHz} 1260 790 0 0 0.2 0.2 {}
T {WIRE LOADS} -20 780 0 0 0.3 0.3 {}
C {capa.sym} 0 900 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 870 0 1 {name=l46 sig_type=std_logic lab=ib}
C {lab_pin.sym} 0 930 0 1 {name=l47 sig_type=std_logic lab=vss}
C {capa.sym} 200 900 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 870 0 1 {name=l48 sig_type=std_logic lab=tail}
C {lab_pin.sym} 200 930 0 1 {name=l49 sig_type=std_logic lab=vss}
C {capa.sym} 400 900 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 870 0 1 {name=l50 sig_type=std_logic lab=x}
C {lab_pin.sym} 400 930 0 1 {name=l51 sig_type=std_logic lab=vss}
C {capa.sym} 600 900 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 870 0 1 {name=l52 sig_type=std_logic lab=d}
C {lab_pin.sym} 600 930 0 1 {name=l53 sig_type=std_logic lab=vss}
C {capa.sym} 800 900 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 870 0 1 {name=l54 sig_type=std_logic lab=nc}
C {lab_pin.sym} 800 930 0 1 {name=l55 sig_type=std_logic lab=vss}
T {wire loads, removed when drawn} -20 960 0 0 0.2 0.2 {}
