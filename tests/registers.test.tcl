# Stray-toggle and range-code script tests

# The registers_*.dat cases come from make_cases.tcl. vddc ramps to 1.8 V
# by 50 ns, and running rises at 150.6 ns. In registers_clean.dat every
# change follows an active edge of its own clock by 0.4 to 2.7 ns, through
# every clock and both edge directions, and the range code last changes
# when q_range_n1 rises 2.3456 ns after the falling CLKV edge at 605 ns.

# Stray toggles printed in the log, as {time_us register level}
proc strays {result} {
    set found {}
    foreach line [split [dict get $result output] \n] {
        if {[regexp {stray toggle at (\S+) us, (\S+) to ([01])} $line -> time name level]} {
            lappend found [list $time $name $level]
        }
    }
    return $found
}

proc check_strays {result expected} {
    check {[figure $result stray_toggles] == [llength $expected]} "stray_toggles [figure $result stray_toggles], expected [llength $expected]"
    set found [strays $result]
    check {[llength $found] == [llength $expected]} "logged strays $found"
    foreach stray $found want $expected {
        lassign $stray time name level
        lassign $want want_time want_name want_level
        near $time $want_time 0.00002 "time of $want_name"
        check {$name eq $want_name && $level == $want_level} "stray $stray, expected $want"
    }
}

case registers.clean {
    set result [measure registers [case_file registers_clean.dat]]
    check_strays $result {}
    near [figure $result range_us] 0.6073456 0.000001 range_us
    check {[string match "*latest change after its clock edge 2.700 ns, q_units_0*" [dict get $result output]]} "log: [dict get $result output]"
}

case registers.clock_still {
    # q_units_5 rises at 700 ns, 179.7 ns after the last ring clock edge
    check_strays [measure registers [case_file registers_still.dat]] {{0.7 q_units_5 1}}
}

case registers.wrong_edge {
    # q_phase falls 0.5 ns after a rising CLKV edge, whose falling edges
    # clock it, and q_fine_1 0.5 ns after a falling CLKR edge, 5.5 ns after
    # the rising one that clocks it
    check_strays [measure registers [case_file registers_wrong_edge.dat]] {{0.6005 q_phase 0} {0.7255 q_fine_1 0}}
}

case registers.two_strays_vote_first {
    # q_vote rises 4 ns after its clock edge, just past the window
    check_strays [measure registers [case_file registers_two_vote_first.dat]] {{0.609 q_vote 1} {0.66 q_marker_1 1}}
}

case registers.two_strays_marker_first {
    check_strays [measure registers [case_file registers_two_marker_first.dat]] {{0.609 q_marker_1 1} {0.66 q_vote 1}}
}

case registers.reset_falls {
    # RST_N falls at 780 ns: twist_1 falls 0.05 ns before running, and the
    # registers that running clears fall after it, the range code last
    # at 780.9 ns
    set result [measure registers [case_file registers_reset.dat]]
    check_strays $result {}
    near [figure $result range_us] 0.7809 0.000001 range_us
    check {[string match "*13 falls under reset*" [dict get $result output]]} "log: [dict get $result output]"
}

case registers.reset_without_running {
    # With running kept high from 770 ns, the twelve falls of the other
    # registers at 780.15 to 780.9 ns are all strays
    set path [derive registers_reset.dat registers_held.dat {q_running {$time > 7.7e-7 ? 1.8 : $q_running}}]
    set result [measure registers $path]
    check {[figure $result stray_toggles] == 12} "stray_toggles [figure $result stray_toggles]"
    check {[lindex [strays $result] 0 1] eq "q_twist_1"} "first stray [lindex [strays $result] 0]"
}

case registers.same_solver_step {
    # q_fine_1 is at 0.5 V at 519.9 ns and 1.8 V at 520.1 ns, the rows on
    # either side of the rising CLKR edge at 520 ns, so straight lines put
    # its crossing at 519.96 ns, before the edge, in the same solver step
    set path [derive registers_clean.dat registers_same_step.dat {q_fine_1 {$time > 5.2009e-7 ? 1.8 : ($time > 5.1989e-7 ? 0.5 : 0.0)}}]
    set result [measure registers $path]
    check_strays $result {}
    check {[string match "*1 in the solver step of their clock edge*" [dict get $result output]]} "log: [dict get $result output]"
}

case registers.step_before_edge {
    # q_fine_1 at 1.8 V at 519.9 ns has crossed in the step before the
    # CLKR edge, while the clock was still low, as in the 2 us tt slice
    set path [derive registers_clean.dat registers_early.dat {q_fine_1 {$time > 5.1989e-7 ? 1.8 : ($time > 5.051e-7 ? 0.5 : 0.0)}}]
    set result [measure registers $path]
    check {[figure $result stray_toggles] == 1} "stray_toggles [figure $result stray_toggles]"
    check {[lindex [strays $result] 0 1] eq "q_fine_1"} "strays [strays $result]"
}

case registers.range_never_changes {
    # The range time is then the time running rises
    set result [measure registers [case_file registers_flat_range.dat]]
    check_strays $result {}
    near [figure $result range_us] 0.1506 0.000001 range_us
}

