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
L 7 -60 -20 -40 -20 {}
L 7 -60 20 -40 20 {}
L 7 40 0 60 0 {}
L 7 -20 40 -20 60 {}
L 7 0 -60 0 -40 {}
L 7 20 40 20 60 {}
L 7 0 40 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inp dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=inm dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -22.5 57.5 -17.5 62.5 {name=ib dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=park dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
T {+} -35 -25 0 0 0.2 0.2 {}
T {-} -35 15 0 0 0.2 0.2 {}
T {out} 35 -5 0 1 0.2 0.2 {}
T {ib} -25 25 0 0 0.2 0.2 {}
T {park} -10 12 0 0 0.2 0.2 {}
T {vdd} 5 -35 0 0 0.2 0.2 {}
T {vss} 15 25 0 0 0.2 0.2 {}
T {@symname} -40 -60 0 0 0.25 0.25 {}
T {@name} -40 65 0 0 0.25 0.25 {}
