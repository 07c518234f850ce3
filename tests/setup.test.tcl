# Setup search tests

source [repository scripts measure setup.tcl]

# setup_controller.spice is a cut of the synthesised controller: every
# instance on units_next_0, units_0, ring_clock and ring_step.
proc controller_text {} {
    set channel [open [case_file setup_controller.spice] r]
    set text [read $channel]
    close $channel
    return $text
}

case setup.read_netlist {
    set subckts [setup::read_netlist [case_file setup_ring.spice]]
    check {[dict get $subckts sky130_fd_sc_hd__a31oi_1 ports] eq {A1 A2 A3 B1 VGND VNB VPB VPWR Y}} "a31oi_1 ports"
    set instances [dict get $subckts dldo_logic instances]
    check {[llength $instances] == 70} "[llength $instances] instances"
    set joined [lsearch -inline -index 0 $instances Xnext31]
    check {[lindex $joined 2] eq {units_31 units_30 up_fanout rst_n VSS VSS VDDC VDDC units_next_31}} "continued line read as [lindex $joined 2]"
}

case setup.read_netlist_missing {
    expect_error {setup::read_netlist [scratch_file absent.spice]} "*does not exist*"
}

case setup.deck_instances {
    set instances [setup::deck_instances [repository benches setup_flop.sp]]
    check {[setup::cells_on $instances ck] eq "34 sky130_fd_sc_hd__dfrtp_1, 1 sky130_fd_sc_hd__dlclkp_4"} \
        "ring clock [setup::cells_on $instances ck]"
    check {[setup::cells_on $instances d] eq "1 sky130_fd_sc_hd__a32oi_1, 1 sky130_fd_sc_hd__dfrtp_1"} \
        "D net [setup::cells_on $instances d]"
}

# Stale jigs
case setup.copies_current {
    foreach kind {flop gate} {
        setup::check_copies $kind [repository benches setup_$kind.sp] [case_file setup_controller.spice]
    }
}

case setup.copies_other_driver {
    set text [string map {"units_next_0 sky130_fd_sc_hd__a32oi_1" "units_next_0 sky130_fd_sc_hd__a22oi_1"} [controller_text]]
    set netlist [write_text other_driver.spice $text]
    expect_error {setup::check_copies flop [repository benches setup_flop.sp] $netlist} \
        "*has 1 sky130_fd_sc_hd__a32oi_1, 1 sky130_fd_sc_hd__dfrtp_1 on d, but*a22oi_1*on units_next_0"
}

case setup.copies_other_flop {
    set text [string map {"units_0 sky130_fd_sc_hd__dfrtp_1" "units_0 sky130_fd_sc_hd__dfxtp_1"} [controller_text]]
    set netlist [write_text other_flop.spice $text]
    expect_error {setup::check_copies flop [repository benches setup_flop.sp] $netlist} "*dfxtp_1 on units_next_0"
    expect_error {setup::check_copies gate [repository benches setup_gate.sp] $netlist} "*dfxtp_1*on ring_clock"
}

case setup.copies_clock_load {
    # One register more on the ring clock
    set text [controller_text]
    regsub {(\n)(X_192_[^\n]*)} $text "\\1\\2\\1Xspare ring_clock spare_d running VSS VSS VDDC VDDC spare sky130_fd_sc_hd__dfrtp_1" text
    set netlist [write_text clock_load.spice $text]
    foreach kind {flop gate} {
        expect_error {setup::check_copies $kind [repository benches setup_$kind.sp] $netlist} "*35 sky130_fd_sc_hd__dfrtp_1*on ring_clock"
    }
}

case setup.copies_net_gone {
    set netlist [write_text no_step.spice [string map {ring_step gate_enable} [controller_text]]]
    expect_error {setup::check_copies gate [repository benches setup_gate.sp] $netlist} "*no net ring_step*stale"
}

case setup.copies_no_controller {
    set netlist [write_text no_controller.spice [string map {dldo_logic other_logic} [controller_text]]]
    expect_error {setup::check_copies flop [repository benches setup_flop.sp] $netlist} "*no subcircuit dldo_logic*"
}

