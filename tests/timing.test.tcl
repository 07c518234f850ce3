# Loop timing script tests

source [repository scripts measure timing.tcl]

# timing_cycles.dat has six 10 ns cycles with tc 3.0, 2.8, 3.1, 2.9, 3.2 and
# 3.05 ns, tdc 0.6, 0.7, 0.65, 0.62, 0.58 and 0.66 ns, and tdl 1.0, 1.1,
# 1.2, 0.9, 0.95 and 1.05 ns, the largest from bit 7 in the third cycle.
# One more bit toggles 0.4 ns after each ckff edge. timing_reversed.dat
# has the cycles in reverse order.

# Ring bits on the ring clock, as the ungated cases carry them
proc ring_endpoints {} {
    set endpoints {}
    for {set bit 0} {$bit < 32} {incr bit} {
        dict set endpoints d$bit {clock ckff kind flop}
    }
    return $endpoints
}

# Largest delay of any endpoint
proc largest_delay {loop} {
    set delays {}
    dict for {column entry} [dict get $loop endpoints] {
        if {[dict get $entry count] > 0} {
            lappend delays [dict get $entry delay]
        }
    }
    return [tcl::mathfunc::max {*}$delays]
}

proc check_loop {loop tc} {
    near [dict get $loop tc] [expr {$tc * 1e-9}] 1e-13 tc
    near [dict get $loop tdc] 0.7e-9 1e-13 tdc
    near [largest_delay $loop] 1.2e-9 1e-13 tdl
    check {[dict get $loop cycles] == 6} "cycles [dict get $loop cycles]"
}

case timing.known_cycles {
    set loop [timing::loop [case_file timing_cycles.dat] [ring_endpoints]]
    check_loop $loop 2.8
    near [dict get $loop endpoints d7 delay] 1.2e-9 1e-13 "d7 delay"
}

case timing.reversed_cycles {
    check_loop [timing::loop [case_file timing_reversed.dat] [ring_endpoints]] 2.8
}

case timing.falling_clkr_edge {
    # clkr falls 6 ns after each clkc edge
    check_loop [timing::loop [derive timing_cycles.dat timing_inverted.dat {clkr {1.8 - $clkr}}] [ring_endpoints]] 6.0
}

case timing.inverted_up {
    check_loop [timing::loop [derive timing_cycles.dat timing_up_low.dat {up {1.8 - $up}}] [ring_endpoints]] 2.8
}

case timing.inverted_data {
    set changes {}
    for {set bit 0} {$bit < 32} {incr bit} {
        lappend changes d$bit "1.8 - \$d$bit"
    }
    check_loop [timing::loop [derive timing_cycles.dat timing_data_low.dat $changes] [ring_endpoints]] 2.8
}

case timing.few_cycles {
    expect_error {timing::loop [case_file timing_few.dat] [ring_endpoints]} "*only 3 cycles*"
}

case timing.missing_column {
    expect_error {timing::loop [drop_column timing_cycles.dat timing_no_d17.dat d17] [ring_endpoints]} "*no column 'd17'*"
}

case timing.missing_clock {
    expect_error {timing::loop [drop_column timing_cycles.dat timing_no_ckff.dat ckff] [ring_endpoints]} "*no column 'ckff'*"
}

case timing.garbled_line {
    expect_error {timing::loop [replace_line timing_cycles.dat timing_garbled.dat 50 " 2.0e-08 1.8e+00"] [ring_endpoints]} "*line 51 *"
}

case timing.missing_file {
    expect_error {timing::loop [scratch_file timing_absent.dat] [ring_endpoints]} "*does not exist*"
}

# Value of one column at a time, by linear interpolation over the rows
proc value_before {rows index time} {
    set previous [lindex $rows 0]
    if {$time <= [lindex $previous 0]} { return [lindex $previous $index] }
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 0] >= $time} {
            set t0 [lindex $previous 0]
            set t1 [lindex $row 0]
            set v0 [lindex $previous $index]
            set v1 [lindex $row $index]
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set previous $row
    }
    return [lindex $previous $index]
}

case timing.extra_register {
    # A pointer register whose D pin follows ring bit 7, the bit that sets
    # the largest tdl (1.2 ns, third cycle), 0.3 ns later. The rows gain
    # every shifted time too, so that both copies stay piecewise linear.
    lassign [load_trace [case_file timing_cycles.dat]] names rows
    set index [lsearch -exact $names d7]
    set times [lsort -real -unique [concat [lmap row $rows {lindex $row 0}] \
        [lmap row $rows {expr {[lindex $row 0] + 0.3e-9}}]]]
    set end [lindex $rows end 0]
    set shifted {}
    foreach time $times {
        if {$time > $end} break
        set row [list $time]
        for {set column 1} {$column < [llength $names]} {incr column} {
            lappend row [value_before $rows $column $time]
        }
        lappend row [value_before $rows $index [expr {$time - 0.3e-9}]]
        lappend shifted $row
    }
    set endpoints [ring_endpoints]
    dict set endpoints d36 {clock ckff kind flop}
    set loop [timing::loop [save_trace [scratch_file timing_extra.dat] [list {*}$names d36] $shifted] $endpoints]
    near [largest_delay $loop] 1.5e-9 2e-12 tdl
    near [dict get $loop endpoints d36 delay] 1.5e-9 2e-12 "d36 delay"
}

