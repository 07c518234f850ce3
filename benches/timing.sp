* Crold loop timing, VOUT 5 mV off VREF

.include spice/dldo.spice
.param slow=1

* Supplies and reference
VIN vin_src 0 {vdd}
Rvin vin_src vin 0.2
Vmeas vin vddc 0
VREF vref_src 0 1.3
Rref vref_src vref 1k

* Clock, speed select and reset
VCLK clk_src 0 pulse(0 {vdd} 1n 200p 200p 4.8n 10n)
Rclk clk_src clk 50
VSLOW slow_src 0 {slow * vdd}
Rslow slow_src slow 1k
VRST rst_src 0 pwl(0 0 40n 0 50n {vdd})
Rrst rst_src rst_n 1k

* Regulator
Xdut vin vddc 0 vout vref clk slow rst_n dldo

* Output held 5 mV above or below VREF, swapped every cycle
* A kit flip-flop toggles on the falling loop clock, so the
* comparator sees a new sign at every rising edge.
Xclkn xdut.clkc 0 0 vddc vddc clkn sky130_fd_sc_hd__inv_1
Xtoggle clkn togglen 0 0 vddc vddc toggle sky130_fd_sc_hd__dfxtp_1
Xtogglen toggle 0 0 vddc vddc togglen sky130_fd_sc_hd__inv_1
Bhold hold 0 V = 1.295 + 0.010 * v(toggle) / {vdd}
Rhold hold vout 1

.ic v(toggle)=0
* Limit the step, because edges away from the clock breakpoints are
* otherwise stepped over and tc reads about 9% short.
.options klu bypass=1
.tran 100p {slow > 0.5 ? 1.05u : 0.45u}

.end