# Deck text
case setup.deck {
    set bench [write_text jig.sp "* test jig\n.include cells.spice\n.param offset=1n rise=1\nV1 a 0 1\n.end\nafter end\n"]
    set lines [split [setup::deck $bench {HEADER NETLIST} {offset 2.5e-09 rise 0} {clock ck data d} jig.dat] \n]
    check {[lrange $lines 0 2] eq {{* test jig} {.include HEADER} {.include NETLIST}}} "head [lrange $lines 0 2]"
    check {[lindex $lines 3] eq ".include [repository cells.spice]"} "relative include [lindex $lines 3]"
    set parameters [lsearch -all $lines .param*]
    check {[lindex $lines [lindex $parameters end]] eq ".param offset=2.5e-09 rise=0" && [lindex $parameters end] > [lsearch $lines V1*]} \
        "parameters are not set last"
    check {"save v(ck) v(d)" in $lines && "let data = v(d)" in $lines} "probes"
    check {"wrdata jig.dat clock data" in $lines} "wrdata line"
    check {"after end" ni $lines && [lindex $lines end-1] eq ".end"} "text after .end kept"
}

# Responses read from jig traces
# setup_jig.dat has ck rising at 1.1 and 5.2 ns. Column pair 0 takes a
# rising D 0.3 ns before the second edge and Q rises 0.3 ns after it, pair
# 1 a falling D 0.2 ns before with Q falling 0.4 ns after, and pair 2 a
# rising D 0.1 ns before with Q staying low.
proc flop_columns {pair} {
    return [list clock ck data d$pair output q$pair]
}

case setup.flop_capture_known {
    set zero [setup::flop_capture [case_file setup_jig.dat] [flop_columns 0] rise]
    near [dict get $zero offset] 0.3e-9 1e-15 "rising D offset"
    near [dict get $zero clock_to_q] 0.3e-9 1e-15 "rising D clock to Q"
    set one [setup::flop_capture [case_file setup_jig.dat] [flop_columns 1] fall]
    near [dict get $one offset] 0.2e-9 1e-15 "falling D offset"
    near [dict get $one clock_to_q] 0.4e-9 1e-15 "falling D clock to Q"
    set two [setup::flop_capture [case_file setup_jig.dat] [flop_columns 2] rise]
    check {[dict get $two captured] == 0} "late D captured"
    near [dict get $two offset] 0.1e-9 1e-15 "late D offset"
}

case setup.flop_capture_wrong_edge {
    expect_error {setup::flop_capture [case_file setup_jig.dat] [flop_columns 0] fall} "*has 0 fall edges*"
}

case setup.flop_capture_old_value_lost {
    set path [derive setup_jig.dat setup_q_high.dat {q0 {1.8}}]
    expect_error {setup::flop_capture $path [flop_columns 0] rise} "*does not hold the old value*"
}

case setup.flop_capture_extra_clock {
    set path [derive setup_jig.dat setup_three_edges.dat {ck {$time >= 8e-9 ? 1.8 : ($time > 5.3e-9 ? 0.0 : $ck)}}]
    expect_error {setup::flop_capture $path [flop_columns 0] rise} "*3 rising edges*"
}

case setup.flop_capture_missing_column {
    expect_error {setup::flop_capture [drop_column setup_jig.dat setup_no_q1.dat q1] [flop_columns 1] fall} "*no column 'q1'*"
}

case setup.flop_capture_garbled {
    set path [replace_line setup_jig.dat setup_garbled.dat 3 " 3.05e-09 1.8 0.0 abc"]
    expect_error {setup::flop_capture $path [flop_columns 0] rise} "*line 4 *"
}

