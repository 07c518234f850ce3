* comparator input offset

.param tper=10n
.param thigh={tper/2}
.param vref=1.3
.param span=25m
.param ncycles=250
.param rref=1k

* Supply the comparator apart from the kit cells
vddc vddc 0 {vdd}
vdig vdig 0 {vdd}

* Drive CLKC from the OR2 that merges the loop clocks
vclk clkin 0 pulse(0 {vdd} 2n 150p 150p {thigh-150p} {tper})
rclk clkin clka 100
xclk clka 0 0 0 vdig vdig clkc sky130_fd_sc_hd__or2_2

* Hold VREF behind its source resistance
vref vrefsrc 0 {vref}
rref vrefsrc inp {rref}

* Ramp VOUT slowly through VREF, 0.2 mV a cycle
vout voutsrc 0 pwl(0 {vref-span} {2n+5*tper} {vref-span} {2n+(5+ncycles)*tper} {vref+span})
rout voutsrc inn 50
cout inn 0 10p

xdut vddc 0 clkc inp inn up upb comparator

* Load UP and UPB with their next stages and wire
xloadup up 0 0 vdig vdig upbuf sky130_fd_sc_hd__buf_8
xloadupb upb 0 0 vdig vdig upbbuf sky130_fd_sc_hd__buf_2
cwireup up 0 20f
cwireupb upb 0 10f

.save v(up) v(inn) v(vrefsrc)

.tran 50p {2n+(5+ncycles+2)*tper}

* Read VOUT at the first cycle that clears UP
* An offset outside the span leaves no falling edge, and the run fails instead of reading a wrong value.
.meas tran vout_flip find v(inn) when v(up)={vdd/2} fall=1 td={2n+4*tper}
.meas tran vref_flip find v(vrefsrc) when v(up)={vdd/2} fall=1 td={2n+4*tper}
.meas tran offset_mv param='1e3*(vout_flip-vref_flip)'

.end
