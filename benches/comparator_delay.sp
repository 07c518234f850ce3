* comparator clock-to-output delay

.param tper=10n
.param vref=1.3
.param vod=5m

* Supply the comparator apart from the kit cells and the load
vddc vddc 0 {vdd}
vdig vdig 0 {vdd}

* Gate a 100 MHz CLK to one pulse each tper, as the controller does
* GATE is low between passed pulses and moves 1 ns after a CLK rising
* edge, while the gate's latch is shut. At tper=10n it stays high.
vclk clksrc 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rclk clksrc clk 50
vgate gate 0 pulse({vdd} {tper > 15n ? 0 : vdd} 3n 100p 100p {max(tper-10.2n, 100p)} {tper})
xgate clk gate 0 0 vdig vdig clkc sky130_fd_sc_hd__dlclkp_4

* Load CLKC as in the regulator
xpulsegen vdig 0 clkc clkr pulsegen
xclkr clkr 0 0 vdig vdig clkrbuf sky130_fd_sc_hd__clkbuf_8
cwireclkr clkr 0 10f
cwireclkc clkc 0 15f

* Hold VREF behind 1 kOhm
vref vrefsrc 0 {vref}
rref vrefsrc inp 1k

* Step VOUT 5 mV either side of VREF while CLKC is low
vout voutsrc 0 pulse({vref-vod} {vref+vod} {2n+tper/2+1n} 200p 200p {tper-200p} {2*tper})
rout voutsrc inn 50
cout inn 0 10p

xdut vddc 0 clkc inp inn up upb comparator

* Load UP and UPB with their next stages and wire
xloadup up 0 0 vdig vdig upbuf sky130_fd_sc_hd__buf_8
xloadupb upb 0 0 vdig vdig upbbuf sky130_fd_sc_hd__buf_2
cwireup up 0 20f
cwireupb upb 0 10f

.save v(clkc) v(up) v(inp)

.tran 10p {2n+8*tper}

* Time both decisions, cycles 5 and 6
* Each target is searched only inside its own cycle, so a missed decision reads as a delay of 10 ns or more.
.meas tran tdc_rise_s trig v(clkc) val={vdd/2} rise=5 targ v(up) val={vdd/2} rise=1 td={2n+4*tper}
.meas tran tdc_fall_s trig v(clkc) val={vdd/2} rise=6 targ v(up) val={vdd/2} fall=1 td={2n+5*tper}
.meas tran tdc_rise_ns param='tdc_rise_s*1e9'
.meas tran tdc_fall_ns param='tdc_fall_s*1e9'
.meas tran tdc_ns param='max(tdc_rise_ns, tdc_fall_ns)'

* Measure the peak kickback on VREF over the same cycles
.meas tran vref_node_max max v(inp) from={2n+4*tper} to={2n+6*tper}
.meas tran vref_node_min min v(inp) from={2n+4*tper} to={2n+6*tper}
.meas tran kick_peak_mv param='1e3*max(vref_node_max-vref, vref-vref_node_min)'

.end