case registers.half_supply_threshold {
    # At 1.62 V the threshold is 0.81 V: q_units_5, swinging to 1.0 V over
    # 699.9 to 700.1 ns, crosses it at 700.062 ns, where a fixed 0.9 V
    # would give 700.08 ns
    set path [derive registers_still.dat registers_low.dat {vddc {$vddc * 0.9} q_units_5 {$q_units_5 / 1.8}}]
    set result [measure registers $path]
    check {[figure $result stray_toggles] == 1} "stray_toggles [figure $result stray_toggles]"
    near [lindex [strays $result] 0 0] 0.700062 0.00001 "time of q_units_5"
}

case registers.late_at_full_supply {
    set result [measure registers [case_file registers_late.dat]]
    check_strays $result {{0.5283 q_marker_1 1}}
}

case registers.late_on_ramp {
    # Below 1.5 V a change gets 15 ns after its clock edge
    set path [derive registers_late.dat registers_late_ramp.dat {vddc {$vddc * 0.75}}]
    set result [measure registers $path]
    check_strays $result {}
}

case registers.run_folder {
    file copy -force [case_file registers_still.dat] [scratch_file registers.dat]
    set result [measure registers -env [list SIGNOFF_DIR [file dirname [scratch_file registers.dat]]]]
    check {[figure $result stray_toggles] == 1} "stray_toggles [figure $result stray_toggles]"
}

case registers.missing_file {
    failed [measure registers [scratch_file registers_absent.dat]] "*does not exist*"
}

case registers.missing_column {
    failed [measure registers [drop_column registers_clean.dat registers_no_vote.dat q_vote]] "*no column 'q_vote'*"
}

case registers.missing_clock {
    failed [measure registers [drop_column registers_clean.dat registers_no_clkv.dat c_clkv]] "*no column 'c_clkv'*"
}

case registers.garbled_line {
    failed [measure registers [replace_line registers_clean.dat registers_garbled.dat 40 " 3.99e-07  1.8e+00 0.0e+00"]] "*line 41 *"
}

case registers.bad_number {
    set channel [open [case_file registers_clean.dat] r]
    set lines [split [read $channel] \n]
    close $channel
    set line [lindex $lines 60]
    set text [regsub {\S+\s*$} $line "1.8e+0x"]
    failed [measure registers [replace_line registers_clean.dat registers_bad.dat 60 $text]] "*line 61 *"
}

case registers.short_file {
    failed [measure registers [truncate registers_clean.dat registers_one.dat 0]] "*fewer than two points*"
}

case registers.running_never_rises {
    set path [derive registers_clean.dat registers_stopped.dat {q_running {0.0}}]
    failed [measure registers $path] "*q_running never rises*"
}

case registers.clock_without_edges {
    set path [derive registers_clean.dat registers_no_ring.dat {c_ring_clock {0.0}}]
    failed [measure registers $path] "*c_ring_clock has no rising edge*"
}

case registers.no_file_or_folder {
    failed [measure registers] "*SIGNOFF_DIR*"
}

# Hooked into the bench scripts
case registers.steady_figures {
    set result [measure steady [case_file steady_six.dat] --registers [case_file registers_still.dat]]
    near [figure $result error_mv] 12 0.01 error_mv
    check {[figure $result stray_toggles] == 1} "stray_toggles [figure $result stray_toggles]"
    near [figure $result range_us] 0.6073456 0.000001 range_us
}

case registers.step_figures {
    set result [measure step [case_file step_three.dat] --registers [case_file registers_two_vote_first.dat]]
    check {[figure $result steps] == 3} "steps [figure $result steps]"
    check {[figure $result stray_toggles] == 2} "stray_toggles [figure $result stray_toggles]"
    check {![dict exists $result figures range_us]} "step printed range_us"
}

case registers.steady_run_folder {
    file copy -force [case_file steady_six.dat] [scratch_file steady.dat]
    file copy -force [case_file registers_clean.dat] [scratch_file registers.dat]
    set result [measure steady -env [list SIGNOFF_DIR [file dirname [scratch_file steady.dat]]]]
    check {[figure $result stray_toggles] == 0} "stray_toggles [figure $result stray_toggles]"
    near [figure $result range_us] 0.6073456 0.000001 range_us
}

case registers.step_missing_registers {
    # The step figures are printed, the missing file fails the script
    set folder [scratch_file no_registers]
    file mkdir $folder
    file copy -force [case_file step_three.dat] [file join $folder step.dat]
    set result [measure step -env [list SIGNOFF_DIR $folder]]
    check {[dict get $result code] != 0} "script passed"
    check {[string match "*registers.dat does not exist*" [dict get $result errors]]} "errors: [dict get $result errors]"
    check {![dict exists $result figures stray_toggles]} "stray_toggles printed"
}

case registers.steady_bad_registers {
    # A registers file that fails fails the script, with no register figure
    set path [drop_column registers_clean.dat registers_no_units.dat q_units_7]
    set result [measure steady [case_file steady_six.dat] --registers $path]
    check {[dict get $result code] != 0} "script passed"
    check {[string match "*no column 'q_units_7'*" [dict get $result errors]]} "errors: [dict get $result errors]"
    check {![dict exists $result figures stray_toggles]} "stray_toggles printed"
}
