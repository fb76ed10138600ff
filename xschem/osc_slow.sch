v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p7 lab=vss}
C {ipin.sym} -200 -120 0 0 {name=p8 lab=vb}
C {ipin.sym} -200 -80 0 0 {name=p9 lab=osc_en}
C {opin.sym} -200 -40 0 0 {name=p10 lab=clk}
T {starved stages} 200 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=Mp1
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
C {lab_pin.sym} 220 130 0 0 {name=l1 sig_type=std_logic lab=a1}
C {lab_pin.sym} 220 70 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l3 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {unstarved pull-up} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=Mpe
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
C {lab_pin.sym} 480 130 0 0 {name=l5 sig_type=std_logic lab=a1}
C {lab_pin.sym} 480 70 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 100 0 0 {name=l7 sig_type=std_logic lab=osc_en}
C {lab_pin.sym} 480 100 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {holds a1 high when off} 400 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=Mn1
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
C {lab_pin.sym} 740 70 0 0 {name=l9 sig_type=std_logic lab=a1}
C {lab_pin.sym} 740 130 0 0 {name=l10 sig_type=std_logic lab=m1}
C {lab_pin.sym} 700 100 0 0 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 740 100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=Mne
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
C {lab_pin.sym} 1000 70 0 0 {name=l13 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1000 130 0 0 {name=l14 sig_type=std_logic lab=s1}
C {lab_pin.sym} 960 100 0 0 {name=l15 sig_type=std_logic lab=osc_en}
C {lab_pin.sym} 1000 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {enable in pull-down} 920 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=Ms1
W=2.5
L=20
nf=1
mult=2
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 70 0 0 {name=l17 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1260 130 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l19 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1260 100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {starving, W L 50 um2 for matching, two in parallel} 1180 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=Mrp1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 130 0 0 {name=l21 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1520 70 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 100 0 0 {name=l23 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1520 100 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {long L limits crossbar} 1440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 100 0 0 {name=Mrn1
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
C {lab_pin.sym} 1780 70 0 0 {name=l25 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1780 130 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 100 0 0 {name=l27 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1780 100 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 100 0 0 {name=Mp2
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
C {lab_pin.sym} 2040 130 0 0 {name=l29 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2040 70 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 100 0 0 {name=l31 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2040 100 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=Mn2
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
C {lab_pin.sym} 220 270 0 0 {name=l33 sig_type=std_logic lab=a2}
C {lab_pin.sym} 220 330 0 0 {name=l34 sig_type=std_logic lab=s2}
C {lab_pin.sym} 180 300 0 0 {name=l35 sig_type=std_logic lab=r1}
C {lab_pin.sym} 220 300 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=Ms2
W=2.5
L=20
nf=1
mult=2
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 270 0 0 {name=l37 sig_type=std_logic lab=s2}
C {lab_pin.sym} 480 330 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 300 0 0 {name=l39 sig_type=std_logic lab=vb}
C {lab_pin.sym} 480 300 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=Mrp2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 330 0 0 {name=l41 sig_type=std_logic lab=r2}
C {lab_pin.sym} 740 270 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 300 0 0 {name=l43 sig_type=std_logic lab=a2}
C {lab_pin.sym} 740 300 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 300 0 0 {name=Mrn2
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
C {lab_pin.sym} 1000 270 0 0 {name=l45 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1000 330 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 300 0 0 {name=l47 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1000 300 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 300 0 0 {name=Mp3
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
C {lab_pin.sym} 1260 330 0 0 {name=l49 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1260 270 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l51 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1260 300 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=Mn3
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
C {lab_pin.sym} 1520 270 0 0 {name=l53 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1520 330 0 0 {name=l54 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1480 300 0 0 {name=l55 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1520 300 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 300 0 0 {name=Ms3
W=2.5
L=20
nf=1
mult=2
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 270 0 0 {name=l57 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1780 330 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 300 0 0 {name=l59 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1780 300 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 300 0 0 {name=Mrp3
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2040 330 0 0 {name=l61 sig_type=std_logic lab=r3}
C {lab_pin.sym} 2040 270 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 300 0 0 {name=l63 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2040 300 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=Mrn3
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
C {lab_pin.sym} 220 470 0 0 {name=l65 sig_type=std_logic lab=r3}
C {lab_pin.sym} 220 530 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 500 0 0 {name=l67 sig_type=std_logic lab=a3}
C {lab_pin.sym} 220 500 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 500 0 0 {name=Mp4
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
C {lab_pin.sym} 480 530 0 0 {name=l69 sig_type=std_logic lab=a4}
C {lab_pin.sym} 480 470 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 500 0 0 {name=l71 sig_type=std_logic lab=r3}
C {lab_pin.sym} 480 500 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 500 0 0 {name=Mn4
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
C {lab_pin.sym} 740 470 0 0 {name=l73 sig_type=std_logic lab=a4}
C {lab_pin.sym} 740 530 0 0 {name=l74 sig_type=std_logic lab=s4}
C {lab_pin.sym} 700 500 0 0 {name=l75 sig_type=std_logic lab=r3}
C {lab_pin.sym} 740 500 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 500 0 0 {name=Ms4
W=2.5
L=20
nf=1
mult=2
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 470 0 0 {name=l77 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1000 530 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 500 0 0 {name=l79 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1000 500 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 500 0 0 {name=Mrp4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 530 0 0 {name=l81 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1260 470 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 500 0 0 {name=l83 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1260 500 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=Mrn4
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
C {lab_pin.sym} 1520 470 0 0 {name=l85 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1520 530 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 500 0 0 {name=l87 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1520 500 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 500 0 0 {name=Mp5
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
C {lab_pin.sym} 1780 530 0 0 {name=l89 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1780 470 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 500 0 0 {name=l91 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1780 500 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 500 0 0 {name=Mn5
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
C {lab_pin.sym} 2040 470 0 0 {name=l93 sig_type=std_logic lab=a5}
C {lab_pin.sym} 2040 530 0 0 {name=l94 sig_type=std_logic lab=s5}
C {lab_pin.sym} 2000 500 0 0 {name=l95 sig_type=std_logic lab=r4}
C {lab_pin.sym} 2040 500 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=Ms5
W=2.5
L=20
nf=1
mult=2
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 670 0 0 {name=l97 sig_type=std_logic lab=s5}
C {lab_pin.sym} 220 730 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 700 0 0 {name=l99 sig_type=std_logic lab=vb}
C {lab_pin.sym} 220 700 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 700 0 0 {name=Mrp5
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 730 0 0 {name=l101 sig_type=std_logic lab=r5}
C {lab_pin.sym} 480 670 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 700 0 0 {name=l103 sig_type=std_logic lab=a5}
C {lab_pin.sym} 480 700 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 700 0 0 {name=Mrn5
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
C {lab_pin.sym} 740 670 0 0 {name=l105 sig_type=std_logic lab=r5}
C {lab_pin.sym} 740 730 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 700 0 0 {name=l107 sig_type=std_logic lab=a5}
C {lab_pin.sym} 740 700 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 700 0 0 {name=Mxp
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 730 0 0 {name=l109 sig_type=std_logic lab=x}
C {lab_pin.sym} 1000 670 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 700 0 0 {name=l111 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1000 700 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {odd inversion count} 920 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 700 0 0 {name=Mxn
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
C {lab_pin.sym} 1260 670 0 0 {name=l113 sig_type=std_logic lab=x}
C {lab_pin.sym} 1260 730 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l115 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1260 700 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=Mxc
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
C {lab_pin.sym} 1520 730 0 0 {name=l117 sig_type=std_logic lab=x}
C {lab_pin.sym} 1520 670 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 700 0 0 {name=l119 sig_type=std_logic lab=osc_en}
C {lab_pin.sym} 1520 700 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {clamps x high, clk low} 1440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 700 0 0 {name=Msp1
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
C {lab_pin.sym} 1780 730 0 0 {name=l121 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1780 670 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 700 0 0 {name=l123 sig_type=std_logic lab=x}
C {lab_pin.sym} 1780 700 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {schmitt, L 1 limits crossbar} 1700 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 700 0 0 {name=Msp2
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
C {lab_pin.sym} 2040 730 0 0 {name=l125 sig_type=std_logic lab=sh}
C {lab_pin.sym} 2040 670 0 0 {name=l126 sig_type=std_logic lab=pm}
C {lab_pin.sym} 2000 700 0 0 {name=l127 sig_type=std_logic lab=x}
C {lab_pin.sym} 2040 700 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=Msp3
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
C {lab_pin.sym} 220 930 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 870 0 0 {name=l130 sig_type=std_logic lab=pm}
C {lab_pin.sym} 180 900 0 0 {name=l131 sig_type=std_logic lab=sh}
C {lab_pin.sym} 220 900 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {hysteresis feedback} 140 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 900 0 0 {name=Msn1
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
C {lab_pin.sym} 480 870 0 0 {name=l133 sig_type=std_logic lab=nm}
C {lab_pin.sym} 480 930 0 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 900 0 0 {name=l135 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 900 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 900 0 0 {name=Msn2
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
C {lab_pin.sym} 740 870 0 0 {name=l137 sig_type=std_logic lab=sh}
C {lab_pin.sym} 740 930 0 0 {name=l138 sig_type=std_logic lab=nm}
C {lab_pin.sym} 700 900 0 0 {name=l139 sig_type=std_logic lab=x}
C {lab_pin.sym} 740 900 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 900 0 0 {name=Msn3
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
C {lab_pin.sym} 1000 870 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 930 0 0 {name=l142 sig_type=std_logic lab=nm}
C {lab_pin.sym} 960 900 0 0 {name=l143 sig_type=std_logic lab=sh}
C {lab_pin.sym} 1000 900 0 0 {name=l144 sig_type=std_logic lab=vss}
T {hysteresis feedback} 920 940 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 1240 900 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1200 900 0 0 {name=l145 sig_type=std_logic lab=sh}
C {lab_pin.sym} 1280 900 0 0 {name=l146 sig_type=std_logic lab=pre}
T {kit buffer keeps the load on sh} 1180 940 0 0 0.2 0.2 {}
T {clock driver: the two stages of a pair of buf_16 as multi-finger devices} 200 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 900 0 0 {name=Md1p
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
C {lab_pin.sym} 1520 930 0 0 {name=l147 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1520 870 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 900 0 0 {name=l149 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1520 900 0 0 {name=l150 sig_type=std_logic lab=vdd}
T {1.5 ns into 20 clock pins at ss, 1.0 v, 0 c} 1440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 900 0 0 {name=Md1n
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
C {lab_pin.sym} 1780 870 0 0 {name=l151 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1780 930 0 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 900 0 0 {name=l153 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1780 900 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2020 900 0 0 {name=Md2p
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
C {lab_pin.sym} 2040 930 0 0 {name=l155 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2040 870 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 900 0 0 {name=l157 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2040 900 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=Md2n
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
C {lab_pin.sym} 220 1070 0 0 {name=l159 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 1130 0 0 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1100 0 0 {name=l161 sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 1100 0 0 {name=l162 sig_type=std_logic lab=vss}
