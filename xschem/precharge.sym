v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 7 -80 -80 -60 -80 {}
L 7 -80 80 -60 80 {}
L 7 -80 -40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 0 -60 0 {}
L 7 -80 20 -60 20 {}
L 7 -80 40 -60 40 {}
L 7 -80 60 -60 60 {}
L 7 60 -60 80 -60 {}
L 7 60 0 80 0 {}
L 7 60 20 80 20 {}
L 7 60 40 80 40 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vdd dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=pre_en dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=en_ss dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=en_tt dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=en_ff dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=sel_tt dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=sel_ff dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=vref dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=stack_ss dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=stack_tt dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=stack_ff dir=inout}
T {vdd} -55 -85 0 0 0.2 0.2 {}
T {vss} -55 75 0 0 0.2 0.2 {}
T {pre_en} -55 -45 0 0 0.2 0.2 {}
T {en_ss} -55 -25 0 0 0.2 0.2 {}
T {en_tt} -55 -5 0 0 0.2 0.2 {}
T {en_ff} -55 15 0 0 0.2 0.2 {}
T {sel_tt} -55 35 0 0 0.2 0.2 {}
T {sel_ff} -55 55 0 0 0.2 0.2 {}
T {vref} 55 -65 0 1 0.2 0.2 {}
T {stack_ss} 55 -5 0 1 0.2 0.2 {}
T {stack_tt} 55 15 0 1 0.2 0.2 {}
T {stack_ff} 55 35 0 1 0.2 0.2 {}
T {@symname} -30 -120 0 0 0.25 0.25 {}
T {@name} -30 105 0 0 0.2 0.2 {}
