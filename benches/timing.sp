* Crold loop timing, VOUT 5 mV off VREF in a fixed decision sequence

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

* Decision sequence from a Johnson counter on the falling loop clock
* The 16 states give the decisions U U U D D U D U D U U D U U U D, so
* the comparator sees a new VOUT at each rising edge. In slow mode the
* fourth decision turns the loop and the fifth borrows to fine count 3.
* The next five carry, borrow, carry, borrow and carry on a changing UP,
* so the ring clock gate fires on both edges of the decision. Later a
* rising UP at count 0 and a falling UP at count 3 move the gate enable
* low.
Xclkn xdut.clkc 0 0 vddc vddc clkn sky130_fd_sc_hd__inv_1
Xtwist q7 0 0 vddc vddc q7n sky130_fd_sc_hd__inv_1
Xq0 clkn q7n rst_n 0 0 vddc vddc q0 sky130_fd_sc_hd__dfrtp_1
Xq1 clkn q0 rst_n 0 0 vddc vddc q1 sky130_fd_sc_hd__dfrtp_1
Xq2 clkn q1 rst_n 0 0 vddc vddc q2 sky130_fd_sc_hd__dfrtp_1
Xq3 clkn q2 rst_n 0 0 vddc vddc q3 sky130_fd_sc_hd__dfrtp_1
Xq4 clkn q3 rst_n 0 0 vddc vddc q4 sky130_fd_sc_hd__dfrtp_1
Xq5 clkn q4 rst_n 0 0 vddc vddc q5 sky130_fd_sc_hd__dfrtp_1
Xq6 clkn q5 rst_n 0 0 vddc vddc q6 sky130_fd_sc_hd__dfrtp_1
Xq7 clkn q6 rst_n 0 0 vddc vddc q7 sky130_fd_sc_hd__dfrtp_1

* Decode the down states 3 and 4, 6, 8, 11 and 15
* The terms are disjoint and exact at the logic levels, and only one
* counter bit moves at a time, so VOUT has no glitch between states.
* VOUT sits 50 mV low in states 0 to 2, because at ss_cold the first
* decision after reset comes out down at 5 mV and turns the loop early.
Bhold hold 0 V = 1.295 + 0.010 / ({vdd} * {vdd}) * (v(q2) * ({vdd} - v(q4))
+ + v(q5) * ({vdd} - v(q6)) + v(q7) * v(q0) + ({vdd} - v(q2)) * v(q3)
+ + ({vdd} - v(q6)) * v(q7)) - 0.045 / ({vdd} * {vdd}) * ({vdd} - v(q2)) * ({vdd} - v(q7))
Rhold hold vout 1

* Limit the step, because edges away from the clock breakpoints are
* otherwise stepped over and tc reads about 9% short.
.options klu bypass=1
.tran 100p {slow > 0.5 ? 1.75u : 0.45u}

.end
