* Crold steady state and start-up, slow mode, resistive load

.include spice/dldo.spice
.param iload=1m
.param rload={1.3/iload}
.param tramp=1u
.param vpeak={vdd}
.param tfall=4u
.param trelease={tramp*1.0/vpeak}

* Supply ramp from 0 and reference
* With vpeak above vdd the supply overshoots and settles back to vdd from
* tfall, so the range code approaches vdd from above, as on a falling supply.
VIN vin_src 0 pwl(0 0 {tramp} {vpeak} {tfall} {vpeak} {tfall+tramp} {vdd})
Rvin vin_src vin 0.2
Vmeas vin vddc 0
VREF vref_src 0 1.3
Rref vref_src vref 1k

* Clock and speed select follow the supply
* Both come from logic on the rising supply, so their high level is the
* supply itself. The pulse source keeps its breakpoints under the product.
VCLK clk_gate 0 pulse(0 1 1n 200p 200p 4.8n 10n)
Bclk clk_src 0 V = v(vin_src) * v(clk_gate)
Rclk clk_src clk 50
Rslow vddc slow 1k

* Reset released as VIN passes 1.0 V, then follows VIN
VRST rst_src 0 pwl(0 0 {trelease} 0 {trelease+1n} {vpeak*(trelease+1n)/tramp} {tramp} {vpeak} {tfall} {vpeak} {tfall+tramp} {vdd})
Rrst rst_src rst_n 1k

* Regulator and resistive load
Xdut vin vddc 0 vout vref clk slow rst_n dldo
Rload vout 0 {rload}

* trtol 3, because the default 7 lets a single step hold the StrongARM's
* regeneration and resolve it wrongly, and trtol 5 let ngspice step across
* a CLKR edge at ss_cold, so that a ring register captured the wrong state.
* vntol 1 mV and abstol 1 nA let device bypass skip settled logic; with them
* a register clocked by another register's output once toggled with its
* clock still, which the default tolerances avoid at 1.4 times the run time
* (doc/notes/cpu_time.md).
.options klu bypass=1 trtol=3 vntol=1e-3 abstol=1e-9
.param tstop=20u
.tran 2n {tstop}

.control
save v(vout) v(vref_src) v(rst_n) v(xdut.up) v(xdut.clkr) i(vmeas)
run

let vout = v(vout)
let vref = v(vref_src)
let rstn = v(rst_n)
let up = v(xdut.up)
let clkr = v(xdut.clkr)
let ictrl = i(vmeas)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata steady.dat vout vref rstn up clkr ictrl
.endc

.end
