* comparator input offset

.param tper=10n
.param vref=1.3
.param span=25m
.param ncycles=250
.param rref=1k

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

* Hold VREF behind its source resistance
vref vrefsrc 0 {vref}
rref vrefsrc inp {rref}

* Ramp VOUT slowly up through VREF and back down, 0.2 mV a cycle
vout voutsrc 0 pwl(0 {vref-span} {2n+5*tper} {vref-span} {2n+(5+ncycles)*tper} {vref+span}
+ {2n+(10+ncycles)*tper} {vref+span} {2n+(10+2*ncycles)*tper} {vref-span})
rout voutsrc inn 50
cout inn 0 10p

xdut vddc 0 clkc inp inn up upb comparator

* Load UP and UPB with their next stages and wire
xloadup up 0 0 vdig vdig upbuf sky130_fd_sc_hd__buf_8
xloadupb upb 0 0 vdig vdig upbbuf sky130_fd_sc_hd__buf_2
cwireup up 0 20f
cwireupb upb 0 10f

.save v(up) v(inn) v(vrefsrc)

* trtol 3 as in the regulator decks, because the default 7 lets one step
* hold the regeneration and resolve it wrongly: at ff_cold one sample then
* decided against 11 mV of overdrive, which a 10 ps step limit did not.
.options trtol=3
.tran 50p {2n+(10+2*ncycles+2)*tper}

* Read VOUT at the first cycle that clears UP on the way up and sets it on the way down
* An offset outside the span leaves no edge, and the run fails instead of reading a wrong value.
* Kickback or decision memory shifts the two trips apart, so the offset is their mean and
* the hysteresis their difference.
.meas tran vout_fall find v(inn) when v(up)={vdd/2} fall=1 td={2n+4*tper}
.meas tran vout_rise find v(inn) when v(up)={vdd/2} rise=1 td={2n+(8+ncycles)*tper}
.meas tran offset_mv param='1e3*((vout_fall+vout_rise)/2-vref)'
.meas tran hysteresis_mv param='1e3*(vout_fall-vout_rise)'

.end
