* Crold load step, fast mode

.include spice/dldo.spice

* Supplies and reference
VIN vin_src 0 {vdd}
Rvin vin_src vin 0.2
Vmeas vin vddc 0
VREF vref_src 0 1.3
Rref vref_src vref 1k

* Clock, fast mode and reset
VCLK clk_src 0 pulse(0 {vdd} 1n 200p 200p 4.8n 10n)
Rclk clk_src clk 50
Rslow slow 0 1k
VRST rst_src 0 pwl(0 0 200n 0 210n {vdd})
Rrst rst_src rst_n 1k

* Regulator
Xdut vin vddc 0 vout vref clk slow rst_n dldo

* Four 1 to 3 mA steps, 2 us each way
* The steps are offset by 53 ns to land at different phases of the
* fast limit cycle, because the droop depends on that phase.
Vshape shape 0 pwl(0 1
+ 2.000u 1 2.010u 3 4.000u 3 4.010u 1
+ 6.053u 1 6.063u 3 8.053u 3 8.063u 1
+ 10.107u 1 10.117u 3 12.107u 3 12.117u 1
+ 14.160u 1 14.170u 3 16.160u 3 16.170u 1)
Bload vout 0 I = v(shape) * 1m

* Tighten the truncation error, because the default lets a single step
* hold the StrongARM's regeneration and resolve it wrongly.
.options klu bypass=1 trtol=3
.tran 2n 16.3u

.control
save v(vout) v(shape) v(xdut.up) v(xdut.clkr)
run
let vout = v(vout)
let iload = v(shape) * 1m
let up = v(xdut.up)
let clkr = v(xdut.clkr)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata step.dat vout iload up clkr
.endc

.end
