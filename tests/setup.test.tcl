# Setup search tests

source [repository scripts measure setup.tcl]

# setup_ring.spice holds 32 ring bits of dfrtp_1 on clkr_tree from a
# clkbuf_8, bits 0 to 29 driven by o21ai_0 and bits 30 and 31 by a31oi_1,
# a buffer on the D net of bit 30, and a pointer register on the ring
# clock whose D comes through a buf_2. setup_cells.lib gives the pins of
# those cells.
proc ring_netlist {} {
    set subckts [setup::read_netlist [case_file setup_ring.spice]]
    set cells [setup::liberty_cells [case_file setup_cells.lib] [setup::cells_in $subckts dldo_logic]]
    return [list $subckts $cells]
}

case setup.read_netlist {
    set subckts [setup::read_netlist [case_file setup_ring.spice]]
    check {[dict get $subckts sky130_fd_sc_hd__a31oi_1 ports] eq {A1 A2 A3 B1 VGND VNB VPB VPWR Y}} "a31oi_1 ports"
    set instances [dict get $subckts dldo_logic instances]
    check {[llength $instances] == 70} "[llength $instances] instances"
    set joined [lsearch -inline -index 0 $instances Xnext31]
    check {[lindex $joined 2] eq {units_31 units_30 up_fanout rst_n VSS VSS VDDC VDDC units_next_31}} "continued line read as [lindex $joined 2]"
}

case setup.liberty_pins {
    lassign [ring_netlist] subckts cells
    check {[dict get $cells sky130_fd_sc_hd__o21ai_0 Y function] eq "(!A1&!A2) | (!B1)"} "o21ai_0 function"
    check {[dict get $cells sky130_fd_sc_hd__dfrtp_1 RESET_B direction] eq "input"} "dfrtp_1 RESET_B"
    check {![dict exists $cells sky130_fd_sc_hd__a31oi_1 VPWR]} "a pg_pin was read as a pin"
}

case setup.liberty_missing_cell {
    expect_error {setup::liberty_cells [case_file setup_cells.lib] sky130_fd_sc_hd__nand2_1} "*nand2_1 is not in*"
}

case setup.ring {
    lassign [ring_netlist] subckts cells
    set ring [setup::ring $subckts $cells]
    check {[dict get $ring flop] eq "sky130_fd_sc_hd__dfrtp_1"} "flop [dict get $ring flop]"
    check {[dict get $ring clock] eq "clkr_tree"} "clock [dict get $ring clock]"
    check {[dict get $ring buffer] eq {sky130_fd_sc_hd__clkbuf_8 X}} "buffer [dict get $ring buffer]"
    check {[llength [dict get $ring clock_loads]] == 33} "[llength [dict get $ring clock_loads]] clock loads"
    check {[setup::slot_count $ring] == 33} "[setup::slot_count $ring] slots"
    set drivers [dict get $ring drivers]
    check {[dict keys $drivers] eq {sky130_fd_sc_hd__o21ai_0 sky130_fd_sc_hd__a31oi_1 sky130_fd_sc_hd__buf_2}} "drivers [dict keys $drivers]"
    check {[dict get $drivers sky130_fd_sc_hd__a31oi_1 net] eq "units_next_30"} "a31oi_1 net"
    check {[dict get $drivers sky130_fd_sc_hd__buf_2 net] eq "ptr_d"} "pointer driver net"
    check {[dict get $drivers sky130_fd_sc_hd__a31oi_1 loads] eq {{sky130_fd_sc_hd__dfrtp_1 D} {sky130_fd_sc_hd__buf_2 A}}} \
        "a31oi_1 loads [dict get $drivers sky130_fd_sc_hd__a31oi_1 loads]"
}

case setup.ring_bit_missing {
    lassign [ring_netlist] subckts cells
    set text [string map {"clkr_tree units_next_7 " "clkr_tree units_next_77 "} [read [open [case_file setup_ring.spice]]]]
    set subckts [setup::read_netlist [write_text ring_gap.spice $text]]
    expect_error {setup::ring $subckts $cells} "*units_next_7*"
}

