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

.control
save v(xdut.clkc) v(xdut.clkr) v(xdut.up) v(xdut.xlogic.clkr_tree)
+ v(xdut.xlogic.units_next_0) v(xdut.xlogic.units_next_1) v(xdut.xlogic.units_next_2) v(xdut.xlogic.units_next_3)
+ v(xdut.xlogic.units_next_4) v(xdut.xlogic.units_next_5) v(xdut.xlogic.units_next_6) v(xdut.xlogic.units_next_7)
+ v(xdut.xlogic.units_next_8) v(xdut.xlogic.units_next_9) v(xdut.xlogic.units_next_10) v(xdut.xlogic.units_next_11)
+ v(xdut.xlogic.units_next_12) v(xdut.xlogic.units_next_13) v(xdut.xlogic.units_next_14) v(xdut.xlogic.units_next_15)
+ v(xdut.xlogic.units_next_16) v(xdut.xlogic.units_next_17) v(xdut.xlogic.units_next_18) v(xdut.xlogic.units_next_19)
+ v(xdut.xlogic.units_next_20) v(xdut.xlogic.units_next_21) v(xdut.xlogic.units_next_22) v(xdut.xlogic.units_next_23)
+ v(xdut.xlogic.units_next_24) v(xdut.xlogic.units_next_25) v(xdut.xlogic.units_next_26) v(xdut.xlogic.units_next_27)
+ v(xdut.xlogic.units_next_28) v(xdut.xlogic.units_next_29) v(xdut.xlogic.units_next_30) v(xdut.xlogic.units_next_31)
+ v(xdut.xlogic.tail_0_d) v(xdut.xlogic.tail_1_d) v(xdut.xlogic.tail_2_d) v(xdut.xlogic.tail_3_d) v(xdut.xlogic.tail_4_d)
run
let clkc = v(xdut.clkc)
let clkr = v(xdut.clkr)
let up = v(xdut.up)
let ckff = v(xdut.xlogic.clkr_tree)
let d0 = v(xdut.xlogic.units_next_0)
let d1 = v(xdut.xlogic.units_next_1)
let d2 = v(xdut.xlogic.units_next_2)
let d3 = v(xdut.xlogic.units_next_3)
let d4 = v(xdut.xlogic.units_next_4)
let d5 = v(xdut.xlogic.units_next_5)
let d6 = v(xdut.xlogic.units_next_6)
let d7 = v(xdut.xlogic.units_next_7)
let d8 = v(xdut.xlogic.units_next_8)
let d9 = v(xdut.xlogic.units_next_9)
let d10 = v(xdut.xlogic.units_next_10)
let d11 = v(xdut.xlogic.units_next_11)
let d12 = v(xdut.xlogic.units_next_12)
let d13 = v(xdut.xlogic.units_next_13)
let d14 = v(xdut.xlogic.units_next_14)
let d15 = v(xdut.xlogic.units_next_15)
let d16 = v(xdut.xlogic.units_next_16)
let d17 = v(xdut.xlogic.units_next_17)
let d18 = v(xdut.xlogic.units_next_18)
let d19 = v(xdut.xlogic.units_next_19)
let d20 = v(xdut.xlogic.units_next_20)
let d21 = v(xdut.xlogic.units_next_21)
let d22 = v(xdut.xlogic.units_next_22)
let d23 = v(xdut.xlogic.units_next_23)
let d24 = v(xdut.xlogic.units_next_24)
let d25 = v(xdut.xlogic.units_next_25)
let d26 = v(xdut.xlogic.units_next_26)
let d27 = v(xdut.xlogic.units_next_27)
let d28 = v(xdut.xlogic.units_next_28)
let d29 = v(xdut.xlogic.units_next_29)
let d30 = v(xdut.xlogic.units_next_30)
let d31 = v(xdut.xlogic.units_next_31)
let d32 = v(xdut.xlogic.tail_0_d)
let d33 = v(xdut.xlogic.tail_1_d)
let d34 = v(xdut.xlogic.tail_2_d)
let d35 = v(xdut.xlogic.tail_3_d)
let d36 = v(xdut.xlogic.tail_4_d)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata timing.dat clkc clkr up ckff d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36
.endc

.end
