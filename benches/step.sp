* Crold load step, fast mode

.include spice/dldo.spice
.param tarm1=0.807u
.param tdrop=1.72u
.param tarm2=2.627u
.param tstop=3.65u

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
VRST rst_src 0 pwl(0 0 20n 0 30n {vdd})
Rrst rst_src rst_n 1k

* Regulator
* VOUT starts at the reference, so that the loop settles within about
* 0.15 us and the first step's 0.6 us pre-step window starts settled.
Xdut vin vddc 0 vout vref clk slow rst_n dldo
.ic v(vout)=1.3

* Step triggers on UP, on their own supply
* The first step follows the first UP rising edge after tarm1, the second
* the first UP falling edge after tarm2, so they land half a limit cycle
* apart. UP is copied by a controlled source so that the triggers add no
* load to it. The arming times sit 7 ns into a clock period, away from
* every UP edge, so that no flip-flop sees its reset released at its
* clock edge.
Vbench vbench 0 {vdd}
Bup up_copy 0 V = v(xdut.up)
Xupn up_copy 0 0 vbench vbench up_n sky130_fd_sc_hd__inv_1
Varm1 arm1 0 pwl(0 0 {tarm1} 0 {tarm1+100p} {vdd})
Varm2 arm2 0 pwl(0 0 {tarm2} 0 {tarm2+100p} {vdd})
Xfire1 up_n vbench arm1 0 0 vbench vbench fire1 sky130_fd_sc_hd__dfrtn_1
Xfire2 up_copy vbench arm2 0 0 vbench vbench fire2 sky130_fd_sc_hd__dfrtn_1

* Load steps from 1 to 3 mA with 10 ns edges
* The first step is released at tdrop, so that the second starts from a
* settled 1 mA again.
Vhold1 hold1 0 pwl(0 1 {tdrop} 1 {tdrop+1n} 0)
Bstep1 step1_in 0 V = v(fire1) / {vdd} * v(hold1)
Bstep2 step2_in 0 V = v(fire2) / {vdd}
Aedge1 step1_in step1 edge
Aedge2 step2_in step2 edge
.model edge slew(rise_slope=1e8 fall_slope=1e8)
* The load is a current sink that needs 0.2 V, below which it falls
* linearly, so that VOUT does not start far below ground while every unit
* is off.
Bload vout 0 I = (1m + 2m * (v(step1) + v(step2))) * min(v(vout), 0.2) / 0.2

* trtol 3, because the default 7 lets a single step hold the StrongARM's
* regeneration and resolve it wrongly, and trtol 5 let ngspice step across
* a CLKR edge at ss_cold, so that a ring register captured the wrong state.
* vntol 1 mV and abstol 1 nA let device bypass skip settled logic; with them
* a register clocked by another register's output once toggled with its
* clock still, which the default tolerances avoid at 1.4 times the run time
* (doc/notes/cpu_time.md).
.options klu bypass=1 trtol=3 vntol=1e-3 abstol=1e-9
.tran 2n {tstop}

.control
save v(vout) v(step1) v(step2) v(xdut.up) v(xdut.clkr)
run
let vout = v(vout)
let iload = 1m + 2m * (v(step1) + v(step2))
let up = v(xdut.up)
let clkr = v(xdut.clkr)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata step.dat vout iload up clkr
.endc

.end
