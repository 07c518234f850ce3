* Cut of the synthesised controller around ring bit 0 and the ring clock
* Every instance on units_next_0, units_0, ring_clock and ring_step, as
* the jigs copy them.

.subckt sky130_fd_sc_hd__a32oi_1 A1 A2 A3 B1 B2 VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__dlclkp_4 CLK GATE VGND VNB VPB VPWR GCLK
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
.ends

.subckt dldo_logic VDDC VSS CLKR
X_135_ _040_ _042_ _044_ VSS VSS VDDC VDDC ring_step sky130_fd_sc_hd__nand3_1
X_190_ ring_clock marker_0_d running VSS VSS VDDC VDDC marker_0 sky130_fd_sc_hd__dfrtp_1
X_191_ ring_clock marker_1_d running VSS VSS VDDC VDDC marker_1 sky130_fd_sc_hd__dfrtp_1
X_192_ ring_clock units_next_0 running VSS VSS VDDC VDDC units_0 sky130_fd_sc_hd__dfrtp_1
X_193_ ring_clock units_next_1 running VSS VSS VDDC VDDC units_1 sky130_fd_sc_hd__dfrtp_1
X_194_ ring_clock units_next_2 running VSS VSS VDDC VDDC units_2 sky130_fd_sc_hd__dfrtp_1
X_195_ ring_clock units_next_3 running VSS VSS VDDC VDDC units_3 sky130_fd_sc_hd__dfrtp_1
X_196_ ring_clock units_next_4 running VSS VSS VDDC VDDC units_4 sky130_fd_sc_hd__dfrtp_1
X_197_ ring_clock units_next_5 running VSS VSS VDDC VDDC units_5 sky130_fd_sc_hd__dfrtp_1
X_198_ ring_clock units_next_6 running VSS VSS VDDC VDDC units_6 sky130_fd_sc_hd__dfrtp_1
X_199_ ring_clock units_next_7 running VSS VSS VDDC VDDC units_7 sky130_fd_sc_hd__dfrtp_1
X_200_ ring_clock units_next_8 running VSS VSS VDDC VDDC units_8 sky130_fd_sc_hd__dfrtp_1
X_201_ ring_clock units_next_9 running VSS VSS VDDC VDDC units_9 sky130_fd_sc_hd__dfrtp_1
X_202_ ring_clock units_next_10 running VSS VSS VDDC VDDC units_10 sky130_fd_sc_hd__dfrtp_1
X_203_ ring_clock units_next_11 running VSS VSS VDDC VDDC units_11 sky130_fd_sc_hd__dfrtp_1
X_204_ ring_clock units_next_12 running VSS VSS VDDC VDDC units_12 sky130_fd_sc_hd__dfrtp_1
X_205_ ring_clock units_next_13 running VSS VSS VDDC VDDC units_13 sky130_fd_sc_hd__dfrtp_1
X_206_ ring_clock units_next_14 running VSS VSS VDDC VDDC units_14 sky130_fd_sc_hd__dfrtp_1
X_207_ ring_clock units_next_15 running VSS VSS VDDC VDDC units_15 sky130_fd_sc_hd__dfrtp_1
X_208_ ring_clock units_next_16 running VSS VSS VDDC VDDC units_16 sky130_fd_sc_hd__dfrtp_1
X_209_ ring_clock units_next_17 running VSS VSS VDDC VDDC units_17 sky130_fd_sc_hd__dfrtp_1
X_210_ ring_clock units_next_18 running VSS VSS VDDC VDDC units_18 sky130_fd_sc_hd__dfrtp_1
X_211_ ring_clock units_next_19 running VSS VSS VDDC VDDC units_19 sky130_fd_sc_hd__dfrtp_1
X_212_ ring_clock units_next_20 running VSS VSS VDDC VDDC units_20 sky130_fd_sc_hd__dfrtp_1
X_213_ ring_clock units_next_21 running VSS VSS VDDC VDDC units_21 sky130_fd_sc_hd__dfrtp_1
X_214_ ring_clock units_next_22 running VSS VSS VDDC VDDC units_22 sky130_fd_sc_hd__dfrtp_1
X_215_ ring_clock units_next_23 running VSS VSS VDDC VDDC units_23 sky130_fd_sc_hd__dfrtp_1
X_216_ ring_clock units_next_24 running VSS VSS VDDC VDDC units_24 sky130_fd_sc_hd__dfrtp_1
X_217_ ring_clock units_next_25 running VSS VSS VDDC VDDC units_25 sky130_fd_sc_hd__dfrtp_1
X_218_ ring_clock units_next_26 running VSS VSS VDDC VDDC units_26 sky130_fd_sc_hd__dfrtp_1
X_219_ ring_clock units_next_27 running VSS VSS VDDC VDDC units_27 sky130_fd_sc_hd__dfrtp_1
X_220_ ring_clock units_next_28 running VSS VSS VDDC VDDC units_28 sky130_fd_sc_hd__dfrtp_1
X_221_ ring_clock units_next_29 running VSS VSS VDDC VDDC units_29 sky130_fd_sc_hd__dfrtp_1
X_222_ ring_clock units_next_30 running VSS VSS VDDC VDDC units_30 sky130_fd_sc_hd__dfrtp_1
X_223_ ring_clock units_next_31 running VSS VSS VDDC VDDC units_31 sky130_fd_sc_hd__dfrtp_1
Xring_bit_0_gate_driver units_0 VSS VSS VDDC VDDC G_0 sky130_fd_sc_hd__inv_1
Xring_bit_0_marked_free_gate units_0 units_31 select_n_0 VSS VSS VDDC VDDC ring_bit_0_marked_free sky130_fd_sc_hd__nand3_1
Xring_bit_0_marked_next_gate select_n_0 G_0 G_31 down ring_bit_0_marked_free VSS VSS VDDC VDDC units_next_0 sky130_fd_sc_hd__a32oi_1
Xring_bit_1_odd_off_gate units_1 units_0 VSS VSS VDDC VDDC ring_bit_1_odd_both_off sky130_fd_sc_hd__nor2_1
Xring_bit_1_odd_pair_gate units_1 units_0 VSS VSS VDDC VDDC ring_bit_1_odd_both_on_n sky130_fd_sc_hd__nand2_1
Xring_gate CLKR ring_step VSS VSS VDDC VDDC ring_clock sky130_fd_sc_hd__dlclkp_4
.ends
