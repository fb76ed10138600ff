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
T {subthreshold beta multiplier, i = n ut ln4 / r, about 5 na} 200 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=Mi1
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
C {lab_pin.sym} 220 130 0 0 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 220 70 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l3 sig_type=std_logic lab=osc_en}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {enable inverter} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=Mi2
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
C {lab_pin.sym} 480 70 0 0 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 480 130 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 100 0 0 {name=l7 sig_type=std_logic lab=osc_en}
C {lab_pin.sym} 480 100 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=M1
W=10
L=20
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 70 0 0 {name=l9 sig_type=std_logic lab=vb}
C {lab_pin.sym} 740 130 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 100 0 0 {name=l11 sig_type=std_logic lab=vb}
C {lab_pin.sym} 740 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {diode, four starving devices} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=M2a
W=10
L=20
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 70 0 0 {name=l13 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1000 130 0 0 {name=l14 sig_type=std_logic lab=ns}
C {lab_pin.sym} 960 100 0 0 {name=l15 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1000 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {4x m1 for ln4} 920 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=M2b
W=10
L=20
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 70 0 0 {name=l17 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1260 130 0 0 {name=l18 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1220 100 0 0 {name=l19 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1260 100 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M2c
W=10
L=20
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 70 0 0 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1520 130 0 0 {name=l22 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1480 100 0 0 {name=l23 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1520 100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 100 0 0 {name=M2d
W=10
L=20
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 70 0 0 {name=l25 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1780 130 0 0 {name=l26 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1740 100 0 0 {name=l27 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1780 100 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2020 100 0 0 {name=R1
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 2020 70 0 0 {name=l29 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2020 130 0 0 {name=l30 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2000 100 0 0 {name=l31 sig_type=std_logic lab=vss}
T {12 x 100 um, about 9 Mohm} 1960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 300 0 0 {name=R2
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 200 270 0 0 {name=l32 sig_type=std_logic lab=r1}
C {lab_pin.sym} 200 330 0 0 {name=l33 sig_type=std_logic lab=r2}
C {lab_pin.sym} 180 300 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 300 0 0 {name=R3
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 460 270 0 0 {name=l35 sig_type=std_logic lab=r2}
C {lab_pin.sym} 460 330 0 0 {name=l36 sig_type=std_logic lab=r3}
C {lab_pin.sym} 440 300 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 300 0 0 {name=R4
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 720 270 0 0 {name=l38 sig_type=std_logic lab=r3}
C {lab_pin.sym} 720 330 0 0 {name=l39 sig_type=std_logic lab=r4}
C {lab_pin.sym} 700 300 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 300 0 0 {name=R5
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 980 270 0 0 {name=l41 sig_type=std_logic lab=r4}
C {lab_pin.sym} 980 330 0 0 {name=l42 sig_type=std_logic lab=r5}
C {lab_pin.sym} 960 300 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 300 0 0 {name=R6
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1240 270 0 0 {name=l44 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1240 330 0 0 {name=l45 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1220 300 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 300 0 0 {name=R7
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1500 270 0 0 {name=l47 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1500 330 0 0 {name=l48 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1480 300 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 300 0 0 {name=R8
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1760 270 0 0 {name=l50 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1760 330 0 0 {name=l51 sig_type=std_logic lab=r8}
C {lab_pin.sym} 1740 300 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2020 300 0 0 {name=R9
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 2020 270 0 0 {name=l53 sig_type=std_logic lab=r8}
C {lab_pin.sym} 2020 330 0 0 {name=l54 sig_type=std_logic lab=r9}
C {lab_pin.sym} 2000 300 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 500 0 0 {name=R10
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 200 470 0 0 {name=l56 sig_type=std_logic lab=r9}
C {lab_pin.sym} 200 530 0 0 {name=l57 sig_type=std_logic lab=r10}
C {lab_pin.sym} 180 500 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 500 0 0 {name=R11
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 460 470 0 0 {name=l59 sig_type=std_logic lab=r10}
C {lab_pin.sym} 460 530 0 0 {name=l60 sig_type=std_logic lab=r11}
C {lab_pin.sym} 440 500 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 500 0 0 {name=R12
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 720 470 0 0 {name=l62 sig_type=std_logic lab=r11}
C {lab_pin.sym} 720 530 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 500 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 500 0 0 {name=Mp1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 530 0 0 {name=l65 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1000 470 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 500 0 0 {name=l67 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1000 500 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {1:1 mirror} 920 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 500 0 0 {name=Mp2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 530 0 0 {name=l69 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1260 470 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 500 0 0 {name=l71 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1260 500 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=Moff1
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
C {lab_pin.sym} 1520 530 0 0 {name=l73 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1520 470 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 500 0 0 {name=l75 sig_type=std_logic lab=osc_en}
C {lab_pin.sym} 1520 500 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {off: mirror gate to vdd} 1440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 500 0 0 {name=Moff2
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
C {lab_pin.sym} 1780 470 0 0 {name=l77 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1780 530 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 500 0 0 {name=l79 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1780 500 0 0 {name=l80 sig_type=std_logic lab=vss}
T {off: vb to vss} 1700 540 0 0 0.2 0.2 {}
T {start-up: st is high until vb nears its level} 200 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 500 0 0 {name=Ms1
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
C {lab_pin.sym} 2040 530 0 0 {name=l81 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2040 470 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 500 0 0 {name=l83 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2040 500 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {detector supply, on with osc_en} 1960 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=Ms2
W=0.42
L=20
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
C {lab_pin.sym} 220 730 0 0 {name=l85 sig_type=std_logic lab=pm}
C {lab_pin.sym} 220 670 0 0 {name=l86 sig_type=std_logic lab=pd}
C {lab_pin.sym} 180 700 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {weak pull-up, two in series} 140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 700 0 0 {name=Ms3
W=0.42
L=20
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
C {lab_pin.sym} 480 730 0 0 {name=l89 sig_type=std_logic lab=st}
C {lab_pin.sym} 480 670 0 0 {name=l90 sig_type=std_logic lab=pm}
C {lab_pin.sym} 440 700 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 700 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 700 0 0 {name=Ms4
W=40
L=1
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 670 0 0 {name=l93 sig_type=std_logic lab=st}
C {lab_pin.sym} 740 730 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 700 0 0 {name=l95 sig_type=std_logic lab=vb}
C {lab_pin.sym} 740 700 0 0 {name=l96 sig_type=std_logic lab=vss}
T {80x m1's density, trips below vb} 660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 700 0 0 {name=Ms5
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
C {lab_pin.sym} 1000 670 0 0 {name=l97 sig_type=std_logic lab=st}
C {lab_pin.sym} 1000 730 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 700 0 0 {name=l99 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1000 700 0 0 {name=l100 sig_type=std_logic lab=vss}
T {st low when off} 920 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 700 0 0 {name=Ms6
W=0.42
L=4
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
C {lab_pin.sym} 1260 670 0 0 {name=l101 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1260 730 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l103 sig_type=std_logic lab=st}
C {lab_pin.sym} 1260 700 0 0 {name=l104 sig_type=std_logic lab=vss}
T {start-up pull on the mirror gate} 1180 740 0 0 0.2 0.2 {}
