v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=pre_en}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=vref}
C {iopin.sym} -200 -220 0 0 {name=p7 lab=stack_ss}
C {iopin.sym} -200 -190 0 0 {name=p8 lab=stack_tt}
C {iopin.sym} -200 -160 0 0 {name=p9 lab=stack_ff}
T {enable} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -400 0 0 {name=M1
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
comment="long channel for leakage at ff 70 c"}
C {lab_pin.sym} 80 -430 0 1 {name=l1 lab=en_b}
C {lab_pin.sym} 40 -400 0 0 {name=l2 lab=pre_en}
C {lab_pin.sym} 80 -370 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 80 -400 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 60 -10 0 0 {name=M4
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="long channel for leakage at ff 70 c"}
C {lab_pin.sym} 80 -40 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 40 -10 0 0 {name=l14 lab=pre_en}
C {lab_pin.sym} 80 20 0 1 {name=l15 lab=en_b}
C {lab_pin.sym} 80 -10 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 -270 0 0 {name=M7
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 380 -300 0 1 {name=l25 lab=en}
C {lab_pin.sym} 340 -270 0 0 {name=l26 lab=en_b}
C {lab_pin.sym} 380 -240 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 380 -270 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 -140 0 0 {name=M8
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="long channel for leakage at ff 70 c"}
C {lab_pin.sym} 380 -170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 340 -140 0 0 {name=l30 lab=en_b}
C {lab_pin.sym} 380 -110 0 1 {name=l31 lab=en}
C {lab_pin.sym} 380 -140 0 1 {name=l32 lab=vdd}
T {bias mirror} 300 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -10 0 0 {name=M9
W=2
L=0.5
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="supply switch of the bias"}
C {lab_pin.sym} 380 -40 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 340 -10 0 0 {name=l34 lab=hold}
C {lab_pin.sym} 380 20 0 1 {name=l35 lab=head}
C {lab_pin.sym} 380 -10 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 120 0 0 {name=M10
W=2
L=1
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="mirror input; its mismatch does not reach out"}
C {lab_pin.sym} 380 90 0 1 {name=l37 lab=head}
C {lab_pin.sym} 340 120 0 0 {name=l38 lab=bias}
C {lab_pin.sym} 380 150 0 1 {name=l39 lab=bias}
C {lab_pin.sym} 380 120 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 -400 0 0 {name=M11
W=20
L=1
nf=10
mult=1
ad=2.9
pd=22.9
as=3.48
ps=27.48
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="ten times the input, feeds the output pair"}
C {lab_pin.sym} 680 -430 0 1 {name=l41 lab=head}
C {lab_pin.sym} 640 -400 0 0 {name=l42 lab=bias}
C {lab_pin.sym} 680 -370 0 1 {name=l43 lab=gate}
C {lab_pin.sym} 680 -400 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 -270 0 0 {name=M12
W=10
L=1
nf=5
mult=1
ad=1.74
pd=13.74
as=1.74
ps=13.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="five times the input, feeds the stack level"}
C {lab_pin.sym} 680 -300 0 1 {name=l45 lab=head}
C {lab_pin.sym} 640 -270 0 0 {name=l46 lab=bias}
C {lab_pin.sym} 680 -240 0 1 {name=l47 lab=level}
C {lab_pin.sym} 680 -270 0 1 {name=l48 lab=vdd}
T {bias sinks} 600 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -140 0 0 {name=M13
W=940
L=0.5
nf=47
mult=1
ad=139.2
pd=973.92
as=139.2
ps=973.92
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
comment="gate at out: about 16 times its zero-vgs current"}
C {lab_pin.sym} 680 -170 0 1 {name=l49 lab=bias}
C {lab_pin.sym} 640 -140 0 0 {name=l50 lab=out}
C {lab_pin.sym} 680 -110 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 680 -140 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -10 0 0 {name=M14
W=3000
L=0.5
nf=150
mult=1
ad=435
pd=3043.5
as=440.8
ps=3084.08
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
comment="zero-vgs floor so the bias starts at a third of its final current"}
C {lab_pin.sym} 680 -40 0 1 {name=l53 lab=bias}
C {lab_pin.sym} 640 -10 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 680 20 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 680 -10 0 1 {name=l56 lab=vss}
T {output pair} 600 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 120 0 0 {name=M15
W=2100
L=1
nf=105
mult=1
ad=307.4
pd=2150.74
as=307.4
ps=2150.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
comment="about 120 times the squares of m16 sets out near 89 mv at 0 c"}
C {lab_pin.sym} 680 90 0 1 {name=l57 lab=gate}
C {lab_pin.sym} 640 120 0 0 {name=l58 lab=gate}
C {lab_pin.sym} 680 150 0 1 {name=l59 lab=out}
C {lab_pin.sym} 680 120 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -400 0 0 {name=M16
W=70
L=4
nf=7
mult=1
ad=11.6
pd=82.32
as=11.6
ps=82.32
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
comment="280 um2 keeps the level mismatch near 0.3 mv sigma"}
C {lab_pin.sym} 980 -430 0 1 {name=l61 lab=out}
C {lab_pin.sym} 940 -400 0 0 {name=l62 lab=gate}
C {lab_pin.sym} 980 -370 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 980 -400 0 1 {name=l64 lab=vss}
T {stack level} 900 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -270 0 0 {name=M17
W=190
L=1
nf=19
mult=1
ad=29
pd=205.8
as=29
ps=205.8
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
comment="puts level at the ss and tt stack node at 0 c"}
C {lab_pin.sym} 980 -300 0 1 {name=l65 lab=level}
C {lab_pin.sym} 940 -270 0 0 {name=l66 lab=level}
C {lab_pin.sym} 980 -240 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 980 -270 0 1 {name=l68 lab=vss}
T {held while off} 900 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -140 0 0 {name=M18
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
comment="holds bias low while off, which also kicks the mirror on at enable"}
C {lab_pin.sym} 980 -170 0 1 {name=l69 lab=bias}
C {lab_pin.sym} 940 -140 0 0 {name=l70 lab=hold}
C {lab_pin.sym} 980 -110 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 980 -140 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -10 0 0 {name=M19
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 -40 0 1 {name=l73 lab=gate}
C {lab_pin.sym} 940 -10 0 0 {name=l74 lab=hold}
C {lab_pin.sym} 980 20 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 980 -10 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 120 0 0 {name=M20
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 90 0 1 {name=l77 lab=out}
C {lab_pin.sym} 940 120 0 0 {name=l78 lab=hold}
C {lab_pin.sym} 980 150 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 980 120 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -400 0 0 {name=M21
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 -430 0 1 {name=l81 lab=level}
C {lab_pin.sym} 1240 -400 0 0 {name=l82 lab=hold}
C {lab_pin.sym} 1280 -370 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1280 -400 0 1 {name=l84 lab=vss}
T {switches} 1200 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -270 0 0 {name=M22
W=0.42
L=1
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
comment="minimum width cut-off switch, long for leakage into vref"}
C {lab_pin.sym} 1280 -300 0 1 {name=l85 lab=out}
C {lab_pin.sym} 1240 -270 0 0 {name=l86 lab=close}
C {lab_pin.sym} 1280 -240 0 1 {name=l87 lab=vref}
C {lab_pin.sym} 1280 -270 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -140 0 0 {name=M23
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 -170 0 1 {name=l89 lab=level}
C {lab_pin.sym} 1240 -140 0 0 {name=l90 lab=close}
C {lab_pin.sym} 1280 -110 0 1 {name=l91 lab=stack_ss}
C {lab_pin.sym} 1280 -140 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -10 0 0 {name=M24
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 -40 0 1 {name=l93 lab=level}
C {lab_pin.sym} 1240 -10 0 0 {name=l94 lab=close}
C {lab_pin.sym} 1280 20 0 1 {name=l95 lab=stack_tt}
C {lab_pin.sym} 1280 -10 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 120 0 0 {name=M25
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 90 0 1 {name=l97 lab=level}
C {lab_pin.sym} 1240 120 0 0 {name=l98 lab=close}
C {lab_pin.sym} 1280 150 0 1 {name=l99 lab=stack_ff}
C {lab_pin.sym} 1280 120 0 1 {name=l100 lab=vss}
T {switch delay} 1500 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -400 0 0 {name=M26
W=0.42
L=20
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
comment="ten in series into c1 and c2 hold close low until out has settled"}
C {lab_pin.sym} 1580 -430 0 1 {name=l101 lab=delay1}
C {lab_pin.sym} 1540 -400 0 0 {name=l102 lab=en_b}
C {lab_pin.sym} 1580 -370 0 1 {name=l103 lab=close}
C {lab_pin.sym} 1580 -400 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -270 0 0 {name=M27
W=0.42
L=20
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 1 {name=l105 lab=delay2}
C {lab_pin.sym} 1540 -270 0 0 {name=l106 lab=en_b}
C {lab_pin.sym} 1580 -240 0 1 {name=l107 lab=delay1}
C {lab_pin.sym} 1580 -270 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -140 0 0 {name=M28
W=0.42
L=20
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1580 -170 0 1 {name=l109 lab=delay3}
C {lab_pin.sym} 1540 -140 0 0 {name=l110 lab=en_b}
C {lab_pin.sym} 1580 -110 0 1 {name=l111 lab=delay2}
C {lab_pin.sym} 1580 -140 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -10 0 0 {name=M29
W=0.42
L=20
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1580 -40 0 1 {name=l113 lab=delay4}
C {lab_pin.sym} 1540 -10 0 0 {name=l114 lab=en_b}
C {lab_pin.sym} 1580 20 0 1 {name=l115 lab=delay3}
C {lab_pin.sym} 1580 -10 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 120 0 0 {name=M30
W=0.42
L=20
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1580 90 0 1 {name=l117 lab=delay5}
C {lab_pin.sym} 1540 120 0 0 {name=l118 lab=en_b}
C {lab_pin.sym} 1580 150 0 1 {name=l119 lab=delay4}
C {lab_pin.sym} 1580 120 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -400 0 0 {name=M31
W=0.42
L=20
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1880 -430 0 1 {name=l121 lab=delay6}
C {lab_pin.sym} 1840 -400 0 0 {name=l122 lab=en_b}
C {lab_pin.sym} 1880 -370 0 1 {name=l123 lab=delay5}
C {lab_pin.sym} 1880 -400 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -270 0 0 {name=M32
W=0.42
L=20
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1880 -300 0 1 {name=l125 lab=delay7}
C {lab_pin.sym} 1840 -270 0 0 {name=l126 lab=en_b}
C {lab_pin.sym} 1880 -240 0 1 {name=l127 lab=delay6}
C {lab_pin.sym} 1880 -270 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -140 0 0 {name=M33
W=0.42
L=20
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1880 -170 0 1 {name=l129 lab=delay8}
C {lab_pin.sym} 1840 -140 0 0 {name=l130 lab=en_b}
C {lab_pin.sym} 1880 -110 0 1 {name=l131 lab=delay7}
C {lab_pin.sym} 1880 -140 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -10 0 0 {name=M34
W=0.42
L=20
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1880 -40 0 1 {name=l133 lab=delay9}
C {lab_pin.sym} 1840 -10 0 0 {name=l134 lab=en_b}
C {lab_pin.sym} 1880 20 0 1 {name=l135 lab=delay8}
C {lab_pin.sym} 1880 -10 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 120 0 0 {name=M35
W=0.42
L=20
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1880 90 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1840 120 0 0 {name=l138 lab=en_b}
C {lab_pin.sym} 1880 150 0 1 {name=l139 lab=delay9}
C {lab_pin.sym} 1880 120 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -400 0 0 {name=M36
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2180 -430 0 1 {name=l141 lab=close}
C {lab_pin.sym} 2140 -400 0 0 {name=l142 lab=en_b}
C {lab_pin.sym} 2180 -370 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2180 -400 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 -240 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X
comment="one plate, so the switches close well before selection, 0.3 ms after reset at ss, 1.0 v, 0 c"}
C {lab_pin.sym} 2160 -270 0 0 {name=l145 lab=close}
C {lab_pin.sym} 2160 -210 0 0 {name=l146 lab=vss}
T {hold} 1500 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 0 {name=M37
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l147 lab=hold}
C {lab_pin.sym} 1540 300 0 0 {name=l148 lab=en}
C {lab_pin.sym} 1580 330 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1580 300 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1860 300 0 0 {name=M38
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
comment="out stays driven until the switches have opened"}
C {lab_pin.sym} 1880 270 0 1 {name=l151 lab=hold}
C {lab_pin.sym} 1840 300 0 0 {name=l152 lab=close}
C {lab_pin.sym} 1880 330 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1880 300 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 300 0 0 {name=M39
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="weak, so hold rises only once close is well below the switch threshold"}
C {lab_pin.sym} 2180 270 0 1 {name=l155 lab=hold_mid}
C {lab_pin.sym} 2140 300 0 0 {name=l156 lab=close}
C {lab_pin.sym} 2180 330 0 1 {name=l157 lab=hold}
C {lab_pin.sym} 2180 300 0 1 {name=l158 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2160 430 0 0 {name=M40
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2180 400 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 2140 430 0 0 {name=l160 lab=en}
C {lab_pin.sym} 2180 460 0 1 {name=l161 lab=hold_mid}
C {lab_pin.sym} 2180 430 0 1 {name=l162 lab=vdd}
