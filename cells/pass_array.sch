v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Crold pass array} -240 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -240 -340 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -240 -310 0 0 {name=p2 lab=VOUT}
C {devices/ipin.sym} -240 -280 0 0 {name=p3 lab=G[31:0]}
C {devices/ipin.sym} -240 -250 0 0 {name=p4 lab=GAUX}
T {Units, one a gate bit} 0 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 40 -280 0 0 {name=XR[31:0] L=1 model=res_high_po_0p69 spiceprefix=X mult=1}
T {degeneration, 1 kOhm, about two thirds of the unit resistance} 100 -300 0 0 0.2 0.2 {}
T {poly over the VIN well} 100 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 40 -310 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} 40 -250 0 0 {name=l2 lab=N[31:0]}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l3 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 20 -170 0 0 {name=XM[31:0] L=0.15 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0}
T {switch, 12 um for 0.18 mA at ss_hot, a third of the drop} 100 -190 0 0 0.2 0.2 {}
T {two fingers, drain shared on VOUT} 100 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l4 lab=N[31:0]}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l5 lab=G[31:0]}
C {devices/lab_pin.sym} 40 -170 0 0 {name=l6 lab=VIN}
C {devices/lab_pin.sym} 40 -140 0 0 {name=l7 lab=VOUT}
T {Auxiliary half unit, on while UP} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 40 -20 0 0 {name=XRA1 L=1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 40 60 0 0 {name=XRA2 L=1 model=res_high_po_0p69 spiceprefix=X mult=1}
T {two unit resistors in series for half the conductance} 100 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 40 -50 0 0 {name=l8 lab=VIN}
C {devices/lab_pin.sym} 40 10 0 0 {name=l9 lab=NAUX1}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l10 lab=VIN}
C {devices/lab_pin.sym} 40 30 0 0 {name=l11 lab=NAUX1}
C {devices/lab_pin.sym} 40 90 0 0 {name=l12 lab=NAUX2}
C {devices/lab_pin.sym} 20 60 0 0 {name=l13 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 20 170 0 0 {name=XMA L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0}
T {half the unit switch} 100 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 40 140 0 0 {name=l14 lab=NAUX2}
C {devices/lab_pin.sym} 0 170 0 0 {name=l15 lab=GAUX}
C {devices/lab_pin.sym} 40 170 0 0 {name=l16 lab=VIN}
C {devices/lab_pin.sym} 40 200 0 0 {name=l17 lab=VOUT}
