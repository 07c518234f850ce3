* two small kit-like cells for the transistor counter
.subckt tiny_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends tiny_inv
.subckt tiny_nand A B VGND VNB VPB VPWR Y
X0 VGND B n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 n1 A Y VNB sky130_fd_pr__special_nfet_01v8 w=650000u l=150000u
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends tiny_nand
