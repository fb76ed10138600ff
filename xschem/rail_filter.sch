v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vddf}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=vss}
T {series poly, 3.7 Mohm at tt} 0 -380 0 0 0.3 0.3 {}
T {xhigh_po sets R whatever the supply, where a triode pfet passes only nA at ss 1.0 v} 0 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 120 -250 0 0 {name=R1
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
comment="one of five 100 um segments"}
C {lab_pin.sym} 120 -280 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -220 0 0 {name=l4 lab=r1}
C {lab_pin.sym} 100 -250 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 -250 0 0 {name=R2
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
comment="one of five 100 um segments"}
C {lab_pin.sym} 240 -280 0 0 {name=l6 lab=r1}
C {lab_pin.sym} 240 -220 0 0 {name=l7 lab=r2}
C {lab_pin.sym} 220 -250 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 -250 0 0 {name=R3
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
comment="one of five 100 um segments"}
C {lab_pin.sym} 360 -280 0 0 {name=l9 lab=r2}
C {lab_pin.sym} 360 -220 0 0 {name=l10 lab=r3}
C {lab_pin.sym} 340 -250 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 -250 0 0 {name=R4
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
comment="one of five 100 um segments"}
C {lab_pin.sym} 480 -280 0 0 {name=l12 lab=r3}
C {lab_pin.sym} 480 -220 0 0 {name=l13 lab=r4}
C {lab_pin.sym} 460 -250 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -250 0 0 {name=R5
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
comment="one of five 100 um segments"}
C {lab_pin.sym} 600 -280 0 0 {name=l15 lab=r4}
C {lab_pin.sym} 600 -220 0 0 {name=l16 lab=vddf}
C {lab_pin.sym} 580 -250 0 0 {name=l17 lab=vss}
T {filter capacitor, 3.6 pF, RC about 13 us} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -60 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X
comment="largest square mim plate"}
C {lab_pin.sym} 120 -90 0 0 {name=l30 lab=vddf}
C {lab_pin.sym} 120 -30 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -60 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X
comment="second plate for RC of 10 us at ff"}
C {lab_pin.sym} 240 -90 0 0 {name=l32 lab=vddf}
C {lab_pin.sym} 240 -30 0 0 {name=l33 lab=vss}