# setup_gate_jig.dat has ck rising at 1.1 and 5.2 ns. Pair 0 takes a
# rising enable 0.3 ns before the second edge and passes it 0.25 ns after,
# pair 1 passes the first edge, takes a falling enable 0.2 ns before the
# second and blocks it, pair 2 takes a falling enable 0.05 ns before and
# lets a 0.5 V runt through, and pair 3 takes a rising enable 0.1 ns
# before and blocks the edge.
case setup.gate_capture_known {
    set zero [setup::gate_capture [case_file setup_gate_jig.dat] [flop_columns 0] rise]
    near [dict get $zero offset] 0.3e-9 1e-15 "rising enable offset"
    near [dict get $zero clock_to_q] 0.25e-9 1e-15 "rising enable delay"
    set one [setup::gate_capture [case_file setup_gate_jig.dat] [flop_columns 1] fall]
    check {[dict get $one captured] == 1} "falling enable not blocked"
    near [dict get $one offset] 0.2e-9 1e-15 "falling enable offset"
    set two [setup::gate_capture [case_file setup_gate_jig.dat] [flop_columns 2] fall]
    check {[dict get $two captured] == 0} "runt taken as blocked"
    set three [setup::gate_capture [case_file setup_gate_jig.dat] [flop_columns 3] rise]
    check {[dict get $three captured] == 0} "late enable passed"
}

case setup.gate_capture_wrong_edge {
    expect_error {setup::gate_capture [case_file setup_gate_jig.dat] [flop_columns 0] fall} "*has 0 fall edges*"
}

case setup.gate_capture_old_enable_lost {
    # A gate that passed the first edge had its enable high before
    set path [derive setup_gate_jig.dat setup_gate_early_pulse.dat {q0 {$time > 1.2e-9 && $time < 3.2e-9 ? 1.8 : $q0}}]
    expect_error {setup::gate_capture $path [flop_columns 0] rise} "*does not show the old enable*"
}

# Bisection on model responses
# The flip-flop takes the new value above a pin offset m, which trails the
# bisection's offset by 0.1 ns, with a clock-to-Q of c0 (1 + a / (offset -
# m)). With the reference at the early pin offset e, the 10% point is
# m + a / (0.1 + 1.1 a / (e - m)): 0.283824 ns for m 0.1 ns and a 0.02 ns,
# and 0.606780 ns for m 0.2 ns and a 0.05 ns, both at e 2.6 ns.
proc model_response {m a offset} {
    set pin [expr {$offset + 0.1e-9}]
    if {$pin <= $m} {
        return [dict create offset $pin captured 0]
    }
    return [dict create offset $pin captured 1 clock_to_q [expr {0.3e-9 * (1 + $a / ($pin - $m))}]]
}

# Check a setup time against its known threshold
# Twelve halvings of 3 ns leave 0.73 ps, and the last pass lies above.
proc check_setup {found expected what} {
    set setup [dict get $found setup]
    check {$setup >= $expected && $setup <= $expected + 0.74e-12} \
        "$what setup $setup, expected $expected to 0.74 ps above"
}

case setup.bisect_known {
    check_setup [setup::bisect {model_response 0.1e-9 0.02e-9} 2.5e-9 -0.5e-9 12] 0.283824e-9 "rising D"
    check_setup [setup::bisect {model_response 0.2e-9 0.05e-9} 2.5e-9 -0.5e-9 12] 0.606780e-9 "falling D"
    set found [setup::bisect {model_response 0.1e-9 0.02e-9} 2.5e-9 -0.5e-9 12]
    near [dict get $found reference] [expr {0.3e-9 * (1 + 0.02 / 2.5)}] 1e-18 reference
    near [dict get $found interval] [expr {3e-9 / 4096}] 1e-18 interval
}

case setup.bisect_step_count {
    # Two end checks and exactly the given number of steps
    set ::offsets {}
    proc counted {offset} {
        lappend ::offsets $offset
        return [model_response 0.1e-9 0.02e-9 $offset]
    }
    setup::bisect counted 2.5e-9 -0.5e-9 12
    check {[llength $::offsets] == 14} "[llength $::offsets] runs"
    check {[lrange $::offsets 0 1] eq {2.5e-9 -0.5e-9}} "end checks [lrange $::offsets 0 1]"
}

