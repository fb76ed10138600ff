v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p7 lab=vss}
C {ipin.sym} -200 -120 0 0 {name=p8 lab=vb}
C {ipin.sym} -200 -80 0 0 {name=p9 lab=vc}
C {ipin.sym} -200 -40 0 0 {name=p10 lab=osc_en}
C {ipin.sym} -200 0 0 0 {name=p11 lab=en_b}
C {opin.sym} -200 40 0 0 {name=p12 lab=clk}
T {starved stages: only the fall is starved, the rise is a strong pull-up} 200 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=Mp1
W=24
L=0.2
nf=2
mult=1
ad=3.48
pd=24.58
as=6.96
ps=49.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 130 0 0 {name=l1 sig_type=std_logic lab=a1}
C {lab_pin.sym} 220 70 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l3 sig_type=std_logic lab=a9}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {wide: unstarved rise under 3 ns at ss, 1.0 v, 0 c} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 100 0 0 {name=Mc1
W=2
L=1
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 480 70 0 0 {name=l5 sig_type=std_logic lab=a1}
C {lab_pin.sym} 480 130 0 0 {name=l6 sig_type=std_logic lab=d1}
C {lab_pin.sym} 440 100 0 0 {name=l7 sig_type=std_logic lab=vc}
C {lab_pin.sym} 480 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {cascode holds the starving drain} 400 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=Ms1
W=480
L=0.285
nf=24
mult=1
ad=69.6
pd=486.96
as=75.4
ps=527.54
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 70 0 0 {name=l9 sig_type=std_logic lab=d1}
C {lab_pin.sym} 740 130 0 0 {name=l10 sig_type=std_logic lab=s1}
C {lab_pin.sym} 700 100 0 0 {name=l11 sig_type=std_logic lab=vb}
C {lab_pin.sym} 740 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {replica_tt bins, 20 um fingers} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=Mn1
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
C {lab_pin.sym} 1000 70 0 0 {name=l13 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1000 130 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 100 0 0 {name=l15 sig_type=std_logic lab=a9}
C {lab_pin.sym} 1000 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {switch below, so its charge goes to vss} 920 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=Mh1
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
C {lab_pin.sym} 1260 70 0 0 {name=l17 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1260 130 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l19 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1260 100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {starving drain held while off} 1180 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 100 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 70 0 0 {name=l21 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1500 130 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {load to vdd, so the fall does not follow the supply} 1440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 100 0 0 {name=Mp2
W=24
L=0.2
nf=2
mult=1
ad=3.48
pd=24.58
as=6.96
ps=49.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 130 0 0 {name=l23 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1780 70 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 100 0 0 {name=l25 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1780 100 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 100 0 0 {name=Mc2
W=2
L=1
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2040 70 0 0 {name=l27 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2040 130 0 0 {name=l28 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2000 100 0 0 {name=l29 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2040 100 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=Ms2
W=480
L=0.285
nf=24
mult=1
ad=69.6
pd=486.96
as=75.4
ps=527.54
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 0 {name=l31 sig_type=std_logic lab=d2}
C {lab_pin.sym} 220 330 0 0 {name=l32 sig_type=std_logic lab=s2}
C {lab_pin.sym} 180 300 0 0 {name=l33 sig_type=std_logic lab=vb}
C {lab_pin.sym} 220 300 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=Mn2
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
C {lab_pin.sym} 480 270 0 0 {name=l35 sig_type=std_logic lab=s2}
C {lab_pin.sym} 480 330 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 300 0 0 {name=l37 sig_type=std_logic lab=a1}
C {lab_pin.sym} 480 300 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=Mh2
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
C {lab_pin.sym} 740 270 0 0 {name=l39 sig_type=std_logic lab=d2}
C {lab_pin.sym} 740 330 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 300 0 0 {name=l41 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 740 300 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 300 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=l43 sig_type=std_logic lab=a2}
C {lab_pin.sym} 980 330 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 300 0 0 {name=Mp3
W=24
L=0.2
nf=2
mult=1
ad=3.48
pd=24.58
as=6.96
ps=49.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 330 0 0 {name=l45 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1260 270 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l47 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1260 300 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 300 0 0 {name=Mc3
W=2
L=1
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 270 0 0 {name=l49 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1520 330 0 0 {name=l50 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1480 300 0 0 {name=l51 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1520 300 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 300 0 0 {name=Ms3
W=480
L=0.285
nf=24
mult=1
ad=69.6
pd=486.96
as=75.4
ps=527.54
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 270 0 0 {name=l53 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1780 330 0 0 {name=l54 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1740 300 0 0 {name=l55 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1780 300 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 300 0 0 {name=Mn3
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
C {lab_pin.sym} 2040 270 0 0 {name=l57 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2040 330 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 300 0 0 {name=l59 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2040 300 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=Mh3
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
C {lab_pin.sym} 220 470 0 0 {name=l61 sig_type=std_logic lab=d3}
C {lab_pin.sym} 220 530 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 500 0 0 {name=l63 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 220 500 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 500 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 470 0 0 {name=l65 sig_type=std_logic lab=a3}
C {lab_pin.sym} 460 530 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 500 0 0 {name=Mp4
W=24
L=0.2
nf=2
mult=1
ad=3.48
pd=24.58
as=6.96
ps=49.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 530 0 0 {name=l67 sig_type=std_logic lab=a4}
C {lab_pin.sym} 740 470 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 500 0 0 {name=l69 sig_type=std_logic lab=a3}
C {lab_pin.sym} 740 500 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 500 0 0 {name=Mc4
W=2
L=1
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1000 470 0 0 {name=l71 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1000 530 0 0 {name=l72 sig_type=std_logic lab=d4}
C {lab_pin.sym} 960 500 0 0 {name=l73 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1000 500 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 500 0 0 {name=Ms4
W=480
L=0.285
nf=24
mult=1
ad=69.6
pd=486.96
as=75.4
ps=527.54
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 470 0 0 {name=l75 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1260 530 0 0 {name=l76 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1220 500 0 0 {name=l77 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1260 500 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=Mn4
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
C {lab_pin.sym} 1520 470 0 0 {name=l79 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1520 530 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 500 0 0 {name=l81 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1520 500 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 500 0 0 {name=Mh4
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
C {lab_pin.sym} 1780 470 0 0 {name=l83 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1780 530 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 500 0 0 {name=l85 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1780 500 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 500 0 0 {name=C4 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l87 sig_type=std_logic lab=a4}
C {lab_pin.sym} 2020 530 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=Mp5
W=24
L=0.2
nf=2
mult=1
ad=3.48
pd=24.58
as=6.96
ps=49.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 730 0 0 {name=l89 sig_type=std_logic lab=a5}
C {lab_pin.sym} 220 670 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 700 0 0 {name=l91 sig_type=std_logic lab=a4}
C {lab_pin.sym} 220 700 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 700 0 0 {name=Mc5
W=2
L=1
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 480 670 0 0 {name=l93 sig_type=std_logic lab=a5}
C {lab_pin.sym} 480 730 0 0 {name=l94 sig_type=std_logic lab=d5}
C {lab_pin.sym} 440 700 0 0 {name=l95 sig_type=std_logic lab=vc}
C {lab_pin.sym} 480 700 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 700 0 0 {name=Ms5
W=480
L=0.285
nf=24
mult=1
ad=69.6
pd=486.96
as=75.4
ps=527.54
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 670 0 0 {name=l97 sig_type=std_logic lab=d5}
C {lab_pin.sym} 740 730 0 0 {name=l98 sig_type=std_logic lab=s5}
C {lab_pin.sym} 700 700 0 0 {name=l99 sig_type=std_logic lab=vb}
C {lab_pin.sym} 740 700 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 700 0 0 {name=Mn5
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
C {lab_pin.sym} 1000 670 0 0 {name=l101 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1000 730 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 700 0 0 {name=l103 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1000 700 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 700 0 0 {name=Mh5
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
C {lab_pin.sym} 1260 670 0 0 {name=l105 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1260 730 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l107 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1260 700 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 700 0 0 {name=C5 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 670 0 0 {name=l109 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1500 730 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 700 0 0 {name=Mp6
W=24
L=0.2
nf=2
mult=1
ad=3.48
pd=24.58
as=6.96
ps=49.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 730 0 0 {name=l111 sig_type=std_logic lab=a6}
C {lab_pin.sym} 1780 670 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 700 0 0 {name=l113 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1780 700 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 700 0 0 {name=Mc6
W=2
L=1
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2040 670 0 0 {name=l115 sig_type=std_logic lab=a6}
C {lab_pin.sym} 2040 730 0 0 {name=l116 sig_type=std_logic lab=d6}
C {lab_pin.sym} 2000 700 0 0 {name=l117 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2040 700 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=Ms6
W=480
L=0.285
nf=24
mult=1
ad=69.6
pd=486.96
as=75.4
ps=527.54
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 870 0 0 {name=l119 sig_type=std_logic lab=d6}
C {lab_pin.sym} 220 930 0 0 {name=l120 sig_type=std_logic lab=s6}
C {lab_pin.sym} 180 900 0 0 {name=l121 sig_type=std_logic lab=vb}
C {lab_pin.sym} 220 900 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 900 0 0 {name=Mn6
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
C {lab_pin.sym} 480 870 0 0 {name=l123 sig_type=std_logic lab=s6}
C {lab_pin.sym} 480 930 0 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 900 0 0 {name=l125 sig_type=std_logic lab=a5}
C {lab_pin.sym} 480 900 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 900 0 0 {name=Mh6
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
C {lab_pin.sym} 740 870 0 0 {name=l127 sig_type=std_logic lab=d6}
C {lab_pin.sym} 740 930 0 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 900 0 0 {name=l129 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 740 900 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 900 0 0 {name=C6 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 870 0 0 {name=l131 sig_type=std_logic lab=a6}
C {lab_pin.sym} 980 930 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 900 0 0 {name=Mp7
W=24
L=0.2
nf=2
mult=1
ad=3.48
pd=24.58
as=6.96
ps=49.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 930 0 0 {name=l133 sig_type=std_logic lab=a7}
C {lab_pin.sym} 1260 870 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l135 sig_type=std_logic lab=a6}
C {lab_pin.sym} 1260 900 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 900 0 0 {name=Mc7
W=2
L=1
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 870 0 0 {name=l137 sig_type=std_logic lab=a7}
C {lab_pin.sym} 1520 930 0 0 {name=l138 sig_type=std_logic lab=d7}
C {lab_pin.sym} 1480 900 0 0 {name=l139 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1520 900 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 900 0 0 {name=Ms7
W=480
L=0.285
nf=24
mult=1
ad=69.6
pd=486.96
as=75.4
ps=527.54
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 870 0 0 {name=l141 sig_type=std_logic lab=d7}
C {lab_pin.sym} 1780 930 0 0 {name=l142 sig_type=std_logic lab=s7}
C {lab_pin.sym} 1740 900 0 0 {name=l143 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1780 900 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 900 0 0 {name=Mn7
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
C {lab_pin.sym} 2040 870 0 0 {name=l145 sig_type=std_logic lab=s7}
C {lab_pin.sym} 2040 930 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 900 0 0 {name=l147 sig_type=std_logic lab=a6}
C {lab_pin.sym} 2040 900 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=Mh7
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
C {lab_pin.sym} 220 1070 0 0 {name=l149 sig_type=std_logic lab=d7}
C {lab_pin.sym} 220 1130 0 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1100 0 0 {name=l151 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 220 1100 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1100 0 0 {name=C7 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 1070 0 0 {name=l153 sig_type=std_logic lab=a7}
C {lab_pin.sym} 460 1130 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 1100 0 0 {name=Mp8
W=24
L=0.2
nf=2
mult=1
ad=3.48
pd=24.58
as=6.96
ps=49.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1130 0 0 {name=l155 sig_type=std_logic lab=a8}
C {lab_pin.sym} 740 1070 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1100 0 0 {name=l157 sig_type=std_logic lab=a7}
C {lab_pin.sym} 740 1100 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1100 0 0 {name=Mc8
W=2
L=1
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1000 1070 0 0 {name=l159 sig_type=std_logic lab=a8}
C {lab_pin.sym} 1000 1130 0 0 {name=l160 sig_type=std_logic lab=d8}
C {lab_pin.sym} 960 1100 0 0 {name=l161 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1000 1100 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1100 0 0 {name=Ms8
W=480
L=0.285
nf=24
mult=1
ad=69.6
pd=486.96
as=75.4
ps=527.54
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 1070 0 0 {name=l163 sig_type=std_logic lab=d8}
C {lab_pin.sym} 1260 1130 0 0 {name=l164 sig_type=std_logic lab=s8}
C {lab_pin.sym} 1220 1100 0 0 {name=l165 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1260 1100 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=Mn8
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
C {lab_pin.sym} 1520 1070 0 0 {name=l167 sig_type=std_logic lab=s8}
C {lab_pin.sym} 1520 1130 0 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1100 0 0 {name=l169 sig_type=std_logic lab=a7}
C {lab_pin.sym} 1520 1100 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1100 0 0 {name=Mh8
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
C {lab_pin.sym} 1780 1070 0 0 {name=l171 sig_type=std_logic lab=d8}
C {lab_pin.sym} 1780 1130 0 0 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 1100 0 0 {name=l173 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1780 1100 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1100 0 0 {name=C8 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l175 sig_type=std_logic lab=a8}
C {lab_pin.sym} 2020 1130 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=Mp9
W=24
L=0.2
nf=2
mult=1
ad=3.48
pd=24.58
as=6.96
ps=49.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1330 0 0 {name=l177 sig_type=std_logic lab=a9}
C {lab_pin.sym} 220 1270 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1300 0 0 {name=l179 sig_type=std_logic lab=a8}
C {lab_pin.sym} 220 1300 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 1300 0 0 {name=Mc9
W=2
L=1
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 480 1270 0 0 {name=l181 sig_type=std_logic lab=a9}
C {lab_pin.sym} 480 1330 0 0 {name=l182 sig_type=std_logic lab=d9}
C {lab_pin.sym} 440 1300 0 0 {name=l183 sig_type=std_logic lab=vc}
C {lab_pin.sym} 480 1300 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=Ms9
W=480
L=0.285
nf=24
mult=1
ad=69.6
pd=486.96
as=75.4
ps=527.54
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1270 0 0 {name=l185 sig_type=std_logic lab=d9}
C {lab_pin.sym} 740 1330 0 0 {name=l186 sig_type=std_logic lab=s9}
C {lab_pin.sym} 700 1300 0 0 {name=l187 sig_type=std_logic lab=vb}
C {lab_pin.sym} 740 1300 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1300 0 0 {name=Mn9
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
C {lab_pin.sym} 1000 1270 0 0 {name=l189 sig_type=std_logic lab=s9}
C {lab_pin.sym} 1000 1330 0 0 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1300 0 0 {name=l191 sig_type=std_logic lab=a8}
C {lab_pin.sym} 1000 1300 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1300 0 0 {name=Mh9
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
C {lab_pin.sym} 1260 1270 0 0 {name=l193 sig_type=std_logic lab=d9}
C {lab_pin.sym} 1260 1330 0 0 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1300 0 0 {name=l195 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1260 1300 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1300 0 0 {name=C9 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1270 0 0 {name=l197 sig_type=std_logic lab=a9}
C {lab_pin.sym} 1500 1330 0 0 {name=l198 sig_type=std_logic lab=vdd}
T {off: a1 high and the even nodes low, so the ring starts with one edge} 200 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=Mo1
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
C {lab_pin.sym} 220 1530 0 0 {name=l199 sig_type=std_logic lab=a1}
C {lab_pin.sym} 220 1470 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1500 0 0 {name=l201 sig_type=std_logic lab=osc_en}
C {lab_pin.sym} 220 1500 0 0 {name=l202 sig_type=std_logic lab=vdd}
T {a1 high while off} 140 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1500 0 0 {name=Mo2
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
C {lab_pin.sym} 480 1470 0 0 {name=l203 sig_type=std_logic lab=a2}
C {lab_pin.sym} 480 1530 0 0 {name=l204 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1500 0 0 {name=l205 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 480 1500 0 0 {name=l206 sig_type=std_logic lab=vss}
T {even nodes low while off} 400 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1500 0 0 {name=Mo4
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
C {lab_pin.sym} 740 1470 0 0 {name=l207 sig_type=std_logic lab=a4}
C {lab_pin.sym} 740 1530 0 0 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1500 0 0 {name=l209 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 740 1500 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1500 0 0 {name=Mo6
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
C {lab_pin.sym} 1000 1470 0 0 {name=l211 sig_type=std_logic lab=a6}
C {lab_pin.sym} 1000 1530 0 0 {name=l212 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1500 0 0 {name=l213 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1000 1500 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1500 0 0 {name=Mo8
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
C {lab_pin.sym} 1260 1470 0 0 {name=l215 sig_type=std_logic lab=a8}
C {lab_pin.sym} 1260 1530 0 0 {name=l216 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l217 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1260 1500 0 0 {name=l218 sig_type=std_logic lab=vss}
T {tap: a stage without load, so t moves fast} 200 1640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=Mpt
W=24
L=0.2
nf=2
mult=1
ad=3.48
pd=24.58
as=6.96
ps=49.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1730 0 0 {name=l219 sig_type=std_logic lab=t}
C {lab_pin.sym} 220 1670 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1700 0 0 {name=l221 sig_type=std_logic lab=a9}
C {lab_pin.sym} 220 1700 0 0 {name=l222 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 1700 0 0 {name=Mct
W=2
L=1
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 480 1670 0 0 {name=l223 sig_type=std_logic lab=t}
C {lab_pin.sym} 480 1730 0 0 {name=l224 sig_type=std_logic lab=dt}
C {lab_pin.sym} 440 1700 0 0 {name=l225 sig_type=std_logic lab=vc}
C {lab_pin.sym} 480 1700 0 0 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1700 0 0 {name=Mst
W=480
L=0.285
nf=24
mult=1
ad=69.6
pd=486.96
as=75.4
ps=527.54
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1670 0 0 {name=l227 sig_type=std_logic lab=dt}
C {lab_pin.sym} 740 1730 0 0 {name=l228 sig_type=std_logic lab=st}
C {lab_pin.sym} 700 1700 0 0 {name=l229 sig_type=std_logic lab=vb}
C {lab_pin.sym} 740 1700 0 0 {name=l230 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1700 0 0 {name=Mnt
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
C {lab_pin.sym} 1000 1670 0 0 {name=l231 sig_type=std_logic lab=st}
C {lab_pin.sym} 1000 1730 0 0 {name=l232 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1700 0 0 {name=l233 sig_type=std_logic lab=a9}
C {lab_pin.sym} 1000 1700 0 0 {name=l234 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1700 0 0 {name=Mht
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
C {lab_pin.sym} 1260 1670 0 0 {name=l235 sig_type=std_logic lab=dt}
C {lab_pin.sym} 1260 1730 0 0 {name=l236 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1700 0 0 {name=l237 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1260 1700 0 0 {name=l238 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1700 0 0 {name=Mtx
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
C {lab_pin.sym} 1520 1730 0 0 {name=l239 sig_type=std_logic lab=t}
C {lab_pin.sym} 1520 1670 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1700 0 0 {name=l241 sig_type=std_logic lab=osc_en}
C {lab_pin.sym} 1520 1700 0 0 {name=l242 sig_type=std_logic lab=vdd}
T {t high, clk low while off} 1440 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1700 0 0 {name=Msp1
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
C {lab_pin.sym} 1780 1730 0 0 {name=l243 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1780 1670 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 1700 0 0 {name=l245 sig_type=std_logic lab=t}
C {lab_pin.sym} 1780 1700 0 0 {name=l246 sig_type=std_logic lab=vdd}
T {schmitt, L 1 limits crossbar} 1700 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1700 0 0 {name=Msp2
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
C {lab_pin.sym} 2040 1730 0 0 {name=l247 sig_type=std_logic lab=sh}
C {lab_pin.sym} 2040 1670 0 0 {name=l248 sig_type=std_logic lab=pm}
C {lab_pin.sym} 2000 1700 0 0 {name=l249 sig_type=std_logic lab=t}
C {lab_pin.sym} 2040 1700 0 0 {name=l250 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1900 0 0 {name=Msp3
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
C {lab_pin.sym} 220 1930 0 0 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1870 0 0 {name=l252 sig_type=std_logic lab=pm}
C {lab_pin.sym} 180 1900 0 0 {name=l253 sig_type=std_logic lab=sh}
C {lab_pin.sym} 220 1900 0 0 {name=l254 sig_type=std_logic lab=vdd}
T {hysteresis feedback} 140 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1900 0 0 {name=Msn1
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
C {lab_pin.sym} 480 1870 0 0 {name=l255 sig_type=std_logic lab=nm}
C {lab_pin.sym} 480 1930 0 0 {name=l256 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1900 0 0 {name=l257 sig_type=std_logic lab=t}
C {lab_pin.sym} 480 1900 0 0 {name=l258 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1900 0 0 {name=Msn2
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
C {lab_pin.sym} 740 1870 0 0 {name=l259 sig_type=std_logic lab=sh}
C {lab_pin.sym} 740 1930 0 0 {name=l260 sig_type=std_logic lab=nm}
C {lab_pin.sym} 700 1900 0 0 {name=l261 sig_type=std_logic lab=t}
C {lab_pin.sym} 740 1900 0 0 {name=l262 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1900 0 0 {name=Msn3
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
C {lab_pin.sym} 1000 1870 0 0 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1930 0 0 {name=l264 sig_type=std_logic lab=nm}
C {lab_pin.sym} 960 1900 0 0 {name=l265 sig_type=std_logic lab=sh}
C {lab_pin.sym} 1000 1900 0 0 {name=l266 sig_type=std_logic lab=vss}
T {hysteresis feedback} 920 1940 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 1240 1900 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1200 1900 0 0 {name=l267 sig_type=std_logic lab=sh}
C {lab_pin.sym} 1280 1900 0 0 {name=l268 sig_type=std_logic lab=pre}
T {kit buffer keeps the load on sh} 1180 1940 0 0 0.2 0.2 {}
T {clock driver: the two stages of a pair of buf_16 as multi-finger devices} 200 2040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 2100 0 0 {name=Md1p
W=12
L=0.15
nf=12
mult=1
ad=1.74
pd=15.48
as=2.03
ps=18.06
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 220 2130 0 0 {name=l269 sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 2070 0 0 {name=l270 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 2100 0 0 {name=l271 sig_type=std_logic lab=pre}
C {lab_pin.sym} 220 2100 0 0 {name=l272 sig_type=std_logic lab=vdd}
T {1.5 ns into 20 clock pins at ss, 1.0 v, 0 c} 140 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2100 0 0 {name=Md1n
W=7.8
L=0.15
nf=12
mult=1
ad=1.131
pd=11.28
as=1.3195
ps=13.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 2070 0 0 {name=l273 sig_type=std_logic lab=mid}
C {lab_pin.sym} 480 2130 0 0 {name=l274 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2100 0 0 {name=l275 sig_type=std_logic lab=pre}
C {lab_pin.sym} 480 2100 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 2100 0 0 {name=Md2p
W=32
L=0.15
nf=32
mult=1
ad=4.64
pd=41.28
as=4.93
ps=43.86
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 740 2130 0 0 {name=l277 sig_type=std_logic lab=clk}
C {lab_pin.sym} 740 2070 0 0 {name=l278 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 2100 0 0 {name=l279 sig_type=std_logic lab=mid}
C {lab_pin.sym} 740 2100 0 0 {name=l280 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 2100 0 0 {name=Md2n
W=20.8
L=0.15
nf=32
mult=1
ad=3.016
pd=30.08
as=3.2045
ps=31.96
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 2070 0 0 {name=l281 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1000 2130 0 0 {name=l282 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 2100 0 0 {name=l283 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1000 2100 0 0 {name=l284 sig_type=std_logic lab=vss}
