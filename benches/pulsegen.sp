pulsegen block testbench

* supply, with an ammeter on the block
Vdd vdd 0 {vdd}
Vmeter vdd vddc 0
Vdig vdig 0 {vdd}

* clock gate as in the controller: four slow cycles, then eight fast ones
* GATE moves 1 ns after a CLK rising edge, while the gate's latch is
* shut, and passes the CLK pulses at 20, 120, 220 and 320 ns, then every
* pulse from 420 ns.
Vclk clksrc 0 pulse(0 {vdd} 0 200p 200p 4.8n 10n)
Rclk clksrc clk 50
Vgate gate 0 pwl(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0
+ 111n 0 111.1n {vdd} 121n {vdd} 121.1n 0
+ 211n 0 211.1n {vdd} 221n {vdd} 221.1n 0
+ 311n 0 311.1n {vdd} 321n {vdd} 321.1n 0
+ 411n 0 411.1n {vdd})
Xgate clk gate 0 0 vdig vdig clkc sky130_fd_sc_hd__dlclkp_4

* comparator and wire on CLKC, as in the regulator
Vref inp 0 1.3
Vout inn 0 1.295
Xcomparator vdig 0 clkc inp inn up upb comparator
Xloadup up 0 0 vdig vdig upbuf sky130_fd_sc_hd__buf_8
Xloadupb upb 0 0 vdig vdig upbbuf sky130_fd_sc_hd__buf_2
Cwireup up 0 20f
Cwireupb upb 0 10f
Cwireclkc clkc 0 15f

* device under test and its loads
Xdut vddc 0 clkc clkr pulsegen
Xclktree clkr 0 0 vdig vdig clktree sky130_fd_sc_hd__clkbuf_8
Cwire clkr 0 10f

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
