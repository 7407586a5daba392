v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=pad}
C {opin.sym} -300 -280 0 0 {name=p2 lab=in}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=vss}
T {PRIMARY DIODES} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1 model=diode_pd2nw_05v5 area=200 perim=232 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=pad}
T {eight 2 x 12.5 stripes, 1.33 A at 2 kV} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 200 0 0 {name=D2 model=diode_pw2nd_05v5 area=200 perim=232 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l3 sig_type=std_logic lab=pad}
C {lab_pin.sym} 0 230 0 1 {name=l4 sig_type=std_logic lab=vss}
T {eight 2 x 12.5 stripes, 1.33 A at 2 kV} 40 190 0 0 0.2 0.2 {}
T {SERIES RESISTOR} 260 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 100 0 0 {name=R1 W=5.73 L=51.6 model=res_high_po spiceprefix=X mult=3}
C {lab_pin.sym} 300 70 0 1 {name=l5 sig_type=std_logic lab=pad}
C {lab_pin.sym} 300 130 0 1 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 280 100 0 0 {name=l7 sig_type=std_logic lab=vss}
T {1 kOhm as three kit-width segments, 17.2 um: 1.6 mA at 2 kV is 95 uA/um} 340 90 0 0 0.2 0.2 {}
T {SECONDARY DIODES} 560 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 600 0 0 0 {name=D3 model=diode_pd2nw_05v5 area=20 perim=24 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 30 0 1 {name=l9 sig_type=std_logic lab=in}
T {10 x 2, carries R1 strike current} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 600 200 0 0 {name=D4 model=diode_pw2nd_05v5 area=20 perim=24 spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 600 230 0 1 {name=l11 sig_type=std_logic lab=vss}
T {10 x 2, carries R1 strike current} 640 190 0 0 0.2 0.2 {}
