* Crold steady state, slow mode, resistive load

.include spice/dldo.spice
.param iload=1m
.param rload={1.3/iload}

* Supplies and reference
VIN vin_src 0 {vdd}
Rvin vin_src vin 0.2
Vmeas vin vddc 0
VREF vref_src 0 1.3
Rref vref_src vref 1k

* Clock, speed select and reset
VCLK clk_src 0 pulse(0 {vdd} 1n 200p 200p 4.8n 10n)
Rclk clk_src clk 50
Rslow vddc slow 1k
VRST rst_src 0 pwl(0 0 200n 0 210n {vdd})
Rrst rst_src rst_n 1k

* Regulator
Xdut vin vddc 0 vout vref clk slow rst_n dldo

* Resistive load, removed for 300 ns at 3 us
* The gate kicks any hidden higher-mode orbit out before the window.
Vkick kick 0 pwl(0 1 3u 1 3.01u 0 3.3u 0 3.31u 1)
Bload vout 0 I = v(vout) / {rload} * v(kick)

* Tighten the truncation error, because the default lets a single step
* hold the StrongARM's regeneration and resolve it wrongly.
.options klu bypass=1 trtol=3
.param tstop=20u
.tran 2n {tstop}

.control
save v(vout) v(vref_src) v(xdut.up) v(xdut.clkr) i(vmeas)
run

let vout = v(vout)
let vref = v(vref_src)
let up = v(xdut.up)
let clkr = v(xdut.clkr)
let ictrl = i(vmeas)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata steady.dat vout vref up clkr ictrl
.endc

.end