case timing.missing_ring_bit {
    expect_error {timing::loop [drop_column timing_cycles.dat timing_no_d5.dat d5] [ring_endpoints]} "*d5*"
}

case timing.figures {
    # 2.8 / (0.7 + 1.2 + 0.35), the largest of the flip-flop setup times
    set loop {tc 2.8e-9 tdc 0.7e-9 cycles 6 endpoints {
        d0 {clock ckff kind flop count 3 delay 1.2e-9}
        d1 {clock ckff kind flop count 0 delay {}}
    }}
    foreach tsu {{0.2e-9 0.35e-9 0.3e-9} {0.3e-9 0.35e-9 0.2e-9}} {
        set figures [timing::figures $loop [dict create flop $tsu]]
        near [dict get $figures tsu_ns] 0.35 1e-9 tsu_ns
        near [dict get $figures tc_margin] [expr {2.8 / 2.25}] 1e-9 tc_margin
        near [dict get $figures delay_sum_ns] 2.25 1e-9 delay_sum_ns
        near [dict get $figures tc_ns] 2.8 1e-9 tc_ns
        near [dict get $figures tdc_ns] 0.7 1e-9 tdc_ns
        near [dict get $figures tdl_ns] 1.2 1e-9 tdl_ns
    }
}

case timing.largest_both_orders {
    # The gate's 0.9 + 0.4 beats the ring's 1.1 + 0.15, and loses to 1.2 + 0.15
    foreach {ring_delay gate_delay winner sum} {1.1e-9 0.9e-9 e0 1.3e-9 1.2e-9 0.9e-9 d0 1.35e-9} {
        foreach order {forward reverse} {
            set endpoints [list d0 [list clock ckff kind flop count 2 delay $ring_delay] \
                e0 [list clock clkr kind gate count 2 delay $gate_delay]]
            if {$order eq "reverse"} {
                set endpoints [list e0 [dict get $endpoints e0] d0 [dict get $endpoints d0]]
            }
            set largest [timing::largest [list endpoints $endpoints] {flop {0.15e-9 0.1e-9} gate {0.4e-9}}]
            check {[dict get $largest column] eq $winner} "$order: largest [dict get $largest column], expected $winner"
            near [dict get $largest sum] $sum 1e-15 "$order sum"
        }
    }
}

case timing.largest_no_gate_setup {
    set loop {endpoints {e0 {clock clkr kind gate count 2 delay 0.5e-9}}}
    expect_error {timing::largest $loop {flop {0.1e-9}}} "*no setup time for endpoint e0*"
}

# Gated cases: the bench's decision sequence in a slow-mode loop with
# tc 3.0 ns, tdc 0.6 ns, ring bits 1.0 ns after UP, the fine count's D
# 0.8 ns and the gate enable 0.5 ns after UP. timing_gate_late.dat has
# the enable 2.5 ns after UP in cycle 7, 0.1 ns after clkr, where the
# ring should carry. timing_no_carry.dat keeps the fine count at 2 and 3.
proc gated_endpoints {} {
    set endpoints [ring_endpoints]
    dict set endpoints d32 {clock clkr kind flop}
    dict set endpoints e0 {clock clkr kind gate}
    return $endpoints
}

case timing.gated_known {
    set loop [timing::loop [case_file timing_gated.dat] [gated_endpoints] 0.3e-9 1]
    near [dict get $loop tc] 3.0e-9 1e-13 tc
    near [dict get $loop tdc] 0.6e-9 1e-13 tdc
    near [dict get $loop endpoints d32 delay] 0.8e-9 1e-13 "fine count delay"
    near [dict get $loop endpoints e0 delay] 0.5e-9 1e-13 "gate enable delay"
    near [largest_delay $loop] 1.0e-9 1e-13 "largest delay"
    check {[dict get $loop endpoints e0 count] == 7} "gate enable follows [dict get $loop endpoints e0 count] decisions"
    check {[dict get $loop endpoints d32 count] == 8} "fine count follows [dict get $loop endpoints d32 count] decisions"
    set figures [timing::figures $loop {flop {0.15e-9} gate {0.3e-9}}]
    near [dict get $figures tc_margin] [expr {3.0 / 1.75}] 1e-9 tc_margin
}

