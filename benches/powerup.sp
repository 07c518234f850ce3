* Crold power-up, slow mode, 1 mA

.include spice/dldo.spice
.param rload={1.3/1m}
.param trelease={10u * 1.0 / vdd}

* Supply ramp from 0 in 10 us, and reference
VIN vin_src 0 pwl(0 0 10u {vdd})
Rvin vin_src vin 0.2
Vmeas vin vddc 0
VREF vref_src 0 1.3
Rref vref_src vref 1k

* Clock and speed select follow the supply
* Both come from logic on the rising supply, so their high level is
* the supply itself. Reset is released as VIN passes 1.0 V.
VCLK clk_gate 0 pulse(0 1 1n 200p 200p 4.8n 10n)
Bclk clk_src 0 V = v(vin_src) * v(clk_gate)
Rclk clk_src clk 50
Rslow vddc slow 1k
VRST rst_gate 0 pwl(0 0 {trelease} 0 {trelease + 10n} 1)
Brst rst_src 0 V = v(vin_src) * v(rst_gate)
Rrst rst_src rst_n 1k

* Regulator and resistive load
Xdut vin vddc 0 vout vref clk slow rst_n dldo
Rload vout 0 {rload}

* Tighten the truncation error, because the default lets a single step
* hold the StrongARM's regeneration and resolve it wrongly.
.options klu bypass=1 trtol=3
.tran 2n 22u

.control
save v(vout) v(vref_src) v(rst_n)
run
let vout = v(vout)
let vref = v(vref_src)
let rstn = v(rst_n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata powerup.dat vout vref rstn
.endc

.end
