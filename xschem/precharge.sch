v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=pre_en}
C {ipin.sym} -200 -310 0 0 {name=p4 lab=en_ss}
C {ipin.sym} -200 -280 0 0 {name=p5 lab=en_tt}
C {ipin.sym} -200 -250 0 0 {name=p6 lab=en_ff}
C {ipin.sym} -200 -220 0 0 {name=p7 lab=sel_tt}
C {ipin.sym} -200 -190 0 0 {name=p8 lab=sel_ff}
C {iopin.sym} -200 -160 0 0 {name=p9 lab=vref}
C {iopin.sym} -200 -130 0 0 {name=p10 lab=stack_ss}
C {iopin.sym} -200 -100 0 0 {name=p11 lab=stack_tt}
C {iopin.sym} -200 -70 0 0 {name=p12 lab=stack_ff}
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
C {sky130_fd_pr/pfet_01v8.sym} 60 -270 0 0 {name=M2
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
C {lab_pin.sym} 80 -300 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 40 -270 0 0 {name=l6 lab=pre_en}
C {lab_pin.sym} 80 -240 0 1 {name=l7 lab=en_b}
C {lab_pin.sym} 80 -270 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 60 -140 0 0 {name=M3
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
C {lab_pin.sym} 80 -170 0 1 {name=l9 lab=en}
C {lab_pin.sym} 40 -140 0 0 {name=l10 lab=en_b}
C {lab_pin.sym} 80 -110 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 80 -140 0 1 {name=l12 lab=vss}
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
spiceprefix=X}
C {lab_pin.sym} 80 -40 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 40 -10 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} 80 20 0 1 {name=l15 lab=en}
C {lab_pin.sym} 80 -10 0 1 {name=l16 lab=vdd}
T {bias} 300 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -400 0 0 {name=M5
W=4
L=0.5
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="supply switch, wide enough for both level pairs"}
C {lab_pin.sym} 380 -430 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 340 -400 0 0 {name=l18 lab=hold}
C {lab_pin.sym} 380 -370 0 1 {name=l19 lab=head}
C {lab_pin.sym} 380 -400 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -270 0 0 {name=M6
W=8
L=4
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
comment="lvt leaves m9 its drain voltage at ss, 1.0 v, 0 c, and 32 um2 matches the legs"}
C {lab_pin.sym} 380 -300 0 1 {name=l21 lab=head}
C {lab_pin.sym} 340 -270 0 0 {name=l22 lab=bias}
C {lab_pin.sym} 380 -240 0 1 {name=l23 lab=bias}
C {lab_pin.sym} 380 -270 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -140 0 0 {name=M7
W=8
L=4
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 380 -170 0 1 {name=l25 lab=head}
C {lab_pin.sym} 340 -140 0 0 {name=l26 lab=bias}
C {lab_pin.sym} 380 -110 0 1 {name=l27 lab=ref}
C {lab_pin.sym} 380 -140 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 -10 0 0 {name=M8
W=5
L=2
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
comment="beta multiplier in weak inversion"}
C {lab_pin.sym} 380 -40 0 1 {name=l29 lab=ref}
C {lab_pin.sym} 340 -10 0 0 {name=l30 lab=ref}
C {lab_pin.sym} 380 20 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 380 -10 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 120 0 0 {name=M9
W=40
L=2
nf=8
mult=1
ad=5.8
pd=42.32
as=7.25
ps=52.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
comment="eight times m8 sets n kt/q ln 8 across r1"}
C {lab_pin.sym} 380 90 0 1 {name=l33 lab=bias}
C {lab_pin.sym} 340 120 0 0 {name=l34 lab=ref}
C {lab_pin.sym} 380 150 0 1 {name=l35 lab=deg}
C {lab_pin.sym} 380 120 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 250 0 0 {name=R1
L=1000
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
comment="one segment, about 6 mohm, for about 7 na a unit leg at ss, 1.0 v, 0 c"}
C {lab_pin.sym} 360 220 0 0 {name=l37 lab=deg}
C {lab_pin.sym} 360 280 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 340 250 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 380 0 0 {name=M10
W=10
L=0.5
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
comment="zero-vgs floor, so no zero-current solution exists"}
C {lab_pin.sym} 380 350 0 1 {name=l40 lab=bias}
C {lab_pin.sym} 340 380 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 380 410 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 380 380 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -400 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X
comment="holds bias low while the supply rises or hold falls, which starts the loop"}
C {lab_pin.sym} 660 -430 0 0 {name=l44 lab=bias}
C {lab_pin.sym} 660 -370 0 0 {name=l45 lab=vss}
T {ff-sized level} 900 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -400 0 0 {name=M11
W=48
L=4
nf=6
mult=1
ad=6.96
pd=49.74
as=9.28
ps=66.32
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
comment="six units, so gate_ff charges in about 0.1 ms at ss, 1.0 v, 0 c"}
C {lab_pin.sym} 980 -430 0 1 {name=l46 lab=head}
C {lab_pin.sym} 940 -400 0 0 {name=l47 lab=bias}
C {lab_pin.sym} 980 -370 0 1 {name=l48 lab=gate_ff}
C {lab_pin.sym} 980 -400 0 1 {name=l49 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -270 0 0 {name=M12
W=2000
L=0.5
nf=100
mult=1
ad=290
pd=2029
as=295.8
ps=2070
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
comment="the ff-sized replica's lvt bin, 1000 um2 like m13 for a level sigma near 0.25 mv"}
C {lab_pin.sym} 980 -300 0 1 {name=l50 lab=gate_ff}
C {lab_pin.sym} 940 -270 0 0 {name=l51 lab=gate_ff}
C {lab_pin.sym} 980 -240 0 1 {name=l52 lab=pair_ff}
C {lab_pin.sym} 980 -270 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -140 0 0 {name=M13
W=3960
L=0.25
nf=198
mult=1
ad=574.2
pd=4017
as=580
ps=4058
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
comment="l 0.25 steps with the ff-sized replica over corners at 0 c, w centres pair_ff on it"}
C {lab_pin.sym} 980 -170 0 1 {name=l54 lab=pair_ff}
C {lab_pin.sym} 940 -140 0 0 {name=l55 lab=gate_ff}
C {lab_pin.sym} 980 -110 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 980 -140 0 1 {name=l57 lab=vss}
T {tt-sized level} 1200 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -400 0 0 {name=M14
W=48
L=4
nf=6
mult=1
ad=6.96
pd=49.74
as=9.28
ps=66.32
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
comment="six units, as m11"}
C {lab_pin.sym} 1280 -430 0 1 {name=l58 lab=head}
C {lab_pin.sym} 1240 -400 0 0 {name=l59 lab=bias}
C {lab_pin.sym} 1280 -370 0 1 {name=l60 lab=gate_tt}
C {lab_pin.sym} 1280 -400 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -270 0 0 {name=M15
W=2000
L=0.35
nf=100
mult=1
ad=290
pd=2029
as=295.8
ps=2070
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
comment="l 0.35 over the svt at 0.26 steps with the tt-sized replica over corners at 0 c"}
C {lab_pin.sym} 1280 -300 0 1 {name=l62 lab=gate_tt}
C {lab_pin.sym} 1240 -270 0 0 {name=l63 lab=gate_tt}
C {lab_pin.sym} 1280 -240 0 1 {name=l64 lab=pair_tt}
C {lab_pin.sym} 1280 -270 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -140 0 0 {name=M16
W=2240
L=0.26
nf=112
mult=1
ad=324.8
pd=2272
as=330.6
ps=2313
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
comment="w centres pair_tt on the tt-sized replica at 0 c"}
C {lab_pin.sym} 1280 -170 0 1 {name=l66 lab=pair_tt}
C {lab_pin.sym} 1240 -140 0 0 {name=l67 lab=gate_tt}
C {lab_pin.sym} 1280 -110 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1280 -140 0 1 {name=l69 lab=vss}
T {stack level} 1500 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -400 0 0 {name=M17
W=16
L=4
nf=2
mult=1
ad=2.32
pd=16.58
as=4.64
ps=33.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
comment="two units"}
C {lab_pin.sym} 1580 -430 0 1 {name=l70 lab=head}
C {lab_pin.sym} 1540 -400 0 0 {name=l71 lab=bias}
C {lab_pin.sym} 1580 -370 0 1 {name=l72 lab=level}
C {lab_pin.sym} 1580 -400 0 1 {name=l73 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -270 0 0 {name=M18
W=820
L=1
nf=41
mult=1
ad=121.8
pd=852.2
as=121.8
ps=852.2
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
comment="puts level between the stack nodes at 1.0 and 1.8 v, ss, 0 c"}
C {lab_pin.sym} 1580 -300 0 1 {name=l74 lab=level}
C {lab_pin.sym} 1540 -270 0 0 {name=l75 lab=level}
C {lab_pin.sym} 1580 -240 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1580 -270 0 1 {name=l77 lab=vss}
T {level select} 1800 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -400 0 0 {name=M19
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
C {lab_pin.sym} 1880 -430 0 1 {name=l78 lab=sel_ff_b}
C {lab_pin.sym} 1840 -400 0 0 {name=l79 lab=sel_ff}
C {lab_pin.sym} 1880 -370 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1880 -400 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -270 0 0 {name=M20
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
C {lab_pin.sym} 1880 -300 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1840 -270 0 0 {name=l83 lab=sel_ff}
C {lab_pin.sym} 1880 -240 0 1 {name=l84 lab=sel_ff_b}
C {lab_pin.sym} 1880 -270 0 1 {name=l85 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -140 0 0 {name=M21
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
C {lab_pin.sym} 1880 -170 0 1 {name=l86 lab=use_ff}
C {lab_pin.sym} 1840 -140 0 0 {name=l87 lab=sel_tt}
C {lab_pin.sym} 1880 -110 0 1 {name=l88 lab=select_mid}
C {lab_pin.sym} 1880 -140 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -10 0 0 {name=M22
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
C {lab_pin.sym} 1880 -40 0 1 {name=l90 lab=select_mid}
C {lab_pin.sym} 1840 -10 0 0 {name=l91 lab=sel_ff_b}
C {lab_pin.sym} 1880 20 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1880 -10 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1860 120 0 0 {name=M23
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
C {lab_pin.sym} 1880 90 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1840 120 0 0 {name=l95 lab=sel_tt}
C {lab_pin.sym} 1880 150 0 1 {name=l96 lab=use_ff}
C {lab_pin.sym} 1880 120 0 1 {name=l97 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1860 250 0 0 {name=M24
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
C {lab_pin.sym} 1880 220 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1840 250 0 0 {name=l99 lab=sel_ff_b}
C {lab_pin.sym} 1880 280 0 1 {name=l100 lab=use_ff}
C {lab_pin.sym} 1880 250 0 1 {name=l101 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1860 380 0 0 {name=M25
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
C {lab_pin.sym} 1880 350 0 1 {name=l102 lab=use_tt}
C {lab_pin.sym} 1840 380 0 0 {name=l103 lab=use_ff}
C {lab_pin.sym} 1880 410 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 1880 380 0 1 {name=l105 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -400 0 0 {name=M26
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
C {lab_pin.sym} 2180 -430 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 2140 -400 0 0 {name=l107 lab=use_ff}
C {lab_pin.sym} 2180 -370 0 1 {name=l108 lab=use_tt}
C {lab_pin.sym} 2180 -400 0 1 {name=l109 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -270 0 0 {name=M27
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
comment="ff-sized level unless sel_tt is high alone"}
C {lab_pin.sym} 2180 -300 0 1 {name=l110 lab=pair_ff}
C {lab_pin.sym} 2140 -270 0 0 {name=l111 lab=use_ff}
C {lab_pin.sym} 2180 -240 0 1 {name=l112 lab=out}
C {lab_pin.sym} 2180 -270 0 1 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -140 0 0 {name=M28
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
C {lab_pin.sym} 2180 -170 0 1 {name=l114 lab=pair_tt}
C {lab_pin.sym} 2140 -140 0 0 {name=l115 lab=use_tt}
C {lab_pin.sym} 2180 -110 0 1 {name=l116 lab=out}
C {lab_pin.sym} 2180 -140 0 1 {name=l117 lab=vss}
T {held while off} 2400 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -400 0 0 {name=M29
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
comment="holding bias low also kicks the loop at enable"}
C {lab_pin.sym} 2480 -430 0 1 {name=l118 lab=bias}
C {lab_pin.sym} 2440 -400 0 0 {name=l119 lab=hold}
C {lab_pin.sym} 2480 -370 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 2480 -400 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -270 0 0 {name=M30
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
C {lab_pin.sym} 2480 -300 0 1 {name=l122 lab=ref}
C {lab_pin.sym} 2440 -270 0 0 {name=l123 lab=hold}
C {lab_pin.sym} 2480 -240 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 2480 -270 0 1 {name=l125 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -140 0 0 {name=M31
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
C {lab_pin.sym} 2480 -170 0 1 {name=l126 lab=gate_ff}
C {lab_pin.sym} 2440 -140 0 0 {name=l127 lab=hold}
C {lab_pin.sym} 2480 -110 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 2480 -140 0 1 {name=l129 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -10 0 0 {name=M32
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
C {lab_pin.sym} 2480 -40 0 1 {name=l130 lab=pair_ff}
C {lab_pin.sym} 2440 -10 0 0 {name=l131 lab=hold}
C {lab_pin.sym} 2480 20 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 2480 -10 0 1 {name=l133 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2460 120 0 0 {name=M33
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
C {lab_pin.sym} 2480 90 0 1 {name=l134 lab=gate_tt}
C {lab_pin.sym} 2440 120 0 0 {name=l135 lab=hold}
C {lab_pin.sym} 2480 150 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 2480 120 0 1 {name=l137 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2460 250 0 0 {name=M34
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
C {lab_pin.sym} 2480 220 0 1 {name=l138 lab=pair_tt}
C {lab_pin.sym} 2440 250 0 0 {name=l139 lab=hold}
C {lab_pin.sym} 2480 280 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 2480 250 0 1 {name=l141 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2460 380 0 0 {name=M35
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
C {lab_pin.sym} 2480 350 0 1 {name=l142 lab=level}
C {lab_pin.sym} 2440 380 0 0 {name=l143 lab=hold}
C {lab_pin.sym} 2480 410 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 2480 380 0 1 {name=l145 lab=vss}
T {switches} 2700 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -400 0 0 {name=M36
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
C {lab_pin.sym} 2780 -430 0 1 {name=l146 lab=out}
C {lab_pin.sym} 2740 -400 0 0 {name=l147 lab=close}
C {lab_pin.sym} 2780 -370 0 1 {name=l148 lab=vref}
C {lab_pin.sym} 2780 -400 0 1 {name=l149 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -270 0 0 {name=M37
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
C {lab_pin.sym} 2780 -300 0 1 {name=l150 lab=level}
C {lab_pin.sym} 2740 -270 0 0 {name=l151 lab=close}
C {lab_pin.sym} 2780 -240 0 1 {name=l152 lab=stack_ss}
C {lab_pin.sym} 2780 -270 0 1 {name=l153 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -140 0 0 {name=M38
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
C {lab_pin.sym} 2780 -170 0 1 {name=l154 lab=level}
C {lab_pin.sym} 2740 -140 0 0 {name=l155 lab=close}
C {lab_pin.sym} 2780 -110 0 1 {name=l156 lab=stack_tt}
C {lab_pin.sym} 2780 -140 0 1 {name=l157 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -10 0 0 {name=M39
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
C {lab_pin.sym} 2780 -40 0 1 {name=l158 lab=level}
C {lab_pin.sym} 2740 -10 0 0 {name=l159 lab=close}
C {lab_pin.sym} 2780 20 0 1 {name=l160 lab=stack_ff}
C {lab_pin.sym} 2780 -10 0 1 {name=l161 lab=vss}
T {switch delay} 3000 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 -400 0 0 {name=M40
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
comment="ten in series into c2 hold close low until out has settled"}
C {lab_pin.sym} 3080 -430 0 1 {name=l162 lab=delay1}
C {lab_pin.sym} 3040 -400 0 0 {name=l163 lab=en_b}
C {lab_pin.sym} 3080 -370 0 1 {name=l164 lab=close}
C {lab_pin.sym} 3080 -400 0 1 {name=l165 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 -270 0 0 {name=M41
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
C {lab_pin.sym} 3080 -300 0 1 {name=l166 lab=delay2}
C {lab_pin.sym} 3040 -270 0 0 {name=l167 lab=en_b}
C {lab_pin.sym} 3080 -240 0 1 {name=l168 lab=delay1}
C {lab_pin.sym} 3080 -270 0 1 {name=l169 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 -140 0 0 {name=M42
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
C {lab_pin.sym} 3080 -170 0 1 {name=l170 lab=delay3}
C {lab_pin.sym} 3040 -140 0 0 {name=l171 lab=en_b}
C {lab_pin.sym} 3080 -110 0 1 {name=l172 lab=delay2}
C {lab_pin.sym} 3080 -140 0 1 {name=l173 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 -10 0 0 {name=M43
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
C {lab_pin.sym} 3080 -40 0 1 {name=l174 lab=delay4}
C {lab_pin.sym} 3040 -10 0 0 {name=l175 lab=en_b}
C {lab_pin.sym} 3080 20 0 1 {name=l176 lab=delay3}
C {lab_pin.sym} 3080 -10 0 1 {name=l177 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 120 0 0 {name=M44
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
C {lab_pin.sym} 3080 90 0 1 {name=l178 lab=delay5}
C {lab_pin.sym} 3040 120 0 0 {name=l179 lab=en_b}
C {lab_pin.sym} 3080 150 0 1 {name=l180 lab=delay4}
C {lab_pin.sym} 3080 120 0 1 {name=l181 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 250 0 0 {name=M45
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
C {lab_pin.sym} 3080 220 0 1 {name=l182 lab=delay6}
C {lab_pin.sym} 3040 250 0 0 {name=l183 lab=en_b}
C {lab_pin.sym} 3080 280 0 1 {name=l184 lab=delay5}
C {lab_pin.sym} 3080 250 0 1 {name=l185 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 380 0 0 {name=M46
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
C {lab_pin.sym} 3080 350 0 1 {name=l186 lab=delay7}
C {lab_pin.sym} 3040 380 0 0 {name=l187 lab=en_b}
C {lab_pin.sym} 3080 410 0 1 {name=l188 lab=delay6}
C {lab_pin.sym} 3080 380 0 1 {name=l189 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 -400 0 0 {name=M47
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
C {lab_pin.sym} 3380 -430 0 1 {name=l190 lab=delay8}
C {lab_pin.sym} 3340 -400 0 0 {name=l191 lab=en_b}
C {lab_pin.sym} 3380 -370 0 1 {name=l192 lab=delay7}
C {lab_pin.sym} 3380 -400 0 1 {name=l193 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 -270 0 0 {name=M48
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
C {lab_pin.sym} 3380 -300 0 1 {name=l194 lab=delay9}
C {lab_pin.sym} 3340 -270 0 0 {name=l195 lab=en_b}
C {lab_pin.sym} 3380 -240 0 1 {name=l196 lab=delay8}
C {lab_pin.sym} 3380 -270 0 1 {name=l197 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 -140 0 0 {name=M49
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
C {lab_pin.sym} 3380 -170 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 3340 -140 0 0 {name=l199 lab=en_b}
C {lab_pin.sym} 3380 -110 0 1 {name=l200 lab=delay9}
C {lab_pin.sym} 3380 -140 0 1 {name=l201 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -10 0 0 {name=M50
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
C {lab_pin.sym} 3380 -40 0 1 {name=l202 lab=close}
C {lab_pin.sym} 3340 -10 0 0 {name=l203 lab=en_b}
C {lab_pin.sym} 3380 20 0 1 {name=l204 lab=sink}
C {lab_pin.sym} 3380 -10 0 1 {name=l205 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3360 120 0 0 {name=M51
W=20
L=2
nf=4
mult=1
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
comment="four units, so close falls over about 30 us and the output switch takes little charge from vref"}
C {lab_pin.sym} 3380 90 0 1 {name=l206 lab=sink}
C {lab_pin.sym} 3340 120 0 0 {name=l207 lab=ref}
C {lab_pin.sym} 3380 150 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 3380 120 0 1 {name=l209 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 250 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X
comment="one plate, so the switches close about 0.1 ms after enable at ss, 1.0 v, 0 c"}
C {lab_pin.sym} 3360 220 0 0 {name=l210 lab=close}
C {lab_pin.sym} 3360 280 0 0 {name=l211 lab=vss}
T {hold} 3600 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3660 -400 0 0 {name=M52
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
C {lab_pin.sym} 3680 -430 0 1 {name=l212 lab=hold}
C {lab_pin.sym} 3640 -400 0 0 {name=l213 lab=en}
C {lab_pin.sym} 3680 -370 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 3680 -400 0 1 {name=l215 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3660 -270 0 0 {name=M53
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
C {lab_pin.sym} 3680 -300 0 1 {name=l216 lab=hold}
C {lab_pin.sym} 3640 -270 0 0 {name=l217 lab=close}
C {lab_pin.sym} 3680 -240 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 3680 -270 0 1 {name=l219 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3660 -140 0 0 {name=M54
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
C {lab_pin.sym} 3680 -170 0 1 {name=l220 lab=hold_mid}
C {lab_pin.sym} 3640 -140 0 0 {name=l221 lab=close}
C {lab_pin.sym} 3680 -110 0 1 {name=l222 lab=hold}
C {lab_pin.sym} 3680 -140 0 1 {name=l223 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3660 -10 0 0 {name=M55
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
C {lab_pin.sym} 3680 -40 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} 3640 -10 0 0 {name=l225 lab=en}
C {lab_pin.sym} 3680 20 0 1 {name=l226 lab=hold_mid}
C {lab_pin.sym} 3680 -10 0 1 {name=l227 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3660 120 0 0 {name=M56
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
comment="m51 stops with the bias, so close is held here"}
C {lab_pin.sym} 3680 90 0 1 {name=l228 lab=close}
C {lab_pin.sym} 3640 120 0 0 {name=l229 lab=hold}
C {lab_pin.sym} 3680 150 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 3680 120 0 1 {name=l231 lab=vss}
T {stacks parked while off} 3900 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3960 -400 0 0 {name=M57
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
C {lab_pin.sym} 3980 -430 0 1 {name=l232 lab=en_ss_b}
C {lab_pin.sym} 3940 -400 0 0 {name=l233 lab=en_ss}
C {lab_pin.sym} 3980 -370 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 3980 -400 0 1 {name=l235 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3960 -270 0 0 {name=M58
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
C {lab_pin.sym} 3980 -300 0 1 {name=l236 lab=vdd}
C {lab_pin.sym} 3940 -270 0 0 {name=l237 lab=en_ss}
C {lab_pin.sym} 3980 -240 0 1 {name=l238 lab=en_ss_b}
C {lab_pin.sym} 3980 -270 0 1 {name=l239 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3960 -140 0 0 {name=M59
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
comment="a disabled replica's stack goes to vss once the switches are open"}
C {lab_pin.sym} 3980 -170 0 1 {name=l240 lab=stack_ss}
C {lab_pin.sym} 3940 -140 0 0 {name=l241 lab=en_ss_b}
C {lab_pin.sym} 3980 -110 0 1 {name=l242 lab=park_ss}
C {lab_pin.sym} 3980 -140 0 1 {name=l243 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3960 -10 0 0 {name=M60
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
C {lab_pin.sym} 3980 -40 0 1 {name=l244 lab=park_ss}
C {lab_pin.sym} 3940 -10 0 0 {name=l245 lab=hold}
C {lab_pin.sym} 3980 20 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 3980 -10 0 1 {name=l247 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3960 120 0 0 {name=M61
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
C {lab_pin.sym} 3980 90 0 1 {name=l248 lab=en_tt_b}
C {lab_pin.sym} 3940 120 0 0 {name=l249 lab=en_tt}
C {lab_pin.sym} 3980 150 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 3980 120 0 1 {name=l251 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3960 250 0 0 {name=M62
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
C {lab_pin.sym} 3980 220 0 1 {name=l252 lab=vdd}
C {lab_pin.sym} 3940 250 0 0 {name=l253 lab=en_tt}
C {lab_pin.sym} 3980 280 0 1 {name=l254 lab=en_tt_b}
C {lab_pin.sym} 3980 250 0 1 {name=l255 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3960 380 0 0 {name=M63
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
C {lab_pin.sym} 3980 350 0 1 {name=l256 lab=stack_tt}
C {lab_pin.sym} 3940 380 0 0 {name=l257 lab=en_tt_b}
C {lab_pin.sym} 3980 410 0 1 {name=l258 lab=park_tt}
C {lab_pin.sym} 3980 380 0 1 {name=l259 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4260 -400 0 0 {name=M64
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
C {lab_pin.sym} 4280 -430 0 1 {name=l260 lab=park_tt}
C {lab_pin.sym} 4240 -400 0 0 {name=l261 lab=hold}
C {lab_pin.sym} 4280 -370 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 4280 -400 0 1 {name=l263 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4260 -270 0 0 {name=M65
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
C {lab_pin.sym} 4280 -300 0 1 {name=l264 lab=en_ff_b}
C {lab_pin.sym} 4240 -270 0 0 {name=l265 lab=en_ff}
C {lab_pin.sym} 4280 -240 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 4280 -270 0 1 {name=l267 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4260 -140 0 0 {name=M66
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
C {lab_pin.sym} 4280 -170 0 1 {name=l268 lab=vdd}
C {lab_pin.sym} 4240 -140 0 0 {name=l269 lab=en_ff}
C {lab_pin.sym} 4280 -110 0 1 {name=l270 lab=en_ff_b}
C {lab_pin.sym} 4280 -140 0 1 {name=l271 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4260 -10 0 0 {name=M67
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
C {lab_pin.sym} 4280 -40 0 1 {name=l272 lab=stack_ff}
C {lab_pin.sym} 4240 -10 0 0 {name=l273 lab=en_ff_b}
C {lab_pin.sym} 4280 20 0 1 {name=l274 lab=park_ff}
C {lab_pin.sym} 4280 -10 0 1 {name=l275 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4260 120 0 0 {name=M68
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
C {lab_pin.sym} 4280 90 0 1 {name=l276 lab=park_ff}
C {lab_pin.sym} 4240 120 0 0 {name=l277 lab=hold}
C {lab_pin.sym} 4280 150 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 4280 120 0 1 {name=l279 lab=vss}