case setup.ring_two_clock_drivers {
    lassign [ring_netlist] subckts cells
    set text [string map {"Xspy units_next_30 VSS VSS VDDC VDDC spy" "Xspy units_next_30 VSS VSS VDDC VDDC clkr_tree"} \
        [read [open [case_file setup_ring.spice]]]]
    set subckts [setup::read_netlist [write_text ring_short.spice $text]]
    expect_error {setup::ring $subckts $cells} "*clkr_tree has 2 drivers*"
}

case setup.ring_mixed_cells {
    lassign [ring_netlist] subckts cells
    set text [string map {"units_12 sky130_fd_sc_hd__dfrtp_1" "units_12 sky130_fd_sc_hd__dfrtp_2"} [read [open [case_file setup_ring.spice]]]]
    append text ".subckt sky130_fd_sc_hd__dfrtp_2 CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n"
    set subckts [setup::read_netlist [write_text ring_mixed.spice $text]]
    dict set cells sky130_fd_sc_hd__dfrtp_2 [dict get $cells sky130_fd_sc_hd__dfrtp_1]
    expect_error {setup::ring $subckts $cells} "*both sky130_fd_sc_hd__dfrtp_1 and sky130_fd_sc_hd__dfrtp_2*"
}

case setup.sensitize_known {
    set path [setup::sensitize "(!A1&!A2) | (!B1)" {A1 A2 B1}]
    check {$path eq {pin A1 side {A2 0 B1 1} inverting 1}} "o21ai path $path"
    set path [setup::sensitize "(!A1&!B1) | (!A2&!B1) | (!A3&!B1)" {A1 A2 A3 B1}]
    check {$path eq {pin A1 side {A2 1 A3 1 B1 0} inverting 1}} "a31oi path $path"
    set path [setup::sensitize "(A)" {A}]
    check {$path eq {pin A side {} inverting 0}} "buffer path $path"
    set path [setup::sensitize "(A&!B) | (!A&B)" {A B}]
    check {$path eq {pin A side {B 0} inverting 0}} "xor path $path"
    set path [setup::sensitize "(A+B)^C" {C B A}]
    check {$path eq {pin C side {B 0 A 0} inverting 0}} "order path $path"
}

case setup.sensitize_constant {
    expect_error {setup::sensitize "A | !A" {A}} "*no input*"
}

case setup.sensitize_garbled {
    expect_error {setup::sensitize "A B" {A B}} "*without an operator*"
    expect_error {setup::sensitize "A & Z" {A B}} "*Z, which is not an input*"
    expect_error {setup::sensitize "A * B" {A B}} "*not read*"
}

case setup.jig_deck {
    lassign [ring_netlist] subckts cells
    set ring [setup::ring $subckts $cells]
    set plan [lrepeat 33 {}]
    lset plan 0 {sky130_fd_sc_hd__a31oi_1 rise 3e-9}
    lset plan 5 {sky130_fd_sc_hd__o21ai_0 fall 4e-9}
    set text [setup::jig_deck $subckts $cells $ring $plan HEADER NETLIST jig.dat]
    set lines [split $text \n]
    check {[lindex $lines 1] eq ".include HEADER" && [lindex $lines 2] eq ".include NETLIST"} "includes"
    check {[llength [lsearch -all -regexp $lines {^Xdut[0-9]+ ck d[0-9]+ vdd 0 0 vdd vdd q[0-9]+ sky130_fd_sc_hd__dfrtp_1$}]] == 33} "flip-flops under test"
    check {"Xbuffer clock_in 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_8" in $lines} "clock buffer"
    # The a31oi_1 input A1 falls for a rising D, with A2 and A3 high
    check {"Vdata0 data_in0 0 pwl(0 {vdd} 3e-09 {vdd} 3.2e-09 0)" in $lines} "slot 0 source"
    check {"Xdriver0 data_in0 vdd vdd 0 0 0 vdd vdd d0 sky130_fd_sc_hd__a31oi_1" in $lines} "slot 0 driver"
    check {"Xdata_load0_0 d0 0 0 vdd vdd xdata_load0_0_x sky130_fd_sc_hd__buf_2" in $lines} "slot 0 extra load"
    check {"Vdata5 data_in5 0 pwl(0 0 4e-09 0 4.2e-09 {vdd})" in $lines} "slot 5 source"
    check {"Vdata1 d1 0 0" in $lines} "idle slot 1"
    check {[lsearch -inline -glob $lines "wrdata *"] eq "wrdata jig.dat ck d0 q0 d5 q5"} "wrdata line"
}

