v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Crold range divider} -240 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -240 -340 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -240 -310 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -240 -280 0 0 {name=p3 lab=TAP_N[7:0]}
C {devices/opin.sym} -240 -250 0 0 {name=p4 lab=TAP}
T {String, VIN to VSS} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 40 -300 0 0 {name=XRD0 L=168.47 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 -330 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} 40 -270 0 0 {name=l2 lab=T[0]}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 -300 0 0 {name=XRD1 L=3.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -330 0 0 {name=l4 lab=T[0]}
C {devices/lab_pin.sym} 240 -270 0 0 {name=l5 lab=T[1]}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 -300 0 0 {name=XRD2 L=12.67 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 -330 0 0 {name=l7 lab=T[1]}
C {devices/lab_pin.sym} 440 -270 0 0 {name=l8 lab=T[2]}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 -300 0 0 {name=XRD3 L=2.71 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -330 0 0 {name=l10 lab=T[2]}
C {devices/lab_pin.sym} 640 -270 0 0 {name=l11 lab=T[3]}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 -300 0 0 {name=XRD4 L=15.97 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -330 0 0 {name=l13 lab=T[3]}
C {devices/lab_pin.sym} 840 -270 0 0 {name=l14 lab=T[4]}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 -300 0 0 {name=XRD5 L=2.97 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -330 0 0 {name=l16 lab=T[4]}
C {devices/lab_pin.sym} 1040 -270 0 0 {name=l17 lab=T[5]}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 -300 0 0 {name=XRD6 L=21.08 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 -330 0 0 {name=l19 lab=T[5]}
C {devices/lab_pin.sym} 1240 -270 0 0 {name=l20 lab=T[6]}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 -300 0 0 {name=XRD7 L=2.27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -330 0 0 {name=l22 lab=T[6]}
C {devices/lab_pin.sym} 1440 -270 0 0 {name=l23 lab=T[7]}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 -300 0 0 {name=XRD8 L=596.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 -330 0 0 {name=l25 lab=T[7]}
C {devices/lab_pin.sym} 1640 -270 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l27 lab=VSS}
T {0.35 um poly keeps the string short, 2.8 uA at ff_cold and 1.98 V} 40 -230 0 0 0.2 0.2 {}
T {lengths count the contact heads at tt} 40 -190 0 0 0.2 0.2 {}
T {each tap sits about 35 mV above 1.3 V at its threshold, where the comparator trips with its kickback} 40 -210 0 0 0.2 0.2 {}
T {Tap multiplexer} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 -20 0 0 {name=XMX[7:0] L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 40 -50 0 0 {name=l28 lab=T[7:0]}
C {devices/lab_pin.sym} 0 -20 0 0 {name=l29 lab=TAP_N[7:0]}
C {devices/lab_pin.sym} 40 10 0 0 {name=l30 lab=TAP}
C {devices/lab_pin.sym} 40 -20 0 0 {name=l31 lab=VIN}
T {one pfet a tap, selected while its gate is low} 100 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -20 0 0 {name=XCT model=cap_mim_m3_1 W=8.7 L=8.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -50 0 0 {name=l32 lab=TAP}
C {devices/lab_pin.sym} 600 10 0 0 {name=l33 lab=VSS}
T {150 fF on the comparator gate, sized between its kickback at the decision} 640 -40 0 0 0.2 0.2 {}
T {and the settling of a tap change through the string, see the note} 640 -20 0 0 0.2 0.2 {}
