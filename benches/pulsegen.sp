pulsegen block testbench

* supply, with an ammeter on the block
Vdd vdd 0 {vdd}
Vmeter vdd vddc 0

* clock switch: four slow cycles, then eight fast ones
Vslow slow 0 pulse(0 {vdd} 20n 150p 150p 4.85n 100n 4)
Vfast fast 0 pulse(0 {vdd} 420n 150p 150p 4.85n 10n 8)
Xswitch slow fast 0 0 vdd vdd clkc sky130_fd_sc_hd__or2_2
Ccomparator clkc 0 10f

* device under test and its loads
Xdut vddc 0 clkc clkr pulsegen
Xclktree clkr 0 0 vdd vdd clktree sky130_fd_sc_hd__clkbuf_8
Cwire clkr 0 15f

.save v(clkc) v(clkr) i(Vmeter)
.tran 10p 500n

* tc, slow cycles (the first starts from the operating point)
.meas tran tc_s2 trig v(clkc) val={vdd/2} rise=2 targ v(clkr) val={vdd/2} rise=2
.meas tran tc_s3 trig v(clkc) val={vdd/2} rise=3 targ v(clkr) val={vdd/2} rise=3
.meas tran tc_s4 trig v(clkc) val={vdd/2} rise=4 targ v(clkr) val={vdd/2} rise=4

* tc, fast cycles
.meas tran tc_f6 trig v(clkc) val={vdd/2} rise=6 targ v(clkr) val={vdd/2} rise=6
.meas tran tc_f8 trig v(clkc) val={vdd/2} rise=8 targ v(clkr) val={vdd/2} rise=8
.meas tran tc_f10 trig v(clkc) val={vdd/2} rise=10 targ v(clkr) val={vdd/2} rise=10
.meas tran tc_f12 trig v(clkc) val={vdd/2} rise=12 targ v(clkr) val={vdd/2} rise=12

* CLKR high width, fast cycles
.meas tran pw_f6 trig v(clkr) val={vdd/2} rise=6 targ v(clkr) val={vdd/2} fall=6
.meas tran pw_f8 trig v(clkr) val={vdd/2} rise=8 targ v(clkr) val={vdd/2} fall=8
.meas tran pw_f10 trig v(clkr) val={vdd/2} rise=10 targ v(clkr) val={vdd/2} fall=10
.meas tran pw_f12 trig v(clkr) val={vdd/2} rise=12 targ v(clkr) val={vdd/2} fall=12

* CLKR just before a slow and a fast rising edge
.meas tran idle_slow max v(clkr) from=318n to=320n
.meas tran idle_fast max v(clkr) from=488n to=490n

* block current over two whole slow periods
.meas tran ivddc avg i(Vmeter) from=120n to=320n

* figures
.meas tran tc_min_ns param='1e9*min(min(min(tc_s2, tc_s3), min(tc_s4, tc_f6)), min(min(tc_f8, tc_f10), tc_f12))'
.meas tran tc_max_ns param='1e9*max(max(max(tc_s2, tc_s3), max(tc_s4, tc_f6)), max(max(tc_f8, tc_f10), tc_f12))'
.meas tran tc_ns param='1e9*(tc_s2 + tc_s3 + tc_s4 + tc_f6 + tc_f8 + tc_f10 + tc_f12)/7'
.meas tran pulse_ns param='1e9*min(min(pw_f6, pw_f8), min(pw_f10, pw_f12))'
.meas tran clkr_idle_v param='max(idle_slow, idle_fast)'
.meas tran ivddc_ua param='1e6*ivddc'

.end
