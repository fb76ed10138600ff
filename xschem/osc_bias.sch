v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p7 lab=vss}
C {ipin.sym} -200 -120 0 0 {name=p8 lab=osc_en}
C {opin.sym} -200 -80 0 0 {name=p9 lab=vb}
C {opin.sym} -200 -40 0 0 {name=p10 lab=vc}
C {opin.sym} -200 0 0 0 {name=p11 lab=en_b}
T {enable inverter, always on: long channels for leakage at ff, 1.8 v, 70 c} 200 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=Mi1
W=0.42
L=1
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 130 0 0 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 220 70 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l3 sig_type=std_logic lab=osc_en}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {enable inverter} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=Mi2
W=0.42
L=1
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 70 0 0 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 480 130 0 0 {name=l6 sig_type=std_logic lab=im}
C {lab_pin.sym} 440 100 0 0 {name=l7 sig_type=std_logic lab=osc_en}
C {lab_pin.sym} 480 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {stacked pull-down} 400 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=Mi3
W=0.42
L=1
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 70 0 0 {name=l9 sig_type=std_logic lab=im}
C {lab_pin.sym} 740 130 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 100 0 0 {name=l11 sig_type=std_logic lab=osc_en}
C {lab_pin.sym} 740 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {beta multiplier core, i = n ut ln4 / r, about 5 na} 200 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M1
W=1
L=20
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 0 {name=l13 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 220 330 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 300 0 0 {name=l15 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 220 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {small core settles in microseconds} 140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=M2a
W=1
L=20
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 270 0 0 {name=l17 sig_type=std_logic lab=nb}
C {lab_pin.sym} 480 330 0 0 {name=l18 sig_type=std_logic lab=ns}
C {lab_pin.sym} 440 300 0 0 {name=l19 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 480 300 0 0 {name=l20 sig_type=std_logic lab=vss}
T {4x m1 for ln4} 400 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=M2b
W=1
L=20
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 270 0 0 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 330 0 0 {name=l22 sig_type=std_logic lab=ns}
C {lab_pin.sym} 700 300 0 0 {name=l23 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 740 300 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 300 0 0 {name=M2c
W=1
L=20
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 270 0 0 {name=l25 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1000 330 0 0 {name=l26 sig_type=std_logic lab=ns}
C {lab_pin.sym} 960 300 0 0 {name=l27 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1000 300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 300 0 0 {name=M2d
W=1
L=20
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 270 0 0 {name=l29 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1260 330 0 0 {name=l30 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1220 300 0 0 {name=l31 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1260 300 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 300 0 0 {name=R1
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1500 270 0 0 {name=l33 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1500 330 0 0 {name=l34 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1480 300 0 0 {name=l35 sig_type=std_logic lab=vss}
T {12 x 100 um, about 9 Mohm} 1440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 300 0 0 {name=R2
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1760 270 0 0 {name=l36 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1760 330 0 0 {name=l37 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1740 300 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2020 300 0 0 {name=R3
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 2020 270 0 0 {name=l39 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2020 330 0 0 {name=l40 sig_type=std_logic lab=r3}
C {lab_pin.sym} 2000 300 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 500 0 0 {name=R4
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 200 470 0 0 {name=l42 sig_type=std_logic lab=r3}
C {lab_pin.sym} 200 530 0 0 {name=l43 sig_type=std_logic lab=r4}
C {lab_pin.sym} 180 500 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 500 0 0 {name=R5
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 460 470 0 0 {name=l45 sig_type=std_logic lab=r4}
C {lab_pin.sym} 460 530 0 0 {name=l46 sig_type=std_logic lab=r5}
C {lab_pin.sym} 440 500 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 500 0 0 {name=R6
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 720 470 0 0 {name=l48 sig_type=std_logic lab=r5}
C {lab_pin.sym} 720 530 0 0 {name=l49 sig_type=std_logic lab=r6}
C {lab_pin.sym} 700 500 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 500 0 0 {name=R7
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 980 470 0 0 {name=l51 sig_type=std_logic lab=r6}
C {lab_pin.sym} 980 530 0 0 {name=l52 sig_type=std_logic lab=r7}
C {lab_pin.sym} 960 500 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 500 0 0 {name=R8
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1240 470 0 0 {name=l54 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1240 530 0 0 {name=l55 sig_type=std_logic lab=r8}
C {lab_pin.sym} 1220 500 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 500 0 0 {name=R9
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1500 470 0 0 {name=l57 sig_type=std_logic lab=r8}
C {lab_pin.sym} 1500 530 0 0 {name=l58 sig_type=std_logic lab=r9}
C {lab_pin.sym} 1480 500 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 500 0 0 {name=R10
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1760 470 0 0 {name=l60 sig_type=std_logic lab=r9}
C {lab_pin.sym} 1760 530 0 0 {name=l61 sig_type=std_logic lab=r10}
C {lab_pin.sym} 1740 500 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2020 500 0 0 {name=R11
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 2020 470 0 0 {name=l63 sig_type=std_logic lab=r10}
C {lab_pin.sym} 2020 530 0 0 {name=l64 sig_type=std_logic lab=r11}
C {lab_pin.sym} 2000 500 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 700 0 0 {name=R12
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 200 670 0 0 {name=l66 sig_type=std_logic lab=r11}
C {lab_pin.sym} 200 730 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 700 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 700 0 0 {name=Mcl
W=0.42
L=1
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 670 0 0 {name=l69 sig_type=std_logic lab=ns}
C {lab_pin.sym} 480 730 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 700 0 0 {name=l71 sig_type=std_logic lab=ns}
C {lab_pin.sym} 480 700 0 0 {name=l72 sig_type=std_logic lab=vss}
T {clamp: the kit's xhigh_po voltage term turns negative past 700 v, where the solver can settle} 400 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 700 0 0 {name=Mp1
W=2
L=4
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 730 0 0 {name=l73 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 740 670 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 700 0 0 {name=l75 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 700 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {lvt keeps headroom at ss, 1.0 V} 660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 700 0 0 {name=Mp2
W=2
L=4
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1000 730 0 0 {name=l77 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1000 670 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 700 0 0 {name=l79 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1000 700 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {vb: two copies into the slow ring's own starving bins} 200 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 900 0 0 {name=Mp3a
W=2
L=4
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 930 0 0 {name=l81 sig_type=std_logic lab=vb}
C {lab_pin.sym} 220 870 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 900 0 0 {name=l83 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 900 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {about 2 na a finger} 140 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 900 0 0 {name=Mp3b
W=2
L=4
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 480 930 0 0 {name=l85 sig_type=std_logic lab=vb}
C {lab_pin.sym} 480 870 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 900 0 0 {name=l87 sig_type=std_logic lab=nb}
C {lab_pin.sym} 480 900 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 900 0 0 {name=Mo
W=100
L=0.285
nf=5
mult=1
ad=17.4
pd=121.74
as=17.4
ps=121.74
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 870 0 0 {name=l89 sig_type=std_logic lab=vb}
C {lab_pin.sym} 740 930 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 900 0 0 {name=l91 sig_type=std_logic lab=vb}
C {lab_pin.sym} 740 900 0 0 {name=l92 sig_type=std_logic lab=vss}
T {5 fingers of the svt starving device} 660 940 0 0 0.2 0.2 {}
T {vc: one copy into the cascode's own device over an svt finger} 200 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1100 0 0 {name=Mp4
W=2
L=4
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 1130 0 0 {name=l93 sig_type=std_logic lab=vc}
C {lab_pin.sym} 220 1070 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1100 0 0 {name=l95 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 1100 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 1100 0 0 {name=Mcd
W=6
L=1
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 480 1070 0 0 {name=l97 sig_type=std_logic lab=vc}
C {lab_pin.sym} 480 1130 0 0 {name=l98 sig_type=std_logic lab=vm}
C {lab_pin.sym} 440 1100 0 0 {name=l99 sig_type=std_logic lab=vc}
C {lab_pin.sym} 480 1100 0 0 {name=l100 sig_type=std_logic lab=vss}
T {three ring cascodes wide} 400 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1100 0 0 {name=Mvd
W=40
L=0.285
nf=2
mult=1
ad=5.8
pd=40.58
as=11.6
ps=81.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1070 0 0 {name=l101 sig_type=std_logic lab=vm}
C {lab_pin.sym} 740 1130 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1100 0 0 {name=l103 sig_type=std_logic lab=vm}
C {lab_pin.sym} 740 1100 0 0 {name=l104 sig_type=std_logic lab=vss}
T {two svt starving fingers} 660 1140 0 0 0.2 0.2 {}
T {off: every node held} 200 1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=Moff1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1330 0 0 {name=l105 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 1270 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1300 0 0 {name=l107 sig_type=std_logic lab=osc_en}
C {lab_pin.sym} 220 1300 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {mirror gate to vdd} 140 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1300 0 0 {name=Moff2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 1270 0 0 {name=l109 sig_type=std_logic lab=vb}
C {lab_pin.sym} 480 1330 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1300 0 0 {name=l111 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 480 1300 0 0 {name=l112 sig_type=std_logic lab=vss}
T {vb to vss} 400 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=Moff3
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1270 0 0 {name=l113 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 740 1330 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1300 0 0 {name=l115 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 740 1300 0 0 {name=l116 sig_type=std_logic lab=vss}
T {core gate to vss} 660 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1300 0 0 {name=Moff4
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 1270 0 0 {name=l117 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1000 1330 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1300 0 0 {name=l119 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1000 1300 0 0 {name=l120 sig_type=std_logic lab=vss}
T {vc to vss, cascodes off} 920 1340 0 0 0.2 0.2 {}
T {start-up latch: st is set while off and cleared once vb is near its level} 200 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=Mpre
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1530 0 0 {name=l121 sig_type=std_logic lab=st}
C {lab_pin.sym} 220 1470 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1500 0 0 {name=l123 sig_type=std_logic lab=osc_en}
C {lab_pin.sym} 220 1500 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {sets st while off} 140 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1500 0 0 {name=Mip
W=0.42
L=1
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 1530 0 0 {name=l125 sig_type=std_logic lab=stb}
C {lab_pin.sym} 480 1470 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1500 0 0 {name=l127 sig_type=std_logic lab=st}
C {lab_pin.sym} 480 1500 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1500 0 0 {name=Min
W=0.42
L=1
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1470 0 0 {name=l129 sig_type=std_logic lab=stb}
C {lab_pin.sym} 740 1530 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1500 0 0 {name=l131 sig_type=std_logic lab=st}
C {lab_pin.sym} 740 1500 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 1500 0 0 {name=Mkc
W=1
L=8
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1000 1530 0 0 {name=l133 sig_type=std_logic lab=kp}
C {lab_pin.sym} 1000 1470 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 1500 0 0 {name=l135 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1000 1500 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {keeper, 1/4 of the mirror current} 920 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1500 0 0 {name=Mks
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 1530 0 0 {name=l137 sig_type=std_logic lab=st}
C {lab_pin.sym} 1260 1470 0 0 {name=l138 sig_type=std_logic lab=kp}
C {lab_pin.sym} 1220 1500 0 0 {name=l139 sig_type=std_logic lab=stb}
C {lab_pin.sym} 1260 1500 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {keeper off once cleared} 1180 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=Mdet
W=40
L=0.285
nf=2
mult=1
ad=5.8
pd=40.58
as=11.6
ps=81.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1470 0 0 {name=l141 sig_type=std_logic lab=st}
C {lab_pin.sym} 1520 1530 0 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1500 0 0 {name=l143 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1520 1500 0 0 {name=l144 sig_type=std_logic lab=vss}
T {two diode fingers: clears st 40 mv below vb} 1440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1500 0 0 {name=Mh
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 1470 0 0 {name=l145 sig_type=std_logic lab=st}
C {lab_pin.sym} 1780 1530 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 1500 0 0 {name=l147 sig_type=std_logic lab=stb}
C {lab_pin.sym} 1780 1500 0 0 {name=l148 sig_type=std_logic lab=vss}
T {holds st low, weak so that mpre sets st when off} 1700 1540 0 0 0.2 0.2 {}
T {start pull on the mirror gate, limited by 16 long devices that are always on} 200 1640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1700 0 0 {name=Msw
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1670 0 0 {name=l149 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 1730 0 0 {name=l150 sig_type=std_logic lab=pa}
C {lab_pin.sym} 180 1700 0 0 {name=l151 sig_type=std_logic lab=osc_en}
C {lab_pin.sym} 220 1700 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 1700 0 0 {name=Mst
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 1670 0 0 {name=l153 sig_type=std_logic lab=pa}
C {lab_pin.sym} 480 1730 0 0 {name=l154 sig_type=std_logic lab=pb}
C {lab_pin.sym} 440 1700 0 0 {name=l155 sig_type=std_logic lab=st}
C {lab_pin.sym} 480 1700 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1700 0 0 {name=Msl1
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1670 0 0 {name=l157 sig_type=std_logic lab=pb}
C {lab_pin.sym} 740 1730 0 0 {name=l158 sig_type=std_logic lab=q1}
C {lab_pin.sym} 700 1700 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1700 0 0 {name=l160 sig_type=std_logic lab=vss}
T {keeps every node of the stack tied} 660 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1700 0 0 {name=Msl2
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 1670 0 0 {name=l161 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1000 1730 0 0 {name=l162 sig_type=std_logic lab=q2}
C {lab_pin.sym} 960 1700 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1700 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1700 0 0 {name=Msl3
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 1670 0 0 {name=l165 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1260 1730 0 0 {name=l166 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1220 1700 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1700 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1700 0 0 {name=Msl4
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1670 0 0 {name=l169 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1520 1730 0 0 {name=l170 sig_type=std_logic lab=q4}
C {lab_pin.sym} 1480 1700 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1700 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1700 0 0 {name=Msl5
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 1670 0 0 {name=l173 sig_type=std_logic lab=q4}
C {lab_pin.sym} 1780 1730 0 0 {name=l174 sig_type=std_logic lab=q5}
C {lab_pin.sym} 1740 1700 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1700 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1700 0 0 {name=Msl6
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2040 1670 0 0 {name=l177 sig_type=std_logic lab=q5}
C {lab_pin.sym} 2040 1730 0 0 {name=l178 sig_type=std_logic lab=q6}
C {lab_pin.sym} 2000 1700 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 1700 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1900 0 0 {name=Msl7
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1870 0 0 {name=l181 sig_type=std_logic lab=q6}
C {lab_pin.sym} 220 1930 0 0 {name=l182 sig_type=std_logic lab=q7}
C {lab_pin.sym} 180 1900 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1900 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 1900 0 0 {name=Msl8
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 1870 0 0 {name=l185 sig_type=std_logic lab=q7}
C {lab_pin.sym} 480 1930 0 0 {name=l186 sig_type=std_logic lab=q8}
C {lab_pin.sym} 440 1900 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1900 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1900 0 0 {name=Msl9
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1870 0 0 {name=l189 sig_type=std_logic lab=q8}
C {lab_pin.sym} 740 1930 0 0 {name=l190 sig_type=std_logic lab=q9}
C {lab_pin.sym} 700 1900 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1900 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1900 0 0 {name=Msl10
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 1870 0 0 {name=l193 sig_type=std_logic lab=q9}
C {lab_pin.sym} 1000 1930 0 0 {name=l194 sig_type=std_logic lab=q10}
C {lab_pin.sym} 960 1900 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1900 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1900 0 0 {name=Msl11
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 1870 0 0 {name=l197 sig_type=std_logic lab=q10}
C {lab_pin.sym} 1260 1930 0 0 {name=l198 sig_type=std_logic lab=q11}
C {lab_pin.sym} 1220 1900 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1900 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1900 0 0 {name=Msl12
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1870 0 0 {name=l201 sig_type=std_logic lab=q11}
C {lab_pin.sym} 1520 1930 0 0 {name=l202 sig_type=std_logic lab=q12}
C {lab_pin.sym} 1480 1900 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1900 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1900 0 0 {name=Msl13
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 1870 0 0 {name=l205 sig_type=std_logic lab=q12}
C {lab_pin.sym} 1780 1930 0 0 {name=l206 sig_type=std_logic lab=q13}
C {lab_pin.sym} 1740 1900 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1900 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1900 0 0 {name=Msl14
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2040 1870 0 0 {name=l209 sig_type=std_logic lab=q13}
C {lab_pin.sym} 2040 1930 0 0 {name=l210 sig_type=std_logic lab=q14}
C {lab_pin.sym} 2000 1900 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 1900 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2100 0 0 {name=Msl15
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 2070 0 0 {name=l213 sig_type=std_logic lab=q14}
C {lab_pin.sym} 220 2130 0 0 {name=l214 sig_type=std_logic lab=q15}
C {lab_pin.sym} 180 2100 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2100 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 2100 0 0 {name=Msl16
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 2070 0 0 {name=l217 sig_type=std_logic lab=q15}
C {lab_pin.sym} 480 2130 0 0 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2100 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 2100 0 0 {name=l220 sig_type=std_logic lab=vss}
