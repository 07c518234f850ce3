* comparator supply current in slow mode

.param tper=100n
.param thigh=5n
.param vref=1.3
.param vod=5m

* Supply the comparator apart from the kit cells
vddc vddc 0 {vdd}
vdig vdig 0 {vdd}

* Drive CLKC at 10 MHz, 60 ns high, from the OR2 that merges the loop clocks
vclk clkin 0 pulse(0 {vdd} 20n 150p 150p {thigh-150p} {tper})
rclk clkin clka 100
xclk clka 0 0 0 vdig vdig clkc sky130_fd_sc_hd__or2_2

* Hold VREF behind 1 kOhm
vref vrefsrc 0 {vref}
rref vrefsrc inp 1k

* Step VOUT 5 mV either side of VREF while CLKC is low
* UP then toggles every cycle, which is the most current the loop can ask for.
vout voutsrc 0 pulse({vref-vod} {vref+vod} {20n+thigh+5n} 200p 200p {tper-200p} {2*tper})
rout voutsrc inn 50
cout inn 0 10p

xdut vddc 0 clkc inp inn up upb comparator

* Load UP and UPB with their next stages and wire
xloadup up 0 0 vdig vdig upbuf sky130_fd_sc_hd__buf_8
xloadupb upb 0 0 vdig vdig upbbuf sky130_fd_sc_hd__buf_2
cwireup up 0 20f
cwireupb upb 0 10f

.save i(vddc)

.tran 50p {20n+6*tper}

* Average over four whole cycles after two to settle
.meas tran ivddc_avg avg i(vddc) from={10n+2*tper} to={10n+6*tper}
.meas tran ivddc_ua param='-1e6*ivddc_avg'

.end