case setup.jig_plan_length {
    lassign [ring_netlist] subckts cells
    set ring [setup::ring $subckts $cells]
    expect_error {setup::jig_deck $subckts $cells $ring [lrepeat 32 {}] H N jig.dat} "*32 slots*"
}

case setup.captures_known {
    set plan {{a rise 0} {b fall 0} {c rise 0}}
    lassign [setup::captures [case_file setup_jig.dat] $plan] zero one two
    near [dict get $zero offset] 0.3e-9 1e-15 "slot 0 offset"
    near [dict get $zero clock_to_q] 0.3e-9 1e-15 "slot 0 clock to Q"
    near [dict get $one offset] 0.2e-9 1e-15 "slot 1 offset"
    near [dict get $one clock_to_q] 0.4e-9 1e-15 "slot 1 clock to Q"
    check {[dict get $two captured] == 0} "slot 2 captured"
    near [dict get $two offset] 0.1e-9 1e-15 "slot 2 offset"
}

case setup.captures_idle_slot {
    set results [setup::captures [case_file setup_jig.dat] {{a rise 0} {} {c rise 0}}]
    check {[lindex $results 1] eq {}} "idle slot gave [lindex $results 1]"
}

case setup.captures_wrong_edge {
    expect_error {setup::captures [case_file setup_jig.dat] {{a fall 0}}} "*slot 0 has 0 fall edges*"
}

case setup.captures_old_value_lost {
    set path [derive setup_jig.dat setup_q_high.dat {q0 {1.8}}]
    expect_error {setup::captures $path {{a rise 0}}} "*does not hold the old value*"
}

case setup.captures_extra_clock {
    set path [derive setup_jig.dat setup_three_edges.dat {ck {$time >= 8e-9 ? 1.8 : ($time > 5.3e-9 ? 0.0 : $ck)}}]
    expect_error {setup::captures $path {{a rise 0}}} "*3 rising edges*"
}

case setup.captures_missing_column {
    expect_error {setup::captures [drop_column setup_jig.dat setup_no_q1.dat q1] {{a rise 0} {b fall 0}}} "*no column 'q1'*"
}

# Model flip-flops for the search, one per case
# The D pin trails the data time by delay, the clock is at 5.2 ns, and the
# clock-to-Q is c0 (1 + a / (offset - m)) above an offset of m, with no
# capture below. With the reference at the early offset e, the 10% point is
# m + a / (0.1 + 1.1 a / (e - m)): 0.283824 ns for model A (delay 0.1 ns,
# m 0.1 ns, a 0.02 ns) and 0.601786 ns for model B (delay 0.25 ns, m 0.2 ns,
# a 0.05 ns).
set models {
    {A rise} {delay 0.1e-9 m 0.1e-9 a 0.02e-9 c0 0.3e-9}
    {B fall} {delay 0.25e-9 m 0.2e-9 a 0.05e-9 c0 0.3e-9}
    {C rise} {delay 0.1e-9 m 3e-9 a 0.02e-9 c0 0.3e-9}
    {D rise} {delay 0.1e-9 m -1e-9 a 0.0 c0 0.3e-9}
}

proc model_run {models plan} {
    lmap entry $plan {
        if {[llength $entry] == 0} {
            list
        } else {
            lassign $entry driver edge time
            dict with models [list $driver $edge] {}
            set offset [expr {5.2e-9 - $time - $delay}]
            if {$offset > $m} {
                dict create offset $offset captured 1 clock_to_q [expr {$c0 * (1 + $a / ($offset - $m))}]
            } else {
                dict create offset $offset captured 0
            }
        }
    }
}

proc check_found {found expected} {
    foreach result $found value $expected {
        set setup [dict get $result setup]
        check {$setup >= $value && $setup <= $value + 1.01e-12} "setup $setup, expected $value to 1 ps above"
    }
}

