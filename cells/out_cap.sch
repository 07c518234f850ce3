v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Crold output capacitor} -240 -220 0 0 0.4 0.4 {}
C {devices/iopin.sym} -240 -140 0 0 {name=p1 lab=VOUT}
C {devices/iopin.sym} -240 -110 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -60 0 0 {name=XC[219:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {220 tiles of 30 x 30 um, 1.82 pF each at typical, 400 pF} 40 -80 0 0 0.2 0.2 {}
T {top plate on VOUT, bottom plate on VSS} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l1 lab=VOUT}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l2 lab=VSS}