case timing.gated_endpoints_counted {
    # Every endpoint is reported, also one that no decision reaches
    set loop [timing::loop [case_file timing_gated.dat] [gated_endpoints] 0.3e-9 1]
    check {[dict size [dict get $loop endpoints]] == 34} "[dict size [dict get $loop endpoints]] endpoints"
    check {[dict get $loop endpoints d31 count] == 0} "d31 counted [dict get $loop endpoints d31 count] times"
}

case timing.gate_late_caught {
    set loop [timing::loop [case_file timing_gate_late.dat] [gated_endpoints] 0.3e-9 1]
    near [dict get $loop endpoints e0 delay] 2.5e-9 1e-13 "late enable delay"
    set figures [timing::figures $loop {flop {0.15e-9} gate {0.3e-9}}]
    check {[dict get $figures tc_margin] < 1.0} "late enable passes with tc_margin [dict get $figures tc_margin]"
    near [dict get $figures tc_margin] [expr {3.0 / 3.4}] 1e-9 tc_margin
}

case timing.gate_late_needs_window {
    # Without the clock-to-Q window the late enable reads as the next state
    set loop [timing::loop [case_file timing_gate_late.dat] [gated_endpoints] 0.0 1]
    near [dict get $loop endpoints e0 delay] 0.5e-9 1e-13 "enable delay without a window"
}

case timing.no_carry {
    expect_error {timing::loop [case_file timing_no_carry.dat] [gated_endpoints] 0.3e-9 1} "*only*at least*"
}

case timing.gate_idle_in_slow_mode {
    # An enable that never follows UP fails in slow mode and passes in fast mode
    set flat [derive timing_gated.dat timing_gate_flat.dat {e0 {1.8}}]
    expect_error {timing::loop $flat [gated_endpoints] 0.3e-9 1} "*gate enable e0 follows only 0 decisions*"
    set loop [timing::loop $flat [gated_endpoints] 0.3e-9 0]
    check {[dict get $loop endpoints e0 count] == 0} "e0 counted"
}

case timing.gated_missing_enable {
    expect_error {timing::loop [drop_column timing_gated.dat timing_no_e0.dat e0] [gated_endpoints] 0.3e-9 1} "*no column 'e0'*"
}

case timing.gated_garbled_line {
    expect_error {timing::loop [replace_line timing_gated.dat timing_gated_garbled.dat 40 " 1.0e-08 abc"] [gated_endpoints] 0.3e-9 1} "*line 41 *"
}

case timing.endpoint_unknown_kind {
    set endpoints [ring_endpoints]
    dict set endpoints d32 {clock clkr kind latch}
    expect_error {timing::loop [case_file timing_gated.dat] $endpoints} "*unknown kind 'latch'*"
}

case timing.circuit_deck {
    set bench [write_text bench.sp "* test bench\n.include spice/top.spice\n.include /abs/cells.spice\n.param slow=1\nV1 a 0 1\n.end\nafter end\n"]
    set lines [split [timing::circuit_deck $bench {HEADER NETLIST} 0 {clkc xdut.clkc d0 xdut.xlogic.units_next_0}] \n]
    check {[lrange $lines 0 2] eq {{* test bench} {.include HEADER} {.include NETLIST}}} "head [lrange $lines 0 2]"
    check {[lindex $lines 3] eq ".include [repository spice top.spice]"} "relative include [lindex $lines 3]"
    check {[lindex $lines 4] eq ".include /abs/cells.spice"} "absolute include [lindex $lines 4]"
    set slow [lsearch -all $lines .param*]
    check {[lindex $lines [lindex $slow end]] eq ".param slow=0" && [lindex $slow end] > [lsearch $lines V1*]} "slow is not set last"
    check {"save v(xdut.clkc) v(xdut.xlogic.units_next_0)" in $lines} "save line"
    check {"let d0 = v(xdut.xlogic.units_next_0)" in $lines} "let line"
    check {"wrdata timing.dat clkc d0" in $lines} "wrdata line"
    check {"after end" ni $lines && [lindex $lines end-1] eq ".end"} "text after .end kept"
}

case timing.circuit_deck_keeps_slow {
    set bench [write_text bench_slow.sp "* test bench\n.param slow=1\n.end\n"]
    set text [timing::circuit_deck $bench {} "" {clkc xdut.clkc}]
    check {[regexp -all {\.param slow} $text] == 1} "slow overridden without a value"
}

# Controller cases
# setup_gated.spice drives the ring clock clkr_tree from a dlclkp_4 on
# CLKR whose enable ring_step comes from a nand3_1. A fine count register
# on CLKR takes fine_d, a pointer register on the ring clock takes ptr_d,
# and a divider register on CLK is no endpoint. setup_ring.spice has the
# same ring on a clock buffer.
proc gated_controller {{changes {}}} {
    set channel [open [case_file setup_gated.spice] r]
    set text [string map $changes [read $channel]]
    close $channel
    append text ".subckt sky130_fd_sc_hd__dfrtp_2 CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n"
    return [timing::controller [setup::read_netlist [write_text gated.spice $text]]]
}

