v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 7 -60 0 -40 0 {}
L 7 40 -20 60 -20 {}
L 7 40 20 60 20 {}
L 7 40 0 60 0 {}
L 7 -60 20 -40 20 {}
L 7 0 -60 0 -40 {}
L 7 0 40 0 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=ibias dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=ibuf dir=out}
B 5 57.5 17.5 62.5 22.5 {name=idrv dir=out}
B 5 57.5 -2.5 62.5 2.5 {name=ilo dir=out}
B 5 -62.5 17.5 -57.5 22.5 {name=pd dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {ibias} -35 -5 0 0 0.2 0.2 {}
T {ibuf} 35 -25 0 1 0.2 0.2 {}
T {idrv} 35 15 0 1 0.2 0.2 {}
T {ilo} 35 -5 0 1 0.2 0.2 {}
T {pd} -35 15 0 0 0.2 0.2 {}
T {vdd} 5 -35 0 0 0.2 0.2 {}
T {vss} 5 25 0 0 0.2 0.2 {}
T {@symname} -40 -60 0 0 0.25 0.25 {}
T {@name} -40 45 0 0 0.25 0.25 {}
