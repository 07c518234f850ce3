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
C {devices/ipin.sym} -240 -450 0 0 {name=p4 lab=GF[1:0]}
C {devices/ipin.sym} -240 -420 0 0 {name=p5 lab=GAUX}
C {devices/ipin.sym} -240 -390 0 0 {name=p6 lab=GAUXF}
C {devices/ipin.sym} -240 -360 0 0 {name=p7 lab=RANGE_N[3:0]}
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
T {2 um series pfets keep RANGE_N near 110 fF and spread less than the poly} 400 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 -240 0 0 {name=XM[31:0] L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 40 -270 0 0 {name=l32 lab=N[31:0]}
C {devices/lab_pin.sym} 0 -240 0 0 {name=l33 lab=G[31:0]}
C {devices/lab_pin.sym} 40 -210 0 0 {name=l34 lab=VOUT}
C {devices/lab_pin.sym} 40 -240 0 0 {name=l35 lab=VIN}
T {switch, on while its gate is low} 100 -260 0 0 0.2 0.2 {}
T {8 um, its share of the drop spreads less over the corners than the poly} 100 -240 0 0 0.2 0.2 {}
T {Auxiliary part on GAUX, at both speeds} 0 -120 0 0 0.3 0.3 {}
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
T {switch, on while GAUX is low} 100 220 0 0 0.2 0.2 {}
T {every device is the unit one scaled by aux_ratio} 100 240 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 1900 -120 0 0 {name=s1 only_toplevel=false value=".param aux_ratio=1.25 auxf_ratio=1.35"}
T {aux_ratio and auxf_ratio set each part against a unit} 1900 -60 0 0 0.2 0.2 {}
T {the two add up to the 2.6 units of fast mode} 1900 -40 0 0 0.2 0.2 {}
T {pfet widths scale by the ratio, poly lengths by its inverse} 1900 -20 0 0 0.2 0.2 {}
T {1.116 um is the contact head of a 0.69 um leg as body length at tt} 1900 0 0 0 0.2 0.2 {}
T {Auxiliary part on GAUXF, fast mode only} 0 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 40 480 0 0 {name=XRAF L='(3.01+1.116)/auxf_ratio-1.116' model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 450 0 0 {name=l71 lab=VIN}
C {devices/lab_pin.sym} 40 510 0 0 {name=l72 lab=NAUXF}
C {devices/lab_pin.sym} 20 480 0 0 {name=l73 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 400 420 0 0 {name=XMRF1 L=0.15 W='2*auxf_ratio' nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad='0.58*auxf_ratio' as='0.58*auxf_ratio' pd='4*auxf_ratio+0.58' ps='4*auxf_ratio+0.58' nrd='0.145/auxf_ratio' nrs='0.145/auxf_ratio' sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 390 0 0 {name=l74 lab=VIN}
C {devices/lab_pin.sym} 380 420 0 0 {name=l75 lab=RANGE_N[0]}
C {devices/lab_pin.sym} 420 450 0 0 {name=l76 lab=PF1}
C {devices/lab_pin.sym} 420 420 0 0 {name=l77 lab=VIN}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 520 0 0 {name=XRRF1 L='(4.55+1.116)/auxf_ratio-1.116' model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 490 0 0 {name=l78 lab=PF1}
C {devices/lab_pin.sym} 420 550 0 0 {name=l79 lab=NAUXF}
C {devices/lab_pin.sym} 400 520 0 0 {name=l80 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 760 420 0 0 {name=XMRF2 L=0.15 W='2*auxf_ratio' nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad='0.58*auxf_ratio' as='0.58*auxf_ratio' pd='4*auxf_ratio+0.58' ps='4*auxf_ratio+0.58' nrd='0.145/auxf_ratio' nrs='0.145/auxf_ratio' sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 390 0 0 {name=l81 lab=VIN}
C {devices/lab_pin.sym} 740 420 0 0 {name=l82 lab=RANGE_N[1]}
C {devices/lab_pin.sym} 780 450 0 0 {name=l83 lab=PF2}
C {devices/lab_pin.sym} 780 420 0 0 {name=l84 lab=VIN}
C {sky130_fd_pr/res_high_po_0p69.sym} 780 520 0 0 {name=XRRF2 L='(6.29+1.116)/auxf_ratio-1.116' model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 490 0 0 {name=l85 lab=PF2}
C {devices/lab_pin.sym} 780 550 0 0 {name=l86 lab=NAUXF}
C {devices/lab_pin.sym} 760 520 0 0 {name=l87 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1120 420 0 0 {name=XMRF3 L=0.15 W='2*auxf_ratio' nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad='0.58*auxf_ratio' as='0.58*auxf_ratio' pd='4*auxf_ratio+0.58' ps='4*auxf_ratio+0.58' nrd='0.145/auxf_ratio' nrs='0.145/auxf_ratio' sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 390 0 0 {name=l88 lab=VIN}
C {devices/lab_pin.sym} 1100 420 0 0 {name=l89 lab=RANGE_N[2]}
C {devices/lab_pin.sym} 1140 450 0 0 {name=l90 lab=PF3}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l91 lab=VIN}
C {sky130_fd_pr/res_high_po_0p69.sym} 1140 520 0 0 {name=XRRF3 L='(8.63+1.116)/auxf_ratio-1.116' model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 490 0 0 {name=l92 lab=PF3}
C {devices/lab_pin.sym} 1140 550 0 0 {name=l93 lab=NAUXF}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l94 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1480 420 0 0 {name=XMRF4 L=0.15 W='2*auxf_ratio' nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad='0.58*auxf_ratio' as='0.58*auxf_ratio' pd='4*auxf_ratio+0.58' ps='4*auxf_ratio+0.58' nrd='0.145/auxf_ratio' nrs='0.145/auxf_ratio' sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1500 390 0 0 {name=l95 lab=VIN}
C {devices/lab_pin.sym} 1460 420 0 0 {name=l96 lab=RANGE_N[3]}
C {devices/lab_pin.sym} 1500 450 0 0 {name=l97 lab=PF4}
C {devices/lab_pin.sym} 1500 420 0 0 {name=l98 lab=VIN}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 520 0 0 {name=XRRF4 L='(11.96+1.116)/auxf_ratio-1.116' model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 490 0 0 {name=l99 lab=PF4}
C {devices/lab_pin.sym} 1500 550 0 0 {name=l100 lab=NAUXF}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l101 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 20 720 0 0 {name=XMF L=0.15 W='8*auxf_ratio' nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad='1.16*auxf_ratio' as='2.32*auxf_ratio' pd='8*auxf_ratio+0.58' ps='16*auxf_ratio+1.16' nrd='0.0362/auxf_ratio' nrs='0.0362/auxf_ratio' sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 40 690 0 0 {name=l102 lab=NAUXF}
C {devices/lab_pin.sym} 0 720 0 0 {name=l103 lab=GAUXF}
C {devices/lab_pin.sym} 40 750 0 0 {name=l104 lab=VOUT}
C {devices/lab_pin.sym} 40 720 0 0 {name=l105 lab=VIN}
T {switch, on while GAUXF is low} 100 700 0 0 0.2 0.2 {}
T {every device is the unit one scaled by auxf_ratio} 100 720 0 0 0.2 0.2 {}
T {Half unit on GF[1]} 0 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 40 960 0 0 {name=XRHA[1:0] L=3.01 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 930 0 0 {name=l106 lab=VIN,HA}
C {devices/lab_pin.sym} 40 990 0 0 {name=l107 lab=HA,NH}
C {devices/lab_pin.sym} 20 960 0 0 {name=l108 lab=VIN}
T {leg A, 2 unit legs in series for half its conductance} 80 940 0 0 0.2 0.2 {}
T {unit lengths keep the contact heads in the unit proportion over the corners} 80 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=XMHR1[1:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 870 0 0 {name=l109 lab=VIN,HS1}
C {devices/lab_pin.sym} 380 900 0 0 {name=l110 lab=RANGE_N[0]}
C {devices/lab_pin.sym} 420 930 0 0 {name=l111 lab=HS1,HP1}
C {devices/lab_pin.sym} 420 900 0 0 {name=l112 lab=VIN}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 1000 0 0 {name=XRHR1[1:0] L=4.55 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 970 0 0 {name=l113 lab=HP1,HR1}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l114 lab=HR1,NH}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l115 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 760 900 0 0 {name=XMHR2[1:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 870 0 0 {name=l116 lab=VIN,HS2}
C {devices/lab_pin.sym} 740 900 0 0 {name=l117 lab=RANGE_N[1]}
C {devices/lab_pin.sym} 780 930 0 0 {name=l118 lab=HS2,HP2}
C {devices/lab_pin.sym} 780 900 0 0 {name=l119 lab=VIN}
C {sky130_fd_pr/res_high_po_0p69.sym} 780 1000 0 0 {name=XRHR2[1:0] L=6.29 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 970 0 0 {name=l120 lab=HP2,HR2}
C {devices/lab_pin.sym} 780 1030 0 0 {name=l121 lab=HR2,NH}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l122 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1120 900 0 0 {name=XMHR3[1:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 870 0 0 {name=l123 lab=VIN,HS3}
C {devices/lab_pin.sym} 1100 900 0 0 {name=l124 lab=RANGE_N[2]}
C {devices/lab_pin.sym} 1140 930 0 0 {name=l125 lab=HS3,HP3}
C {devices/lab_pin.sym} 1140 900 0 0 {name=l126 lab=VIN}
C {sky130_fd_pr/res_high_po_0p69.sym} 1140 1000 0 0 {name=XRHR3[1:0] L=8.63 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 970 0 0 {name=l127 lab=HP3,HR3}
C {devices/lab_pin.sym} 1140 1030 0 0 {name=l128 lab=HR3,NH}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l129 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1480 900 0 0 {name=XMHR4[1:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l130 lab=VIN,HS4}
C {devices/lab_pin.sym} 1460 900 0 0 {name=l131 lab=RANGE_N[3]}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l132 lab=HS4,HP4}
C {devices/lab_pin.sym} 1500 900 0 0 {name=l133 lab=VIN}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 1000 0 0 {name=XRHR4[1:0] L=11.96 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l134 lab=HP4,HR4}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l135 lab=HR4,NH}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l136 lab=VIN}
T {range legs 1 to 4, each 2 unit legs in series behind 2 unit series pfets} 400 1060 0 0 0.2 0.2 {}
T {narrower series pfets drift from the unit over the corners, because the kit} 400 1080 0 0 0.2 0.2 {}
T {shifts the pfet threshold by a term in 1/W (1 um put the half 2.4% low at ss_cold)} 400 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 1200 0 0 {name=XMH[1:0] L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 40 1170 0 0 {name=l137 lab=NH,HM}
C {devices/lab_pin.sym} 0 1200 0 0 {name=l138 lab=GF[1]}
C {devices/lab_pin.sym} 40 1230 0 0 {name=l139 lab=HM,VOUT}
C {devices/lab_pin.sym} 40 1200 0 0 {name=l140 lab=VIN}
T {switch, on while GF[1] is low} 100 1180 0 0 0.2 0.2 {}
T {2 unit switches in series, because one narrower switch ran 1% low} 100 1200 0 0 0.2 0.2 {}
T {Quarter unit on GF[0]} 0 1320 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 40 1440 0 0 {name=XRQA[3:0] L=3.01 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 1410 0 0 {name=l141 lab=VIN,QA[1:3]}
C {devices/lab_pin.sym} 40 1470 0 0 {name=l142 lab=QA[1:3],NQ}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l143 lab=VIN}
T {leg A, 4 unit legs in series for a quarter of its conductance} 80 1420 0 0 0.2 0.2 {}
T {unit lengths keep the contact heads in the unit proportion over the corners} 80 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1380 0 0 {name=XMQR1[3:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1350 0 0 {name=l144 lab=VIN,QS1[1:3]}
C {devices/lab_pin.sym} 380 1380 0 0 {name=l145 lab=RANGE_N[0]}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l146 lab=QS1[1:3],QP1}
C {devices/lab_pin.sym} 420 1380 0 0 {name=l147 lab=VIN}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 1480 0 0 {name=XRQR1[3:0] L=4.55 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1450 0 0 {name=l148 lab=QP1,QR1[1:3]}
C {devices/lab_pin.sym} 420 1510 0 0 {name=l149 lab=QR1[1:3],NQ}
C {devices/lab_pin.sym} 400 1480 0 0 {name=l150 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 760 1380 0 0 {name=XMQR2[3:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 1350 0 0 {name=l151 lab=VIN,QS2[1:3]}
C {devices/lab_pin.sym} 740 1380 0 0 {name=l152 lab=RANGE_N[1]}
C {devices/lab_pin.sym} 780 1410 0 0 {name=l153 lab=QS2[1:3],QP2}
C {devices/lab_pin.sym} 780 1380 0 0 {name=l154 lab=VIN}
C {sky130_fd_pr/res_high_po_0p69.sym} 780 1480 0 0 {name=XRQR2[3:0] L=6.29 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1450 0 0 {name=l155 lab=QP2,QR2[1:3]}
C {devices/lab_pin.sym} 780 1510 0 0 {name=l156 lab=QR2[1:3],NQ}
C {devices/lab_pin.sym} 760 1480 0 0 {name=l157 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1380 0 0 {name=XMQR3[3:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 1350 0 0 {name=l158 lab=VIN,QS3[1:3]}
C {devices/lab_pin.sym} 1100 1380 0 0 {name=l159 lab=RANGE_N[2]}
C {devices/lab_pin.sym} 1140 1410 0 0 {name=l160 lab=QS3[1:3],QP3}
C {devices/lab_pin.sym} 1140 1380 0 0 {name=l161 lab=VIN}
C {sky130_fd_pr/res_high_po_0p69.sym} 1140 1480 0 0 {name=XRQR3[3:0] L=8.63 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 1450 0 0 {name=l162 lab=QP3,QR3[1:3]}
C {devices/lab_pin.sym} 1140 1510 0 0 {name=l163 lab=QR3[1:3],NQ}
C {devices/lab_pin.sym} 1120 1480 0 0 {name=l164 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1380 0 0 {name=XMQR4[3:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1500 1350 0 0 {name=l165 lab=VIN,QS4[1:3]}
C {devices/lab_pin.sym} 1460 1380 0 0 {name=l166 lab=RANGE_N[3]}
C {devices/lab_pin.sym} 1500 1410 0 0 {name=l167 lab=QS4[1:3],QP4}
C {devices/lab_pin.sym} 1500 1380 0 0 {name=l168 lab=VIN}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 1480 0 0 {name=XRQR4[3:0] L=11.96 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1450 0 0 {name=l169 lab=QP4,QR4[1:3]}
C {devices/lab_pin.sym} 1500 1510 0 0 {name=l170 lab=QR4[1:3],NQ}
C {devices/lab_pin.sym} 1480 1480 0 0 {name=l171 lab=VIN}
T {range legs 1 to 4, each 4 unit legs in series behind 4 unit series pfets} 400 1540 0 0 0.2 0.2 {}
T {narrower series pfets drift from the unit over the corners, because the kit} 400 1560 0 0 0.2 0.2 {}
T {shifts the pfet threshold by a term in 1/W (0.5 um put the quarter 5% low at ss_cold)} 400 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 1680 0 0 {name=XMQ[3:0] L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 40 1650 0 0 {name=l172 lab=NQ,QM[1:3]}
C {devices/lab_pin.sym} 0 1680 0 0 {name=l173 lab=GF[0]}
C {devices/lab_pin.sym} 40 1710 0 0 {name=l174 lab=QM[1:3],VOUT}
C {devices/lab_pin.sym} 40 1680 0 0 {name=l175 lab=VIN}
T {switch, on while GF[0] is low} 100 1660 0 0 0.2 0.2 {}
T {4 unit switches in series, because one narrower switch ran 2% low} 100 1680 0 0 0.2 0.2 {}
