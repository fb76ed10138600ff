v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=sel}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=vss}
T {pass devices} 0 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -150 0 0 {name=M1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69 nrs=0.69
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
comment="minimum size, so the gate edge injects the least channel charge into vref"}
C {lab_pin.sym} 80 -180 0 1 {name=l1 lab=a}
C {lab_pin.sym} 40 -150 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 80 -120 0 1 {name=l3 lab=b}
C {lab_pin.sym} 80 -150 0 1 {name=l4 lab=vss}
T {small overlap to the vdd-level gate} 110 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -20 0 0 {name=M2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69 nrs=0.69
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="minimum size, matches the nmos"}
C {lab_pin.sym} 80 -50 0 1 {name=l5 lab=a}
C {lab_pin.sym} 40 -20 0 0 {name=l6 lab=sel_b}
C {lab_pin.sym} 80 10 0 1 {name=l7 lab=b}
C {lab_pin.sym} 80 -20 0 1 {name=l8 lab=b}
T {balances injection only} 110 -40 0 0 0.2 0.2 {}
T {well on the vref side: tied to vdd, its junctions push about 1 pA into vref, a tenth of the replica current at 0 C} 110 -10 0 0 0.2 0.2 {}
T {control inverter} 300 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -150 0 0 {name=M3
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69 nrs=0.69
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="long channel: always on, leaks pA at ff 70 c"}
C {lab_pin.sym} 380 -180 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 340 -150 0 0 {name=l10 lab=sel}
C {lab_pin.sym} 380 -120 0 1 {name=l11 lab=sel_b}
C {lab_pin.sym} 380 -150 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 -20 0 0 {name=M4
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69 nrs=0.69
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
comment="long channel: always on, leaks pA at ff 70 c"}
C {lab_pin.sym} 380 -50 0 1 {name=l13 lab=sel_b}
C {lab_pin.sym} 340 -20 0 0 {name=l14 lab=sel}
C {lab_pin.sym} 380 10 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 380 -20 0 1 {name=l16 lab=vss}