case setup.search_known {
    lassign [setup::search [list model_run $models] {{A rise} {B fall}} 37 2.5e-9 5.5e-9 1e-12] found runs
    check_found $found {0.283824e-9 0.601786e-9}
    check {$runs == 4} "$runs runs"
    near [dict get [lindex $found 0] reference] [expr {0.3e-9 * (1 + 0.02 / 2.5)}] 1e-18 reference
}

case setup.search_reversed_cases {
    lassign [setup::search [list model_run $models] {{B fall} {A rise}} 37 2.5e-9 5.5e-9 1e-12] found runs
    check_found $found {0.601786e-9 0.283824e-9}
}

case setup.search_early_miss {
    expect_error {setup::search [list model_run $models] {{A rise} {C rise}} 37 2.5e-9 5.5e-9 1e-12} "C misses D rise*"
}

case setup.search_late_pass {
    expect_error {setup::search [list model_run $models] {{D rise} {A rise}} 37 2.5e-9 5.5e-9 1e-12} "D still passes D rise*"
}

case setup.search_too_few_slots {
    expect_error {setup::search [list model_run $models] {{A rise} {B fall}} 3 2.5e-9 5.5e-9 1e-12} "*cannot hold 2 cases*"
}

# Clock gate cases
# setup_gated.spice drives the ring clock from a dlclkp_4 on CLKR with its
# enable from a nand3_1, and has a fine count register on CLKR.
proc gated_netlist {} {
    set subckts [setup::read_netlist [case_file setup_gated.spice]]
    set cells [setup::liberty_cells [case_file setup_cells.lib] [setup::cells_in $subckts dldo_logic]]
    return [list $subckts $cells]
}

case setup.liberty_clock_gate {
    lassign [gated_netlist] subckts cells
    check {[setup::clock_gate $cells sky130_fd_sc_hd__dlclkp_4] eq {clock CLK enable GATE}} \
        "roles [setup::clock_gate $cells sky130_fd_sc_hd__dlclkp_4]"
    check {[setup::clock_gate $cells sky130_fd_sc_hd__nand3_1] eq {}} "a nand3 read as a clock gate"
    check {![dict exists $cells sky130_fd_sc_hd__dlclkp_4 GCLK function]} "GCLK function"
}

case setup.clock_gate_path {
    lassign [gated_netlist] subckts cells
    set path [setup::cell_path $subckts $cells sky130_fd_sc_hd__dlclkp_4 GCLK]
    check {$path eq {pin CLK side {GATE 1} inverting 0}} "gate path $path"
}

case setup.ring_gated {
    lassign [gated_netlist] subckts cells
    set ring [setup::ring $subckts $cells]
    set gate [dict get $ring gate]
    check {[dict get $gate instance] eq "Xclock"} "gate instance [dict get $gate instance]"
    check {[dict get $gate clock] eq "CLKR" && [dict get $gate enable] eq "ring_step"} "gate pins $gate"
    check {[dict get $gate driver cell] eq "sky130_fd_sc_hd__nand3_1"} "enable driver [dict get $gate driver cell]"
    check {[dict get $gate driver loads] eq {{sky130_fd_sc_hd__dlclkp_4 GATE}}} "enable loads [dict get $gate driver loads]"
    check {[dict get $ring drivers sky130_fd_sc_hd__nand3_1 net] eq "fine_d"} "fine count driver"
    check {[setup::slot_count $ring] == 33} "[setup::slot_count $ring] slots"
}

case setup.ring_ungated {
    lassign [ring_netlist] subckts cells
    check {[dict get [setup::ring $subckts $cells] gate] eq {}} "a clock buffer read as a gate"
}

