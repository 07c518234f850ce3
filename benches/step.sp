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
* ngspice's default vntol and abstol with device bypass, the settings of
* design review D23: bypass off took about 1.2 times the time of a slow-mode
* slice and 1.1 times that of a fast-mode slice, more than CI's time-outs
* hold, and still let registers flip inside long solver steps. The
* stray-toggle rows count every such flip (doc/notes/cpu_time.md,
* doc/notes/register_upsets.md).
.options klu bypass=1 trtol=3
.tran 2n {tstop}

.control
save v(vout) v(step1) v(step2) v(xdut.up) v(xdut.clkr)
* Every controller register output and every clock that clocks one,
* for the stray-toggle count (design review D23)
save v(vddc) v(clk) v(xdut.xlogic.div_clock) v(xdut.clkc) v(xdut.clkr)
save v(xdut.xlogic.ring_clock) v(xdut.clkv) v(xdut.xlogic.clk_half)
save v(xdut.xlogic.twist_0) v(xdut.xlogic.twist_1) v(xdut.xlogic.twist_2)
save v(xdut.xlogic.running) v(xdut.xlogic.slow_half)
save v(xdut.xlogic.slow_sync) v(xdut.xlogic.phase) v(xdut.xlogic.vote)
save v(xdut.xlogic.fine_0) v(xdut.xlogic.fine_1) v(xdut.xlogic.turned)
save v(xdut.xlogic.marker_0) v(xdut.xlogic.marker_1) v(xdut.xlogic.units_0)
save v(xdut.xlogic.units_1) v(xdut.xlogic.units_2) v(xdut.xlogic.units_3)
save v(xdut.xlogic.units_4) v(xdut.xlogic.units_5) v(xdut.xlogic.units_6)
save v(xdut.xlogic.units_7) v(xdut.xlogic.units_8) v(xdut.xlogic.units_9)
save v(xdut.xlogic.units_10) v(xdut.xlogic.units_11) v(xdut.xlogic.units_12)
save v(xdut.xlogic.units_13) v(xdut.xlogic.units_14) v(xdut.xlogic.units_15)
save v(xdut.xlogic.units_16) v(xdut.xlogic.units_17) v(xdut.xlogic.units_18)
save v(xdut.xlogic.units_19) v(xdut.xlogic.units_20) v(xdut.xlogic.units_21)
save v(xdut.xlogic.units_22) v(xdut.xlogic.units_23) v(xdut.xlogic.units_24)
save v(xdut.xlogic.units_25) v(xdut.xlogic.units_26) v(xdut.xlogic.units_27)
save v(xdut.xlogic.units_28) v(xdut.xlogic.units_29) v(xdut.xlogic.units_30)
save v(xdut.xlogic.units_31) v(xdut.range_n0) v(xdut.range_n1)
save v(xdut.range_n2) v(xdut.range_n3)
run
let vout = v(vout)
let iload = 1m + 2m * (v(step1) + v(step2))
let up = v(xdut.up)
let clkr = v(xdut.clkr)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata step.dat vout iload up clkr
* Registers and their clocks, c_ for a clock and q_ for a register output
let vddc = v(vddc)
let c_clk = v(clk)
let c_div_clock = v(xdut.xlogic.div_clock)
let c_clkc = v(xdut.clkc)
let c_clkr = v(xdut.clkr)
let c_ring_clock = v(xdut.xlogic.ring_clock)
let c_clkv = v(xdut.clkv)
let q_clk_half = v(xdut.xlogic.clk_half)
let q_twist_0 = v(xdut.xlogic.twist_0)
let q_twist_1 = v(xdut.xlogic.twist_1)
let q_twist_2 = v(xdut.xlogic.twist_2)
let q_running = v(xdut.xlogic.running)
let q_slow_half = v(xdut.xlogic.slow_half)
let q_slow_sync = v(xdut.xlogic.slow_sync)
let q_phase = v(xdut.xlogic.phase)
let q_vote = v(xdut.xlogic.vote)
let q_fine_0 = v(xdut.xlogic.fine_0)
let q_fine_1 = v(xdut.xlogic.fine_1)
let q_turned = v(xdut.xlogic.turned)
let q_marker_0 = v(xdut.xlogic.marker_0)
let q_marker_1 = v(xdut.xlogic.marker_1)
let q_units_0 = v(xdut.xlogic.units_0)
let q_units_1 = v(xdut.xlogic.units_1)
let q_units_2 = v(xdut.xlogic.units_2)
let q_units_3 = v(xdut.xlogic.units_3)
let q_units_4 = v(xdut.xlogic.units_4)
let q_units_5 = v(xdut.xlogic.units_5)
let q_units_6 = v(xdut.xlogic.units_6)
let q_units_7 = v(xdut.xlogic.units_7)
let q_units_8 = v(xdut.xlogic.units_8)
let q_units_9 = v(xdut.xlogic.units_9)
let q_units_10 = v(xdut.xlogic.units_10)
let q_units_11 = v(xdut.xlogic.units_11)
let q_units_12 = v(xdut.xlogic.units_12)
let q_units_13 = v(xdut.xlogic.units_13)
let q_units_14 = v(xdut.xlogic.units_14)
let q_units_15 = v(xdut.xlogic.units_15)
let q_units_16 = v(xdut.xlogic.units_16)
let q_units_17 = v(xdut.xlogic.units_17)
let q_units_18 = v(xdut.xlogic.units_18)
let q_units_19 = v(xdut.xlogic.units_19)
let q_units_20 = v(xdut.xlogic.units_20)
let q_units_21 = v(xdut.xlogic.units_21)
let q_units_22 = v(xdut.xlogic.units_22)
let q_units_23 = v(xdut.xlogic.units_23)
let q_units_24 = v(xdut.xlogic.units_24)
let q_units_25 = v(xdut.xlogic.units_25)
let q_units_26 = v(xdut.xlogic.units_26)
let q_units_27 = v(xdut.xlogic.units_27)
let q_units_28 = v(xdut.xlogic.units_28)
let q_units_29 = v(xdut.xlogic.units_29)
let q_units_30 = v(xdut.xlogic.units_30)
let q_units_31 = v(xdut.xlogic.units_31)
let q_range_n0 = v(xdut.range_n0)
let q_range_n1 = v(xdut.range_n1)
let q_range_n2 = v(xdut.range_n2)
let q_range_n3 = v(xdut.range_n3)
wrdata registers.dat vddc c_clk c_div_clock c_clkc c_clkr c_ring_clock c_clkv q_clk_half q_twist_0 q_twist_1 q_twist_2 q_running q_slow_half q_slow_sync q_phase q_vote q_fine_0 q_fine_1 q_turned q_marker_0 q_marker_1 q_units_0 q_units_1 q_units_2 q_units_3 q_units_4 q_units_5 q_units_6 q_units_7 q_units_8 q_units_9 q_units_10 q_units_11 q_units_12 q_units_13 q_units_14 q_units_15 q_units_16 q_units_17 q_units_18 q_units_19 q_units_20 q_units_21 q_units_22 q_units_23 q_units_24 q_units_25 q_units_26 q_units_27 q_units_28 q_units_29 q_units_30 q_units_31 q_range_n0 q_range_n1 q_range_n2 q_range_n3
.endc

.end
