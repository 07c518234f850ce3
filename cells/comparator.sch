v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with NAND SR latch} -560 -640 0 0 0.5 0.5 {}
C {devices/iopin.sym} -520 -520 0 0 {name=p1 lab=VDDC}
C {devices/iopin.sym} -520 -490 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -520 -460 0 0 {name=p3 lab=CLKC}
C {devices/ipin.sym} -520 -430 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -520 -400 0 0 {name=p5 lab=INN}
C {devices/opin.sym} -520 -370 0 0 {name=p6 lab=UP}
C {devices/opin.sym} -520 -340 0 0 {name=p7 lab=UPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MTAIL L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -530 0 0 {name=p8 lab=tail}
C {devices/lab_pin.sym} -20 -500 0 0 {name=p9 lab=CLKC}
C {devices/lab_pin.sym} 20 -470 0 0 {name=p10 lab=VSS}
C {devices/lab_pin.sym} 20 -500 0 0 {name=p11 lab=VSS}
T {clocked tail, small so the pair integrates at low overdrive} 70 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -500 0 0 {name=MBOOST L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -530 0 0 {name=p12 lab=tail}
C {devices/lab_pin.sym} 540 -500 0 0 {name=p13 lab=clk_late}
C {devices/lab_pin.sym} 580 -470 0 0 {name=p14 lab=VSS}
C {devices/lab_pin.sym} 580 -500 0 0 {name=p15 lab=VSS}
T {boost tail, on after integration to speed regeneration} 630 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -500 0 0 {name=MINP L=0.3 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 -530 0 0 {name=p16 lab=int_s}
C {devices/lab_pin.sym} 1100 -500 0 0 {name=p17 lab=INP}
C {devices/lab_pin.sym} 1140 -470 0 0 {name=p18 lab=tail}
C {devices/lab_pin.sym} 1140 -500 0 0 {name=p19 lab=VSS}
T {input pair, 3.6 um2 for about 3 mV of pair offset sigma} 1190 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -500 0 0 {name=MINN L=0.3 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -530 0 0 {name=p20 lab=int_r}
C {devices/lab_pin.sym} 1660 -500 0 0 {name=p21 lab=INN}
C {devices/lab_pin.sym} 1700 -470 0 0 {name=p22 lab=tail}
C {devices/lab_pin.sym} 1700 -500 0 0 {name=p23 lab=VSS}
T {input pair, matched to MINP} 1750 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -500 0 0 {name=MLNS L=0.25 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 -530 0 0 {name=p24 lab=latch_s}
C {devices/lab_pin.sym} 2220 -500 0 0 {name=p25 lab=latch_r}
C {devices/lab_pin.sym} 2260 -470 0 0 {name=p26 lab=int_s}
C {devices/lab_pin.sym} 2260 -500 0 0 {name=p27 lab=VSS}
T {latch nfet, L=0.25 halves its Vt mismatch} 2310 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -500 0 0 {name=MLNR L=0.25 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 -530 0 0 {name=p28 lab=latch_r}
C {devices/lab_pin.sym} 2780 -500 0 0 {name=p29 lab=latch_s}
C {devices/lab_pin.sym} 2820 -470 0 0 {name=p30 lab=int_r}
C {devices/lab_pin.sym} 2820 -500 0 0 {name=p31 lab=VSS}
T {latch nfet, matched to MLNS} 2870 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MLPS L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -270 0 0 {name=p32 lab=VDDC}
C {devices/lab_pin.sym} -20 -240 0 0 {name=p33 lab=latch_r}
C {devices/lab_pin.sym} 20 -210 0 0 {name=p34 lab=latch_s}
C {devices/lab_pin.sym} 20 -240 0 0 {name=p35 lab=VDDC}
T {latch pfet, its mismatch is not referred to the input} 70 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -240 0 0 {name=MLPR L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -270 0 0 {name=p36 lab=VDDC}
C {devices/lab_pin.sym} 540 -240 0 0 {name=p37 lab=latch_s}
C {devices/lab_pin.sym} 580 -210 0 0 {name=p38 lab=latch_r}
C {devices/lab_pin.sym} 580 -240 0 0 {name=p39 lab=VDDC}
T {latch pfet, matched to MLPS} 630 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -240 0 0 {name=MPCS L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 -270 0 0 {name=p40 lab=VDDC}
C {devices/lab_pin.sym} 1100 -240 0 0 {name=p41 lab=CLKC}
C {devices/lab_pin.sym} 1140 -210 0 0 {name=p42 lab=latch_s}
C {devices/lab_pin.sym} 1140 -240 0 0 {name=p43 lab=VDDC}
T {output precharge, resets well inside 5 ns} 1190 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -240 0 0 {name=MPCR L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -270 0 0 {name=p44 lab=VDDC}
C {devices/lab_pin.sym} 1660 -240 0 0 {name=p45 lab=CLKC}
C {devices/lab_pin.sym} 1700 -210 0 0 {name=p46 lab=latch_r}
C {devices/lab_pin.sym} 1700 -240 0 0 {name=p47 lab=VDDC}
T {output precharge} 1750 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -240 0 0 {name=MPIS L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 -270 0 0 {name=p48 lab=VDDC}
C {devices/lab_pin.sym} 2220 -240 0 0 {name=p49 lab=CLKC}
C {devices/lab_pin.sym} 2260 -210 0 0 {name=p50 lab=int_s}
C {devices/lab_pin.sym} 2260 -240 0 0 {name=p51 lab=VDDC}
T {integration node precharge} 2310 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -240 0 0 {name=MPIR L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 -270 0 0 {name=p52 lab=VDDC}
C {devices/lab_pin.sym} 2780 -240 0 0 {name=p53 lab=CLKC}
C {devices/lab_pin.sym} 2820 -210 0 0 {name=p54 lab=int_r}
C {devices/lab_pin.sym} 2820 -240 0 0 {name=p55 lab=VDDC}
T {integration node precharge} 2870 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MDL1N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -10 0 0 {name=p56 lab=clk_n}
C {devices/lab_pin.sym} -20 20 0 0 {name=p57 lab=CLKC}
C {devices/lab_pin.sym} 20 50 0 0 {name=p58 lab=VSS}
C {devices/lab_pin.sym} 20 20 0 0 {name=p59 lab=VSS}
T {boost delay, L=0.5 holds it past the integration} 70 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 20 0 0 {name=MDL1P L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -10 0 0 {name=p60 lab=VDDC}
C {devices/lab_pin.sym} 540 20 0 0 {name=p61 lab=CLKC}
C {devices/lab_pin.sym} 580 50 0 0 {name=p62 lab=clk_n}
C {devices/lab_pin.sym} 580 20 0 0 {name=p63 lab=VDDC}
T {boost delay} 630 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 20 0 0 {name=MDL2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 -10 0 0 {name=p64 lab=clk_late}
C {devices/lab_pin.sym} 1100 20 0 0 {name=p65 lab=clk_n}
C {devices/lab_pin.sym} 1140 50 0 0 {name=p66 lab=VSS}
C {devices/lab_pin.sym} 1140 20 0 0 {name=p67 lab=VSS}
T {boost gate driver} 1190 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 20 0 0 {name=MDL2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -10 0 0 {name=p68 lab=VDDC}
C {devices/lab_pin.sym} 1660 20 0 0 {name=p69 lab=clk_n}
C {devices/lab_pin.sym} 1700 50 0 0 {name=p70 lab=clk_late}
C {devices/lab_pin.sym} 1700 20 0 0 {name=p71 lab=VDDC}
T {boost gate driver} 1750 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MISN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 250 0 0 {name=p72 lab=set}
C {devices/lab_pin.sym} -20 280 0 0 {name=p73 lab=latch_s}
C {devices/lab_pin.sym} 20 310 0 0 {name=p74 lab=VSS}
C {devices/lab_pin.sym} 20 280 0 0 {name=p75 lab=VSS}
T {isolation inverter, same load on both outputs in either stored state} 70 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 280 0 0 {name=MISP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 250 0 0 {name=p76 lab=VDDC}
C {devices/lab_pin.sym} 540 280 0 0 {name=p77 lab=latch_s}
C {devices/lab_pin.sym} 580 310 0 0 {name=p78 lab=set}
C {devices/lab_pin.sym} 580 280 0 0 {name=p79 lab=VDDC}
T {strong pfet, trips early on the falling output} 630 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 280 0 0 {name=MIRN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 250 0 0 {name=p80 lab=reset}
C {devices/lab_pin.sym} 1100 280 0 0 {name=p81 lab=latch_r}
C {devices/lab_pin.sym} 1140 310 0 0 {name=p82 lab=VSS}
C {devices/lab_pin.sym} 1140 280 0 0 {name=p83 lab=VSS}
T {isolation inverter, matched to MISN} 1190 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 280 0 0 {name=MIRP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 250 0 0 {name=p84 lab=VDDC}
C {devices/lab_pin.sym} 1660 280 0 0 {name=p85 lab=latch_r}
C {devices/lab_pin.sym} 1700 310 0 0 {name=p86 lab=reset}
C {devices/lab_pin.sym} 1700 280 0 0 {name=p87 lab=VDDC}
T {matched to MISP} 1750 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 280 0 0 {name=MDSN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 250 0 0 {name=p88 lab=set_n}
C {devices/lab_pin.sym} 2220 280 0 0 {name=p89 lab=set}
C {devices/lab_pin.sym} 2260 310 0 0 {name=p90 lab=VSS}
C {devices/lab_pin.sym} 2260 280 0 0 {name=p91 lab=VSS}
T {latch input driver, fast falling edge} 2310 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 280 0 0 {name=MDSP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 250 0 0 {name=p92 lab=VDDC}
C {devices/lab_pin.sym} 2780 280 0 0 {name=p93 lab=set}
C {devices/lab_pin.sym} 2820 310 0 0 {name=p94 lab=set_n}
C {devices/lab_pin.sym} 2820 280 0 0 {name=p95 lab=VDDC}
T {precharge edge, not timed} 2870 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 280 0 0 {name=MDRN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3380 250 0 0 {name=p96 lab=reset_n}
C {devices/lab_pin.sym} 3340 280 0 0 {name=p97 lab=reset}
C {devices/lab_pin.sym} 3380 310 0 0 {name=p98 lab=VSS}
C {devices/lab_pin.sym} 3380 280 0 0 {name=p99 lab=VSS}
T {latch input driver, fast falling edge} 3430 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3920 280 0 0 {name=MDRP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3940 250 0 0 {name=p100 lab=VDDC}
C {devices/lab_pin.sym} 3900 280 0 0 {name=p101 lab=reset}
C {devices/lab_pin.sym} 3940 310 0 0 {name=p102 lab=reset_n}
C {devices/lab_pin.sym} 3940 280 0 0 {name=p103 lab=VDDC}
T {precharge edge, not timed} 3990 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=MUPS L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 510 0 0 {name=p104 lab=VDDC}
C {devices/lab_pin.sym} -20 540 0 0 {name=p105 lab=set_n}
C {devices/lab_pin.sym} 20 570 0 0 {name=p106 lab=UP}
C {devices/lab_pin.sym} 20 540 0 0 {name=p107 lab=VDDC}
T {sets UP into 27 fF} 70 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 540 0 0 {name=MUPH L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 510 0 0 {name=p108 lab=VDDC}
C {devices/lab_pin.sym} 540 540 0 0 {name=p109 lab=UPB}
C {devices/lab_pin.sym} 580 570 0 0 {name=p110 lab=UP}
C {devices/lab_pin.sym} 580 540 0 0 {name=p111 lab=VDDC}
T {holds UP, off the timed path} 630 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 540 0 0 {name=MUNH L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 510 0 0 {name=p112 lab=UP}
C {devices/lab_pin.sym} 1100 540 0 0 {name=p113 lab=UPB}
C {devices/lab_pin.sym} 1140 570 0 0 {name=p114 lab=up_stack}
C {devices/lab_pin.sym} 1140 540 0 0 {name=p115 lab=VSS}
T {clears UP into 27 fF, two in series} 1190 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 540 0 0 {name=MUNS L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 510 0 0 {name=p116 lab=up_stack}
C {devices/lab_pin.sym} 1660 540 0 0 {name=p117 lab=set_n}
C {devices/lab_pin.sym} 1700 570 0 0 {name=p118 lab=VSS}
C {devices/lab_pin.sym} 1700 540 0 0 {name=p119 lab=VSS}
T {at VSS, so its gate load does not depend on the state} 1750 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 540 0 0 {name=MBPR L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 510 0 0 {name=p120 lab=VDDC}
C {devices/lab_pin.sym} 2220 540 0 0 {name=p121 lab=reset_n}
C {devices/lab_pin.sym} 2260 570 0 0 {name=p122 lab=UPB}
C {devices/lab_pin.sym} 2260 540 0 0 {name=p123 lab=VDDC}
T {sets UPB, first gate of the falling UP path} 2310 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 540 0 0 {name=MBPH L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 510 0 0 {name=p124 lab=VDDC}
C {devices/lab_pin.sym} 2780 540 0 0 {name=p125 lab=UP}
C {devices/lab_pin.sym} 2820 570 0 0 {name=p126 lab=UPB}
C {devices/lab_pin.sym} 2820 540 0 0 {name=p127 lab=VDDC}
T {holds UPB} 2870 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 540 0 0 {name=MBNH L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3380 510 0 0 {name=p128 lab=UPB}
C {devices/lab_pin.sym} 3340 540 0 0 {name=p129 lab=UP}
C {devices/lab_pin.sym} 3380 570 0 0 {name=p130 lab=upb_stack}
C {devices/lab_pin.sym} 3380 540 0 0 {name=p131 lab=VSS}
T {clears UPB, off the timed path} 3430 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3920 540 0 0 {name=MBNR L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3940 510 0 0 {name=p132 lab=upb_stack}
C {devices/lab_pin.sym} 3900 540 0 0 {name=p133 lab=reset_n}
C {devices/lab_pin.sym} 3940 570 0 0 {name=p134 lab=VSS}
C {devices/lab_pin.sym} 3940 540 0 0 {name=p135 lab=VSS}
T {at VSS, as MUNS} 3990 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=p136 lab=INP}
C {devices/lab_pin.sym} 0 830 0 0 {name=p137 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 800 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 770 0 0 {name=p138 lab=INP}
C {devices/lab_pin.sym} 560 830 0 0 {name=p139 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 800 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 770 0 0 {name=p140 lab=INP}
C {devices/lab_pin.sym} 1120 830 0 0 {name=p141 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 800 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 770 0 0 {name=p142 lab=INP}
C {devices/lab_pin.sym} 1680 830 0 0 {name=p143 lab=VSS}
T {VREF filter, 4 x 1 pF holds the kickback through 1 kOhm near 2 mV} 1760 840 0 0 0.2 0.2 {}
