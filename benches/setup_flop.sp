* Ring flip-flop setup jig

.param ramp=200p capture=3.6n
.param offset=2.5n rise=1

Vdd vdd 0 {vdd}

* ring clock from CLKR through the ring clock gate, enable held high
Vclkr clkr 0 pwl(0 0 0.5n 0 {0.5n+ramp} {vdd} 1.6n {vdd} {1.6n+ramp} 0 {capture} 0 {capture+ramp} {vdd})
Xgate clkr vdd 0 0 vdd vdd ck sky130_fd_sc_hd__dlclkp_4

* ring bit 0 and its D driver
* The a32oi_1 drives the four marked ring bits and gave the longest setup
* time of all seven D driver cells on the ring clock and CLKR in the
* earlier search. It is switched through A1 with A2 and A3 high, through
* its three-high pull-down stack.
Vdata data 0 pwl(0 {rise*vdd} {capture-offset} {rise*vdd} {capture-offset+ramp} {(1-rise)*vdd})
Xdriver data vdd vdd 0 0 0 0 vdd vdd d sky130_fd_sc_hd__a32oi_1
Xflop ck d vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1

* loads of ring bit 0's Q
Xq_inv q 0 0 vdd vdd q_inv sky130_fd_sc_hd__inv_1
Xq_nand3 q vdd vdd 0 0 vdd vdd q_nand3 sky130_fd_sc_hd__nand3_1
Xq_nor2 0 q 0 0 vdd vdd q_nor2 sky130_fd_sc_hd__nor2_1
Xq_nand2 vdd q 0 0 vdd vdd q_nand2 sky130_fd_sc_hd__nand2_1

* other flip-flops on the ring clock
Xclock_load1 ck 0 vdd 0 0 vdd vdd clock_load_q1 sky130_fd_sc_hd__dfrtp_1
Xclock_load2 ck 0 vdd 0 0 vdd vdd clock_load_q2 sky130_fd_sc_hd__dfrtp_1
Xclock_load3 ck 0 vdd 0 0 vdd vdd clock_load_q3 sky130_fd_sc_hd__dfrtp_1
Xclock_load4 ck 0 vdd 0 0 vdd vdd clock_load_q4 sky130_fd_sc_hd__dfrtp_1
Xclock_load5 ck 0 vdd 0 0 vdd vdd clock_load_q5 sky130_fd_sc_hd__dfrtp_1
Xclock_load6 ck 0 vdd 0 0 vdd vdd clock_load_q6 sky130_fd_sc_hd__dfrtp_1
Xclock_load7 ck 0 vdd 0 0 vdd vdd clock_load_q7 sky130_fd_sc_hd__dfrtp_1
Xclock_load8 ck 0 vdd 0 0 vdd vdd clock_load_q8 sky130_fd_sc_hd__dfrtp_1
Xclock_load9 ck 0 vdd 0 0 vdd vdd clock_load_q9 sky130_fd_sc_hd__dfrtp_1
Xclock_load10 ck 0 vdd 0 0 vdd vdd clock_load_q10 sky130_fd_sc_hd__dfrtp_1
Xclock_load11 ck 0 vdd 0 0 vdd vdd clock_load_q11 sky130_fd_sc_hd__dfrtp_1
Xclock_load12 ck 0 vdd 0 0 vdd vdd clock_load_q12 sky130_fd_sc_hd__dfrtp_1
Xclock_load13 ck 0 vdd 0 0 vdd vdd clock_load_q13 sky130_fd_sc_hd__dfrtp_1
Xclock_load14 ck 0 vdd 0 0 vdd vdd clock_load_q14 sky130_fd_sc_hd__dfrtp_1
Xclock_load15 ck 0 vdd 0 0 vdd vdd clock_load_q15 sky130_fd_sc_hd__dfrtp_1
Xclock_load16 ck 0 vdd 0 0 vdd vdd clock_load_q16 sky130_fd_sc_hd__dfrtp_1
Xclock_load17 ck 0 vdd 0 0 vdd vdd clock_load_q17 sky130_fd_sc_hd__dfrtp_1
Xclock_load18 ck 0 vdd 0 0 vdd vdd clock_load_q18 sky130_fd_sc_hd__dfrtp_1
Xclock_load19 ck 0 vdd 0 0 vdd vdd clock_load_q19 sky130_fd_sc_hd__dfrtp_1
Xclock_load20 ck 0 vdd 0 0 vdd vdd clock_load_q20 sky130_fd_sc_hd__dfrtp_1
Xclock_load21 ck 0 vdd 0 0 vdd vdd clock_load_q21 sky130_fd_sc_hd__dfrtp_1
Xclock_load22 ck 0 vdd 0 0 vdd vdd clock_load_q22 sky130_fd_sc_hd__dfrtp_1
Xclock_load23 ck 0 vdd 0 0 vdd vdd clock_load_q23 sky130_fd_sc_hd__dfrtp_1
Xclock_load24 ck 0 vdd 0 0 vdd vdd clock_load_q24 sky130_fd_sc_hd__dfrtp_1
Xclock_load25 ck 0 vdd 0 0 vdd vdd clock_load_q25 sky130_fd_sc_hd__dfrtp_1
Xclock_load26 ck 0 vdd 0 0 vdd vdd clock_load_q26 sky130_fd_sc_hd__dfrtp_1
Xclock_load27 ck 0 vdd 0 0 vdd vdd clock_load_q27 sky130_fd_sc_hd__dfrtp_1
Xclock_load28 ck 0 vdd 0 0 vdd vdd clock_load_q28 sky130_fd_sc_hd__dfrtp_1
Xclock_load29 ck 0 vdd 0 0 vdd vdd clock_load_q29 sky130_fd_sc_hd__dfrtp_1
Xclock_load30 ck 0 vdd 0 0 vdd vdd clock_load_q30 sky130_fd_sc_hd__dfrtp_1
Xclock_load31 ck 0 vdd 0 0 vdd vdd clock_load_q31 sky130_fd_sc_hd__dfrtp_1
Xclock_load32 ck 0 vdd 0 0 vdd vdd clock_load_q32 sky130_fd_sc_hd__dfrtp_1
Xclock_load33 ck 0 vdd 0 0 vdd vdd clock_load_q33 sky130_fd_sc_hd__dfrtp_1

.options klu bypass=1
.tran 1p 5.6n 0 10p

.end
