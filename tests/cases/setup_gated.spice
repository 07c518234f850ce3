* Gated ring test netlist: the ring netlist with its clock from a clock gate
* The ring clock comes from a dlclkp_4 on CLKR whose enable ring_step is
* driven by a nand3_1. A fine count register on CLKR takes its D from
* another nand3_1.

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__dlclkp_4 CLK GATE VGND VNB VPB VPWR GCLK
.ends
.subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__o21ai_0 A1 A2 B1 VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__a31oi_1 A1 A2 A3 B1 VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends

.subckt dldo_logic VDDC VSS CLK CLKR UP
Xclock CLKR ring_step VSS VSS VDDC VDDC clkr_tree sky130_fd_sc_hd__dlclkp_4
Xstep fine UP rst_n VSS VSS VDDC VDDC ring_step sky130_fd_sc_hd__nand3_1
Xfine CLKR fine_d rst_n VSS VSS VDDC VDDC fine sky130_fd_sc_hd__dfrtp_1
Xfinenext fine UP ptr VSS VSS VDDC VDDC fine_d sky130_fd_sc_hd__nand3_1
Xup UP VSS VSS VDDC VDDC up_fanout sky130_fd_sc_hd__buf_2
Xnext0 units_0 units_31 up_fanout VSS VSS VDDC VDDC units_next_0 sky130_fd_sc_hd__o21ai_0
Xbit0 clkr_tree units_next_0 rst_n VSS VSS VDDC VDDC units_0 sky130_fd_sc_hd__dfrtp_1
Xnext1 units_1 units_0 up_fanout VSS VSS VDDC VDDC units_next_1 sky130_fd_sc_hd__o21ai_0
Xbit1 clkr_tree units_next_1 rst_n VSS VSS VDDC VDDC units_1 sky130_fd_sc_hd__dfrtp_1
Xnext2 units_2 units_1 up_fanout VSS VSS VDDC VDDC units_next_2 sky130_fd_sc_hd__o21ai_0
Xbit2 clkr_tree units_next_2 rst_n VSS VSS VDDC VDDC units_2 sky130_fd_sc_hd__dfrtp_1
Xnext3 units_3 units_2 up_fanout VSS VSS VDDC VDDC units_next_3 sky130_fd_sc_hd__o21ai_0
Xbit3 clkr_tree units_next_3 rst_n VSS VSS VDDC VDDC units_3 sky130_fd_sc_hd__dfrtp_1
Xnext4 units_4 units_3 up_fanout VSS VSS VDDC VDDC units_next_4 sky130_fd_sc_hd__o21ai_0
Xbit4 clkr_tree units_next_4 rst_n VSS VSS VDDC VDDC units_4 sky130_fd_sc_hd__dfrtp_1
Xnext5 units_5 units_4 up_fanout VSS VSS VDDC VDDC units_next_5 sky130_fd_sc_hd__o21ai_0
Xbit5 clkr_tree units_next_5 rst_n VSS VSS VDDC VDDC units_5 sky130_fd_sc_hd__dfrtp_1
Xnext6 units_6 units_5 up_fanout VSS VSS VDDC VDDC units_next_6 sky130_fd_sc_hd__o21ai_0
Xbit6 clkr_tree units_next_6 rst_n VSS VSS VDDC VDDC units_6 sky130_fd_sc_hd__dfrtp_1
Xnext7 units_7 units_6 up_fanout VSS VSS VDDC VDDC units_next_7 sky130_fd_sc_hd__o21ai_0
Xbit7 clkr_tree units_next_7 rst_n VSS VSS VDDC VDDC units_7 sky130_fd_sc_hd__dfrtp_1
Xnext8 units_8 units_7 up_fanout VSS VSS VDDC VDDC units_next_8 sky130_fd_sc_hd__o21ai_0
Xbit8 clkr_tree units_next_8 rst_n VSS VSS VDDC VDDC units_8 sky130_fd_sc_hd__dfrtp_1
Xnext9 units_9 units_8 up_fanout VSS VSS VDDC VDDC units_next_9 sky130_fd_sc_hd__o21ai_0
Xbit9 clkr_tree units_next_9 rst_n VSS VSS VDDC VDDC units_9 sky130_fd_sc_hd__dfrtp_1
Xnext10 units_10 units_9 up_fanout VSS VSS VDDC VDDC units_next_10 sky130_fd_sc_hd__o21ai_0
Xbit10 clkr_tree units_next_10 rst_n VSS VSS VDDC VDDC units_10 sky130_fd_sc_hd__dfrtp_1
Xnext11 units_11 units_10 up_fanout VSS VSS VDDC VDDC units_next_11 sky130_fd_sc_hd__o21ai_0
Xbit11 clkr_tree units_next_11 rst_n VSS VSS VDDC VDDC units_11 sky130_fd_sc_hd__dfrtp_1
Xnext12 units_12 units_11 up_fanout VSS VSS VDDC VDDC units_next_12 sky130_fd_sc_hd__o21ai_0
Xbit12 clkr_tree units_next_12 rst_n VSS VSS VDDC VDDC units_12 sky130_fd_sc_hd__dfrtp_1
Xnext13 units_13 units_12 up_fanout VSS VSS VDDC VDDC units_next_13 sky130_fd_sc_hd__o21ai_0
Xbit13 clkr_tree units_next_13 rst_n VSS VSS VDDC VDDC units_13 sky130_fd_sc_hd__dfrtp_1
Xnext14 units_14 units_13 up_fanout VSS VSS VDDC VDDC units_next_14 sky130_fd_sc_hd__o21ai_0
Xbit14 clkr_tree units_next_14 rst_n VSS VSS VDDC VDDC units_14 sky130_fd_sc_hd__dfrtp_1
Xnext15 units_15 units_14 up_fanout VSS VSS VDDC VDDC units_next_15 sky130_fd_sc_hd__o21ai_0
Xbit15 clkr_tree units_next_15 rst_n VSS VSS VDDC VDDC units_15 sky130_fd_sc_hd__dfrtp_1
Xnext16 units_16 units_15 up_fanout VSS VSS VDDC VDDC units_next_16 sky130_fd_sc_hd__o21ai_0
Xbit16 clkr_tree units_next_16 rst_n VSS VSS VDDC VDDC units_16 sky130_fd_sc_hd__dfrtp_1
Xnext17 units_17 units_16 up_fanout VSS VSS VDDC VDDC units_next_17 sky130_fd_sc_hd__o21ai_0
Xbit17 clkr_tree units_next_17 rst_n VSS VSS VDDC VDDC units_17 sky130_fd_sc_hd__dfrtp_1
Xnext18 units_18 units_17 up_fanout VSS VSS VDDC VDDC units_next_18 sky130_fd_sc_hd__o21ai_0
Xbit18 clkr_tree units_next_18 rst_n VSS VSS VDDC VDDC units_18 sky130_fd_sc_hd__dfrtp_1
Xnext19 units_19 units_18 up_fanout VSS VSS VDDC VDDC units_next_19 sky130_fd_sc_hd__o21ai_0
Xbit19 clkr_tree units_next_19 rst_n VSS VSS VDDC VDDC units_19 sky130_fd_sc_hd__dfrtp_1
Xnext20 units_20 units_19 up_fanout VSS VSS VDDC VDDC units_next_20 sky130_fd_sc_hd__o21ai_0
Xbit20 clkr_tree units_next_20 rst_n VSS VSS VDDC VDDC units_20 sky130_fd_sc_hd__dfrtp_1
Xnext21 units_21 units_20 up_fanout VSS VSS VDDC VDDC units_next_21 sky130_fd_sc_hd__o21ai_0
Xbit21 clkr_tree units_next_21 rst_n VSS VSS VDDC VDDC units_21 sky130_fd_sc_hd__dfrtp_1
Xnext22 units_22 units_21 up_fanout VSS VSS VDDC VDDC units_next_22 sky130_fd_sc_hd__o21ai_0
Xbit22 clkr_tree units_next_22 rst_n VSS VSS VDDC VDDC units_22 sky130_fd_sc_hd__dfrtp_1
Xnext23 units_23 units_22 up_fanout VSS VSS VDDC VDDC units_next_23 sky130_fd_sc_hd__o21ai_0
Xbit23 clkr_tree units_next_23 rst_n VSS VSS VDDC VDDC units_23 sky130_fd_sc_hd__dfrtp_1
Xnext24 units_24 units_23 up_fanout VSS VSS VDDC VDDC units_next_24 sky130_fd_sc_hd__o21ai_0
Xbit24 clkr_tree units_next_24 rst_n VSS VSS VDDC VDDC units_24 sky130_fd_sc_hd__dfrtp_1
Xnext25 units_25 units_24 up_fanout VSS VSS VDDC VDDC units_next_25 sky130_fd_sc_hd__o21ai_0
Xbit25 clkr_tree units_next_25 rst_n VSS VSS VDDC VDDC units_25 sky130_fd_sc_hd__dfrtp_1
Xnext26 units_26 units_25 up_fanout VSS VSS VDDC VDDC units_next_26 sky130_fd_sc_hd__o21ai_0
Xbit26 clkr_tree units_next_26 rst_n VSS VSS VDDC VDDC units_26 sky130_fd_sc_hd__dfrtp_1
Xnext27 units_27 units_26 up_fanout VSS VSS VDDC VDDC units_next_27 sky130_fd_sc_hd__o21ai_0
Xbit27 clkr_tree units_next_27 rst_n VSS VSS VDDC VDDC units_27 sky130_fd_sc_hd__dfrtp_1
Xnext28 units_28 units_27 up_fanout VSS VSS VDDC VDDC units_next_28 sky130_fd_sc_hd__o21ai_0
Xbit28 clkr_tree units_next_28 rst_n VSS VSS VDDC VDDC units_28 sky130_fd_sc_hd__dfrtp_1
Xnext29 units_29 units_28 up_fanout VSS VSS VDDC VDDC units_next_29 sky130_fd_sc_hd__o21ai_0
Xbit29 clkr_tree units_next_29 rst_n VSS VSS VDDC VDDC units_29 sky130_fd_sc_hd__dfrtp_1
Xnext30 units_30 units_29 up_fanout
+ rst_n VSS VSS VDDC VDDC units_next_30 sky130_fd_sc_hd__a31oi_1
Xbit30 clkr_tree units_next_30 rst_n VSS VSS VDDC VDDC units_30 sky130_fd_sc_hd__dfrtp_1
Xnext31 units_31 units_30 up_fanout
+ rst_n VSS VSS VDDC VDDC units_next_31 sky130_fd_sc_hd__a31oi_1
Xbit31 clkr_tree units_next_31 rst_n VSS VSS VDDC VDDC units_31 sky130_fd_sc_hd__dfrtp_1
Xspy units_next_30 VSS VSS VDDC VDDC spy sky130_fd_sc_hd__buf_2
Xpointer clkr_tree ptr_d rst_n VSS VSS VDDC VDDC ptr sky130_fd_sc_hd__dfrtp_1
Xptrnext ptr VSS VSS VDDC VDDC ptr_d sky130_fd_sc_hd__buf_2
Xdivider CLK clk_half_n rst_n VSS VSS VDDC VDDC clk_half sky130_fd_sc_hd__dfrtp_1
Rwire units_0 units_0_far 10
.ends dldo_logic
