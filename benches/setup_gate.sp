* Ring clock gate setup jig

.param ramp=200p capture=3.6n
.param offset=2.5n rise=1

Vdd vdd 0 {vdd}

* CLKR straight from the source
* CLKR comes from the pulse generator outside the controller, so the gate
* takes its clock pin from the ramp.
Vclkr clkr 0 pwl(0 0 0.5n 0 {0.5n+ramp} {vdd} 1.6n {vdd} {1.6n+ramp} 0 {capture} 0 {capture+ramp} {vdd})

* ring clock gate and its enable driver
* ring_step comes from a nand3_1, switched through A with B and C high.
Vdata data 0 pwl(0 {rise*vdd} {capture-offset} {rise*vdd} {capture-offset+ramp} {(1-rise)*vdd})
Xdriver data vdd vdd 0 0 vdd vdd enable sky130_fd_sc_hd__nand3_1
Xgate clkr enable 0 0 vdd vdd ck sky130_fd_sc_hd__dlclkp_4

* flip-flops on the ring clock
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
Xclock_load34 ck 0 vdd 0 0 vdd vdd clock_load_q34 sky130_fd_sc_hd__dfrtp_1

.options klu bypass=1
.tran 1p 5.6n 0 10p

.end