case setup.gate_deck {
    lassign [gated_netlist] subckts cells
    set ring [setup::ring $subckts $cells]
    set plan {{sky130_fd_sc_hd__nand3_1 rise 3e-9} {} {sky130_fd_sc_hd__nand3_1 fall 4e-9}}
    set lines [split [setup::gate_deck $subckts $cells $ring $plan HEADER NETLIST gate.dat] \n]
    check {"Xdut0 ck d0 0 0 vdd vdd q0 sky130_fd_sc_hd__dlclkp_4" in $lines} "gate under test"
    check {"Xload0 q0 0 vdd 0 0 vdd vdd xload0_q sky130_fd_sc_hd__dfrtp_1" in $lines} "gate load"
    # The nand3 input A falls for a rising enable, with B and C high
    check {"Vdata0 data_in0 0 pwl(0 {vdd} 3e-09 {vdd} 3.2e-09 0)" in $lines} "slot 0 source"
    check {"Xdriver0 data_in0 vdd vdd 0 0 vdd vdd d0 sky130_fd_sc_hd__nand3_1" in $lines} "slot 0 driver"
    check {"Vdata2 data_in2 0 pwl(0 0 4e-09 0 4.2e-09 {vdd})" in $lines} "slot 2 source"
    check {"Vdata1 d1 0 0" in $lines} "idle slot 1"
    check {[lsearch -glob $lines "Xdata_load*"] < 0} "the gate under test loaded twice"
    check {[lsearch -inline -glob $lines "wrdata *"] eq "wrdata gate.dat ck d0 q0 d2 q2"} "wrdata line"
}

case setup.gate_deck_wrong_driver {
    lassign [gated_netlist] subckts cells
    set ring [setup::ring $subckts $cells]
    expect_error {setup::gate_deck $subckts $cells $ring {{sky130_fd_sc_hd__buf_2 rise 3e-9}} H N g.dat} "*driven by sky130_fd_sc_hd__nand3_1*"
}

case setup.gate_deck_no_gate {
    lassign [ring_netlist] subckts cells
    set ring [setup::ring $subckts $cells]
    expect_error {setup::gate_deck $subckts $cells $ring {{}} H N g.dat} "*not come from a clock gate*"
}

case setup.gate_captures_known {
    set plan {{a rise 0} {a fall 0} {a fall 0} {a rise 0}}
    lassign [setup::gate_captures [case_file setup_gate_jig.dat] $plan] zero one two three
    near [dict get $zero offset] 0.3e-9 1e-15 "slot 0 offset"
    near [dict get $zero clock_to_q] 0.25e-9 1e-15 "slot 0 delay"
    check {[dict get $one captured] == 1} "slot 1 blocked"
    near [dict get $one offset] 0.2e-9 1e-15 "slot 1 offset"
    check {[dict get $two captured] == 0} "slot 2 runt taken as blocked"
    near [dict get $two offset] 0.05e-9 1e-15 "slot 2 offset"
    check {[dict get $three captured] == 0} "slot 3 captured"
}

case setup.gate_captures_wrong_edge {
    expect_error {setup::gate_captures [case_file setup_gate_jig.dat] {{a fall 0}}} "*slot 0 has 0 fall edges*"
}

case setup.gate_captures_old_enable_lost {
    # A gate that passed the first edge had its enable high before
    set path [derive setup_gate_jig.dat setup_gate_early_pulse.dat {q0 {$time > 1.2e-9 && $time < 3.2e-9 ? 1.8 : $q0}}]
    expect_error {setup::gate_captures $path {{a rise 0}}} "*does not show the old enable*"
}

case setup.gate_captures_missing_column {
    expect_error {setup::gate_captures [drop_column setup_gate_jig.dat setup_gate_no_q1.dat q1] {{a rise 0} {a fall 0}}} "*no column 'q1'*"
}

case setup.gate_search_known {
    # A gate with setup 0.13 ns for a rising and 0.21 ns for a falling enable
    set run {apply {{plan} {
        lmap entry $plan {
            if {[llength $entry] == 0} {
                list
            } else {
                gate_response {*}$entry
            }
        }
    }}}
    proc gate_response {driver edge time} {
        set offset [expr {5e-9 - $time}]
        set need [expr {$edge eq "rise" ? 0.13e-9 : 0.21e-9}]
        set ok [expr {$offset >= $need}]
        dict create offset $offset captured $ok clock_to_q [expr {$edge eq "rise" ? 0.3e-9 : 0.0}]
    }
    lassign [setup::search $run {{nand rise} {nand fall}} 9 2.5e-9 5.5e-9 1e-12] found runs
    near [dict get [lindex $found 0] setup] 0.13e-9 1.5e-12 "rising enable setup"
    near [dict get [lindex $found 1] setup] 0.21e-9 1.5e-12 "falling enable setup"
}
