v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 7 -80 -60 -60 -60 {}
L 7 -80 -30 -60 -30 {}
L 7 -80 -10 -60 -10 {}
L 7 -80 10 -60 10 {}
L 7 -80 50 -60 50 {}
L 7 -80 70 -60 70 {}
L 7 60 0 80 0 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=tp dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=drive0 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=drive1 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=drive2 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=ib dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=pd dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {tp} -55 -65 0 0 0.2 0.2 {}
T {drive0} -55 -35 0 0 0.2 0.2 {}
T {drive1} -55 -15 0 0 0.2 0.2 {}
T {drive2} -55 5 0 0 0.2 0.2 {}
T {ib} -55 45 0 0 0.2 0.2 {}
T {pd} -55 65 0 0 0.2 0.2 {}
T {out} 55 -5 0 1 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.2 0.2 {}
T {vss} 5 65 0 0 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.25 0.25 {}
T {@name} -60 85 0 0 0.25 0.25 {}
