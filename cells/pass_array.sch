v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Crold pass array} -240 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -240 -540 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -240 -510 0 0 {name=p2 lab=VOUT}
C {devices/ipin.sym} -240 -480 0 0 {name=p3 lab=G[31:0]}
C {devices/ipin.sym} -240 -450 0 0 {name=p4 lab=GAUX}
C {devices/ipin.sym} -240 -420 0 0 {name=p5 lab=RANGE_N[3:0]}
T {Units, one a gate bit} 0 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 40 -480 0 0 {name=XRA[31:0] L=3.01 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 -510 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} 40 -450 0 0 {name=l2 lab=N[31:0]}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l3 lab=VIN}
T {leg A, always on, alone above the top threshold} 80 -500 0 0 0.2 0.2 {}
T {0.287 mA at ff_cold and 1.98 V, 4% under the limit} 80 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -540 0 0 {name=XMR1[31:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l4 lab=VIN}
C {devices/lab_pin.sym} 380 -540 0 0 {name=l5 lab=RANGE_N[0]}
C {devices/lab_pin.sym} 420 -510 0 0 {name=l6 lab=P1[31:0]}
C {devices/lab_pin.sym} 420 -540 0 0 {name=l7 lab=VIN}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 -440 0 0 {name=XRR1[31:0] L=4.55 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l8 lab=P1[31:0]}
C {devices/lab_pin.sym} 420 -410 0 0 {name=l9 lab=N[31:0]}
C {devices/lab_pin.sym} 400 -440 0 0 {name=l10 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 760 -540 0 0 {name=XMR2[31:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -570 0 0 {name=l11 lab=VIN}
C {devices/lab_pin.sym} 740 -540 0 0 {name=l12 lab=RANGE_N[1]}
C {devices/lab_pin.sym} 780 -510 0 0 {name=l13 lab=P2[31:0]}
C {devices/lab_pin.sym} 780 -540 0 0 {name=l14 lab=VIN}
C {sky130_fd_pr/res_high_po_0p69.sym} 780 -440 0 0 {name=XRR2[31:0] L=6.29 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -470 0 0 {name=l15 lab=P2[31:0]}
C {devices/lab_pin.sym} 780 -410 0 0 {name=l16 lab=N[31:0]}
C {devices/lab_pin.sym} 760 -440 0 0 {name=l17 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -540 0 0 {name=XMR3[31:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 -570 0 0 {name=l18 lab=VIN}
C {devices/lab_pin.sym} 1100 -540 0 0 {name=l19 lab=RANGE_N[2]}
C {devices/lab_pin.sym} 1140 -510 0 0 {name=l20 lab=P3[31:0]}
C {devices/lab_pin.sym} 1140 -540 0 0 {name=l21 lab=VIN}
C {sky130_fd_pr/res_high_po_0p69.sym} 1140 -440 0 0 {name=XRR3[31:0] L=8.63 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 -470 0 0 {name=l22 lab=P3[31:0]}
C {devices/lab_pin.sym} 1140 -410 0 0 {name=l23 lab=N[31:0]}
C {devices/lab_pin.sym} 1120 -440 0 0 {name=l24 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -540 0 0 {name=XMR4[31:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1500 -570 0 0 {name=l25 lab=VIN}
C {devices/lab_pin.sym} 1460 -540 0 0 {name=l26 lab=RANGE_N[3]}
C {devices/lab_pin.sym} 1500 -510 0 0 {name=l27 lab=P4[31:0]}
C {devices/lab_pin.sym} 1500 -540 0 0 {name=l28 lab=VIN}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 -440 0 0 {name=XRR4[31:0] L=11.96 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -470 0 0 {name=l29 lab=P4[31:0]}
C {devices/lab_pin.sym} 1500 -410 0 0 {name=l30 lab=N[31:0]}
C {devices/lab_pin.sym} 1480 -440 0 0 {name=l31 lab=VIN}
T {range legs 1 to 4, each off while its RANGE_N bit is high} 400 -380 0 0 0.2 0.2 {}
T {lengths step the unit conductance by 1.12 to 1.17 at the thresholds} 400 -360 0 0 0.2 0.2 {}
T {2 um series pfets keep RANGE_N near 100 fF and spread less than the poly} 400 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 -240 0 0 {name=XM[31:0] L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 40 -270 0 0 {name=l32 lab=N[31:0]}
C {devices/lab_pin.sym} 0 -240 0 0 {name=l33 lab=G[31:0]}
C {devices/lab_pin.sym} 40 -210 0 0 {name=l34 lab=VOUT}
C {devices/lab_pin.sym} 40 -240 0 0 {name=l35 lab=VIN}
T {switch, on while its gate is low} 100 -260 0 0 0.2 0.2 {}
T {8 um, its share of the drop spreads less over the corners than the poly} 100 -240 0 0 0.2 0.2 {}
T {Auxiliary unit, on while UP} 0 -120 0 0 0.3 0.3 {}
C {devices/code_shown.sym} 700 -120 0 0 {name=s1 only_toplevel=false value=".param aux_ratio=2.6"}
T {aux_ratio sets its conductance against a unit} 700 -60 0 0 0.2 0.2 {}
T {pfet widths scale by aux_ratio, poly lengths by its inverse} 700 -40 0 0 0.2 0.2 {}
T {1.116 um is the contact head of a 0.69 um leg as body length at tt} 700 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 40 0 0 0 {name=XRAA L='(3.01+1.116)/aux_ratio-1.116' model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 -30 0 0 {name=l36 lab=VIN}
C {devices/lab_pin.sym} 40 30 0 0 {name=l37 lab=NAUX}
C {devices/lab_pin.sym} 20 0 0 0 {name=l38 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=XMRA1 L=0.15 W='2*aux_ratio' nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad='0.58*aux_ratio' as='0.58*aux_ratio' pd='4*aux_ratio+0.58' ps='4*aux_ratio+0.58' nrd='0.145/aux_ratio' nrs='0.145/aux_ratio' sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l39 lab=VIN}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l40 lab=RANGE_N[0]}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l41 lab=PA1}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l42 lab=VIN}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 40 0 0 {name=XRRA1 L='(4.55+1.116)/aux_ratio-1.116' model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 10 0 0 {name=l43 lab=PA1}
C {devices/lab_pin.sym} 420 70 0 0 {name=l44 lab=NAUX}
C {devices/lab_pin.sym} 400 40 0 0 {name=l45 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 760 -60 0 0 {name=XMRA2 L=0.15 W='2*aux_ratio' nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad='0.58*aux_ratio' as='0.58*aux_ratio' pd='4*aux_ratio+0.58' ps='4*aux_ratio+0.58' nrd='0.145/aux_ratio' nrs='0.145/aux_ratio' sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -90 0 0 {name=l46 lab=VIN}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l47 lab=RANGE_N[1]}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l48 lab=PA2}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l49 lab=VIN}
C {sky130_fd_pr/res_high_po_0p69.sym} 780 40 0 0 {name=XRRA2 L='(6.29+1.116)/aux_ratio-1.116' model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 10 0 0 {name=l50 lab=PA2}
C {devices/lab_pin.sym} 780 70 0 0 {name=l51 lab=NAUX}
C {devices/lab_pin.sym} 760 40 0 0 {name=l52 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -60 0 0 {name=XMRA3 L=0.15 W='2*aux_ratio' nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad='0.58*aux_ratio' as='0.58*aux_ratio' pd='4*aux_ratio+0.58' ps='4*aux_ratio+0.58' nrd='0.145/aux_ratio' nrs='0.145/aux_ratio' sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 -90 0 0 {name=l53 lab=VIN}
C {devices/lab_pin.sym} 1100 -60 0 0 {name=l54 lab=RANGE_N[2]}
C {devices/lab_pin.sym} 1140 -30 0 0 {name=l55 lab=PA3}
C {devices/lab_pin.sym} 1140 -60 0 0 {name=l56 lab=VIN}
C {sky130_fd_pr/res_high_po_0p69.sym} 1140 40 0 0 {name=XRRA3 L='(8.63+1.116)/aux_ratio-1.116' model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 10 0 0 {name=l57 lab=PA3}
C {devices/lab_pin.sym} 1140 70 0 0 {name=l58 lab=NAUX}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l59 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -60 0 0 {name=XMRA4 L=0.15 W='2*aux_ratio' nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad='0.58*aux_ratio' as='0.58*aux_ratio' pd='4*aux_ratio+0.58' ps='4*aux_ratio+0.58' nrd='0.145/aux_ratio' nrs='0.145/aux_ratio' sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1500 -90 0 0 {name=l60 lab=VIN}
C {devices/lab_pin.sym} 1460 -60 0 0 {name=l61 lab=RANGE_N[3]}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l62 lab=PA4}
C {devices/lab_pin.sym} 1500 -60 0 0 {name=l63 lab=VIN}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 40 0 0 {name=XRRA4 L='(11.96+1.116)/aux_ratio-1.116' model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 10 0 0 {name=l64 lab=PA4}
C {devices/lab_pin.sym} 1500 70 0 0 {name=l65 lab=NAUX}
C {devices/lab_pin.sym} 1480 40 0 0 {name=l66 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 20 240 0 0 {name=XMA L=0.15 W='8*aux_ratio' nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad='1.16*aux_ratio' as='2.32*aux_ratio' pd='8*aux_ratio+0.58' ps='16*aux_ratio+1.16' nrd='0.0362/aux_ratio' nrs='0.0362/aux_ratio' sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 40 210 0 0 {name=l67 lab=NAUX}
C {devices/lab_pin.sym} 0 240 0 0 {name=l68 lab=GAUX}
C {devices/lab_pin.sym} 40 270 0 0 {name=l69 lab=VOUT}
C {devices/lab_pin.sym} 40 240 0 0 {name=l70 lab=VIN}