case setup.bisect_never_captures {
    expect_error {setup::bisect {model_response 3e-9 0.02e-9} 2.5e-9 -0.5e-9 12} "*missed even 2.6 ns before*"
}

case setup.bisect_late_pass {
    expect_error {setup::bisect {model_response -1e-9 0.0} 2.5e-9 -0.5e-9 12} "*still passes 0.4 ns after*"
}

case setup.bisect_gate_known {
    # A gate that passes a rising enable from 0.13 ns on and blocks a
    # falling one from 0.21 ns on
    proc gate_response {need offset} {
        set pin [expr {$offset + 0.1e-9}]
        dict create offset $pin captured [expr {$pin >= $need}] clock_to_q 0.0
    }
    check_setup [setup::bisect {gate_response 0.13e-9} 2.5e-9 -0.5e-9 12] 0.13e-9 "rising enable"
    check_setup [setup::bisect {gate_response 0.21e-9} 2.5e-9 -0.5e-9 12] 0.21e-9 "falling enable"
}

# Whole search through a stand-in simulator
# fake_ngspice.tcl answers each jig deck with a model trace, described in
# that file, or with the fault that FAKE_NGSPICE names.
proc with_fake {mode} {
    set folder [file dirname [scratch_file x]]
    set bin [file join $folder bin]
    file mkdir $bin
    set channel [open [file join $bin ngspice] w]
    puts $channel "#!/bin/sh\nexec [info nameofexecutable] [case_file fake_ngspice.tcl] \"\$@\""
    close $channel
    file attributes [file join $bin ngspice] -permissions 0755
    set run [file join $folder run_$mode]
    file delete -force $run
    file mkdir $run
    set saved_path $::env(PATH)
    set here [pwd]
    set ::env(PATH) "$bin:$saved_path"
    set ::env(FAKE_NGSPICE) $mode
    set status [catch {uplevel 1 [list setup::measure $run HEADER [case_file setup_controller.spice]]} result options]
    set ::env(PATH) $saved_path
    unset ::env(FAKE_NGSPICE)
    cd $here
    return -options $options $result
}

case setup.measure_known {
    set found [with_fake model]
    check_setup [dict get $found flop rise] 0.283824e-9 "flip-flop rising D"
    check_setup [dict get $found flop fall] 0.606780e-9 "flip-flop falling D"
    check_setup [dict get $found gate rise] 0.13e-9 "gate rising enable"
    check_setup [dict get $found gate fall] 0.21e-9 "gate falling enable"
    check {$setup::runs == 56} "$setup::runs jig runs"
    set figures [setup::figures $found]
    near [dict get $figures tsu_flop_ns] [dict get $figures tsu_flop_fall_ns] 0 tsu_flop_ns
    near [dict get $figures tsu_gate_ns] [dict get $figures tsu_gate_fall_ns] 0 tsu_gate_ns
    near [dict get $figures tsu_flop_rise_ns] 0.2838 0.001 tsu_flop_rise_ns
}

case setup.measure_never_captures {
    expect_error {with_fake never} "*missed even*"
}

case setup.measure_always_captures {
    expect_error {with_fake always} "*still passes*"
}

case setup.measure_garbled {
    expect_error {with_fake garbled} "*line 5 of *flop_3.dat does not hold 4 numbers*"
}

case setup.measure_ngspice_fails {
    expect_error {with_fake fail} "*ngspice failed on flop_1.sp*"
}

case setup.measure_ngspice_error {
    expect_error {with_fake error} "*ngspice reports an error on flop_1.sp*"
}

case setup.measure_no_data {
    expect_error {with_fake silent} "*wrote no flop_1.dat*"
}

case setup.measure_stale_jig {
    set saved [dict get $setup::jigs flop copies]
    dict set setup::jigs flop copies {units_next_0 q}
    set status [catch {with_fake model} message]
    dict set setup::jigs flop copies $saved
    check {$status == 1 && [string match "*the flop jig setup_flop.sp has*on q*" $message]} "stale jig passed: $message"
}

case setup.no_run_folder {
    failed [measure setup] "*SIGNOFF_DIR is not set*"
}
