v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=vddf}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=en}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=out}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=vss}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=stack}
T {enable} 0 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -350 0 0 {name=M1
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
C {lab_pin.sym} 80 -380 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 40 -350 0 0 {name=l2 lab=en}
C {lab_pin.sym} 80 -320 0 1 {name=l3 lab=gate}
C {lab_pin.sym} 80 -350 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 60 -220 0 0 {name=M2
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
C {lab_pin.sym} 80 -250 0 1 {name=l5 lab=gate}
C {lab_pin.sym} 40 -220 0 0 {name=l6 lab=en}
C {lab_pin.sym} 80 -190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 80 -220 0 1 {name=l8 lab=vss}
T {holds the header gate at vss when enabled, so vdd ripple never reaches it} 110 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -420 0 0 {name=M3
W=2
L=0.5
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
comment="triode switch, nA at ss 1.0 v"}
C {lab_pin.sym} 380 -450 0 1 {name=l9 lab=vddf}
C {lab_pin.sym} 340 -420 0 0 {name=l10 lab=gate}
C {lab_pin.sym} 380 -390 0 1 {name=l11 lab=top}
C {lab_pin.sym} 380 -420 0 1 {name=l12 lab=vddf}
T {core} 300 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -280 0 0 {name=M4
W=3000
L=0.5
nf=150
mult=1
ad=440.8
pd=3084.08
as=435
ps=3043.5
nrd=0.0001 nrs=0.0001
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
comment="three times m5 so that m5 keeps about 0.25 v of drain, for line"}
C {lab_pin.sym} 380 -310 0 1 {name=l13 lab=top}
C {lab_pin.sym} 340 -280 0 0 {name=l14 lab=stack}
C {lab_pin.sym} 380 -250 0 1 {name=l15 lab=stack}
C {lab_pin.sym} 380 -280 0 1 {name=l16 lab=vss}
T {stack: the drain shift reaching m5 drops from 1 to about 0.05 v/v} 410 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -180 0 0 {name=M5
W=1000
L=0.5
nf=50
mult=1
ad=150.8
pd=1055.08
as=145
ps=1014.5
nrd=0.0003 nrs=0.0003
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
comment="l for tau and zero tc, w for tens of pa at 0 c, shared source fingers"}
C {lab_pin.sym} 380 -210 0 1 {name=l17 lab=stack}
C {lab_pin.sym} 340 -180 0 0 {name=l18 lab=out}
C {lab_pin.sym} 380 -150 0 1 {name=l19 lab=out}
C {lab_pin.sym} 380 -180 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 -80 0 0 {name=M6
W=500
L=0.26
nf=25
mult=1
ad=75.4
pd=527.54
as=75.4
ps=527.54
nrd=0.0005 nrs=0.0005
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
comment="l and w ratio put the ss zero-tc point at 90 mv"}
C {lab_pin.sym} 380 -110 0 1 {name=l21 lab=out}
C {lab_pin.sym} 340 -80 0 0 {name=l22 lab=out}
C {lab_pin.sym} 380 -50 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 380 -80 0 1 {name=l24 lab=vss}
T {short l sits on the reverse short-channel slope, a strong vref knob} 410 -100 0 0 0.2 0.2 {}
