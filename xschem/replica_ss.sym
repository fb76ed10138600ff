v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 7 -80 -40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 0 -60 0 {}
L 7 60 0 80 0 {}
L 7 -80 40 -60 40 {}
L 7 60 20 80 20 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vdd dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vddf dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=stack dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
T {vdd} -55 -45 0 0 0.2 0.2 {}
T {vddf} -55 -25 0 0 0.2 0.2 {}
T {en} -55 -5 0 0 0.2 0.2 {}
T {out} 55 -5 0 1 0.2 0.2 {}
T {stack} 55 15 0 1 0.2 0.2 {}
T {vss} -55 35 0 0 0.2 0.2 {}
T {@symname} -30 -80 0 0 0.25 0.25 {}
T {@name} -30 65 0 0 0.2 0.2 {}
