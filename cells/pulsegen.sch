v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDDC}
C {devices/iopin.sym} -300 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -260 0 0 {name=p3 lab=CLKC}
C {devices/opin.sym} -300 -240 0 0 {name=p4 lab=CLKR}
T {bias} -20 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MBIASP L=3.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l1 lab=VDDC}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 lab=bias}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=VDDC}
T {long L sets 3.2 uA at tt, gate at VSS keeps it up when cold} 130 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MBIASN L=2 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=bias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=bias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {mirror input, same W/L as MSTARVE} 130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MDECAP L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 120 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} -20 150 0 0 {name=l10 lab=bias}
C {devices/lab_pin.sym} 20 180 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 150 0 1 {name=l12 lab=VSS}
T {about 70 fF, holds bias against the gate kick of MSTARVE} 130 140 0 0 0.2 0.2 {}
T {starved ramp} 1280 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -150 0 0 {name=MRESET L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l13 lab=VDDC}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l14 lab=CLKC}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l15 lab=ramp}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l16 lab=VDDC}
T {minimum size keeps its turn-off kick on ramp small} 1430 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MSTARVE L=2 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l17 lab=ramp}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l18 lab=bias}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l20 lab=VSS}
T {width sets the ramp current, 1:1 with MBIASN} 1430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=MRAMPCAP L=0.7 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l22 lab=ramp}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l24 lab=VSS}
T {ramp load, L trims tc to 2.8 ns at ss_hot} 1430 140 0 0 0.2 0.2 {}
T {threshold detector} 2580 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -150 0 0 {name=MDETP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -180 0 1 {name=l25 lab=VDDC}
C {devices/lab_pin.sym} 2580 -150 0 0 {name=l26 lab=ramp}
C {devices/lab_pin.sym} 2620 -120 0 1 {name=l27 lab=delayed}
C {devices/lab_pin.sym} 2620 -150 0 1 {name=l28 lab=VDDC}
T {equal to MDETN so the trip sits below mid-supply} 2730 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MDETN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l29 lab=delayed}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l30 lab=ramp}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l32 lab=VSS}
T {wide pull-down lowers the trip and flattens tc over temperature} 2730 -10 0 0 0.2 0.2 {}
T {NAND of CLKC and delayed} 3880 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -150 0 0 {name=MANDPA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3920 -180 0 1 {name=l33 lab=VDDC}
C {devices/lab_pin.sym} 3880 -150 0 0 {name=l34 lab=CLKC}
C {devices/lab_pin.sym} 3920 -120 0 1 {name=l35 lab=pulse_n}
C {devices/lab_pin.sym} 3920 -150 0 1 {name=l36 lab=VDDC}
T {ends the pulse promptly when CLKC falls} 4030 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=MANDPB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l37 lab=VDDC}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l38 lab=delayed}
C {devices/lab_pin.sym} 3920 30 0 1 {name=l39 lab=pulse_n}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l40 lab=VDDC}
T {same as MANDPA} 4030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 150 0 0 {name=MANDNA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3920 120 0 1 {name=l41 lab=pulse_n}
C {devices/lab_pin.sym} 3880 150 0 0 {name=l42 lab=CLKC}
C {devices/lab_pin.sym} 3920 180 0 1 {name=l43 lab=stack}
C {devices/lab_pin.sym} 3920 150 0 1 {name=l44 lab=VSS}
T {series pair at twice the unit width} 4030 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 300 0 0 {name=MANDNB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3920 270 0 1 {name=l45 lab=stack}
C {devices/lab_pin.sym} 3880 300 0 0 {name=l46 lab=delayed}
C {devices/lab_pin.sym} 3920 330 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 3920 300 0 1 {name=l48 lab=VSS}
T {series pair at twice the unit width} 4030 290 0 0 0.2 0.2 {}
T {output driver} 5180 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -150 0 0 {name=MOUTP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5220 -180 0 1 {name=l49 lab=VDDC}
C {devices/lab_pin.sym} 5180 -150 0 0 {name=l50 lab=pulse_n}
C {devices/lab_pin.sym} 5220 -120 0 1 {name=l51 lab=CLKR}
C {devices/lab_pin.sym} 5220 -150 0 1 {name=l52 lab=VDDC}
T {drives clkbuf_8 and about 15 fF of wire} 5330 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 0 0 0 {name=MOUTN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5220 -30 0 1 {name=l53 lab=CLKR}
C {devices/lab_pin.sym} 5180 0 0 0 {name=l54 lab=pulse_n}
C {devices/lab_pin.sym} 5220 30 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 5220 0 0 1 {name=l56 lab=VSS}
T {half of MOUTP for balanced edges} 5330 -10 0 0 0.2 0.2 {}