case timing.probes_gated {
    set controller [gated_controller]
    check {[dict get $controller owner] eq "dldo_logic" && [dict get $controller clock] eq "clkr_tree"} "ring clock"
    dict set controller instance xlogic
    set probes [timing::probes $controller xdut]
    check {[dict size $probes] == 39} "[dict size $probes] probes"
    check {[dict get $probes ckff] eq "xdut.xlogic.clkr_tree"} "ckff [dict get $probes ckff]"
    check {[dict get $probes d31] eq "xdut.xlogic.units_next_31"} "d31 [dict get $probes d31]"
    check {[dict get $probes d32] eq "xdut.xlogic.fine_d"} "d32 [dict get $probes d32]"
    check {[dict get $probes d33] eq "xdut.xlogic.ptr_d"} "d33 [dict get $probes d33]"
    check {[dict get $probes e0] eq "xdut.xlogic.ring_step"} "e0 [dict get $probes e0]"
    check {"xdut.xlogic.clk_half_n" ni [dict values $probes]} "a register on another clock is probed"
    set endpoints [timing::endpoints $controller]
    check {[dict get $endpoints d32 clock] eq "clkr" && [dict get $endpoints d33 clock] eq "ckff"} "capture clocks"
    check {[dict get $endpoints e0] eq {clock clkr kind gate net ring_step}} "gate endpoint [dict get $endpoints e0]"
    check {[dict get $endpoints d5 kind] eq "flop"} "ring bit kind"
}

case timing.controller_ungated {
    expect_error {timing::controller [setup::read_netlist [case_file setup_ring.spice]]} "*comes from 0 clock gates*"
}

case timing.gate_off_clkr {
    expect_error {gated_controller {"Xclock CLKR ring_step" "Xclock UP ring_step"}} "*clocked from UP, not CLKR*"
}

case timing.ring_bit_missing {
    expect_error {gated_controller {"clkr_tree units_next_7 " "clkr_tree units_next_77 "}} "*units_next_7*"
}

case timing.ring_two_clocks {
    expect_error {gated_controller {"Xbit9 clkr_tree" "Xbit9 CLKR"}} "*clocked from both clkr_tree and CLKR*"
}

case timing.endpoint_cells {
    timing::check_cells [gated_controller]
    expect_error {timing::check_cells [gated_controller {"units_12 sky130_fd_sc_hd__dfrtp_1" "units_12 sky130_fd_sc_hd__dfrtp_2"}]} \
        "*d12 (units_next_12) is a sky130_fd_sc_hd__dfrtp_2, but the flop jig times sky130_fd_sc_hd__dfrtp_1*"
    expect_error {timing::check_cells [gated_controller {"fine sky130_fd_sc_hd__dfrtp_1" "fine sky130_fd_sc_hd__dfrtp_2"}]} \
        "*d32 (fine_d) is a sky130_fd_sc_hd__dfrtp_2*"
}

case timing.kit_definitions {
    set library [write_text kit.spice "* kit\n.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nM1 Y A VGND VNB nfet\n.ends\n.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n"]
    set subckts [dict create sky130_fd_sc_hd__buf_2 {ports {} instances {}}]
    set deck "Xa in 0 0 v v out sky130_fd_sc_hd__inv_1\nXb in 0 0 v v out sky130_fd_sc_hd__buf_2\nXc in 0 0 v v out sky130_fd_sc_hd__inv_1\n"
    set text [timing::kit_definitions $deck $subckts $library]
    check {$text eq ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nM1 Y A VGND VNB nfet\n.ends\n"} "definitions '$text'"
    expect_error {timing::kit_definitions "Xd a 0 0 v v b sky130_fd_sc_hd__nor2_1\n" $subckts $library} "*nor2_1 is not in*"
}

case timing.instance_of {
    set path [write_text top.spice ".subckt dldo VIN VSS\nXlogic VIN VSS dldo_logic\nXcap VIN VSS out_cap\n.ends\n"]
    check {[timing::instance_of $path dldo dldo_logic] eq "xlogic"} "instance"
    expect_error {timing::instance_of $path dldo comparator} "*0 instances of comparator*"
}

case timing.no_run_folder {
    failed [measure timing] "*SIGNOFF_DIR is not set*"
}

case timing.no_netlist {
    failed [measure timing -env [list SIGNOFF_DIR [file dirname [scratch_file x]] SIGNOFF_HEADER h]] "*SIGNOFF_NETLIST is not set*"
}
