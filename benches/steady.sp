* Crold steady state and start-up, slow mode

.include spice/dldo.spice
.param iload=1m
.param rload={1.3/iload}
.param sink=0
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

* Regulator and load
* sink = 1 swaps the resistor for a current sink, which adds no damping
* and holds longer orbits near 1 mA (design review D15). The sink needs
* 0.2 V, below which it falls linearly, so that VOUT does not start far
* below ground while every unit is off.
Xdut vin vddc 0 vout vref clk slow rst_n dldo
Rload vout 0 {sink > 0.5 ? 1e12 : rload}
Bsink vout 0 I = {sink > 0.5 ? iload : 0} * min(v(vout), 0.2) / 0.2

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
.param tstop=20u
.tran 2n {tstop}

.control
save v(vout) v(vref_src) v(rst_n) v(xdut.up) v(xdut.clkr) i(vmeas)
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
let vref = v(vref_src)
let rstn = v(rst_n)
let up = v(xdut.up)
let clkr = v(xdut.clkr)
let ictrl = i(vmeas)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata steady.dat vout vref rstn up clkr ictrl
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
