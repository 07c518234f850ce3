# Loop timing script tests

# timing_cycles.dat has six 10 ns cycles with tc 3.0, 2.8, 3.1, 2.9, 3.2 and
# 3.05 ns, tdc 0.6, 0.7, 0.65, 0.62, 0.58 and 0.66 ns, and tdl 1.0, 1.1,
# 1.2, 0.9, 0.95 and 1.05 ns. ckff and the last data bit have 0.5 ns slews,
# where the tt setup of dfrtp_1 pin D is 0.2034160 ns (fall_constraint,
# row and column 0.5 ns). One more bit toggles 0.4 ns after each ckff
# edge. timing_reversed.dat has the cycles in reverse order.

set typical {SIGNOFF_PROCESS tt SIGNOFF_TEMP 27}
set kit_ready [expr {[info exists ::env(PDK_ROOT)] && [file exists [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]]}]

proc check_timing {result tc} {
    near [figure $result tc_ns] $tc 0.001 tc_ns
    near [figure $result tdc_ns] 0.7 0.001 tdc_ns
    near [figure $result tdl_ns] 1.2 0.001 tdl_ns
    near [figure $result tsu_ns] 0.203416 0.0005 tsu_ns
    near [figure $result tc_margin] [expr {$tc / (0.7 + 1.2 + 0.203416)}] 0.001 tc_margin
    check {[figure $result cycles] == 6} "cycles [figure $result cycles]"
}

case timing.unknown_process {
    failed [measure timing -env {SIGNOFF_PROCESS nokit SIGNOFF_TEMP 27} [case_file timing_cycles.dat]] "*nokit*"
}

case timing.no_corner {
    failed [measure timing [case_file timing_cycles.dat]] "*SIGNOFF_PROCESS*"
}

if {!$kit_ready} {
    foreach name {known_cycles reversed_cycles falling_clkr_edge inverted_up inverted_data
            slow_corner few_cycles missing_column garbled_line missing_file} {
        case timing.$name { error "kit Liberty not found, so this case cannot run" }
    }
    return
}

case timing.known_cycles {
    check_timing [measure timing -env $typical [case_file timing_cycles.dat]] 2.8
}

case timing.reversed_cycles {
    check_timing [measure timing -env $typical [case_file timing_reversed.dat]] 2.8
}

case timing.falling_clkr_edge {
    # clkr falls 6 ns after each clkc edge
    set path [derive timing_cycles.dat timing_inverted.dat {clkr {1.8 - $clkr}}]
    check_timing [measure timing -env $typical $path] 6.0
}

case timing.inverted_up {
    set path [derive timing_cycles.dat timing_up_low.dat {up {1.8 - $up}}]
    check_timing [measure timing -env $typical $path] 2.8
}

case timing.inverted_data {
    set changes {}
    for {set bit 0} {$bit < 32} {incr bit} {
        lappend changes d$bit "1.8 - \$d$bit"
    }
    check_timing [measure timing -env $typical [derive timing_cycles.dat timing_data_low.dat $changes]] 2.8
}

case timing.slow_corner {
    set result [measure timing -env {SIGNOFF_PROCESS ss SIGNOFF_TEMP 125} [case_file timing_cycles.dat]]
    check {[figure $result tsu_ns] > 0.203416 + 0.01} "ss tsu_ns [figure $result tsu_ns] is not above tt"
}

case timing.few_cycles {
    failed [measure timing -env $typical [case_file timing_few.dat]] "*only 3 cycles*"
}

case timing.missing_column {
    failed [measure timing -env $typical [drop_column timing_cycles.dat timing_no_d17.dat d17]] "*no column 'd17'*"
}

case timing.garbled_line {
    failed [measure timing -env $typical [replace_line timing_cycles.dat timing_garbled.dat 50 " 2.0e-08 1.8e+00"]] "*line 51 *"
}

case timing.missing_file {
    failed [measure timing -env $typical [scratch_file timing_absent.dat]] "*does not exist*"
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
    set path [save_trace [scratch_file timing_extra.dat] [list {*}$names d36] $shifted]
    set result [measure timing -env $typical $path]
    near [figure $result tdl_ns] 1.5 0.002 tdl_ns
}

case timing.missing_ring_bit {
    failed [measure timing -env $typical [drop_column timing_cycles.dat timing_no_d5.dat d5]] "*d5*"
}
