# Liberty reader tests

source [repository scripts measure liberty.tcl]

set kit_ready [expr {[info exists ::env(PDK_ROOT)] && ![catch {liberty::file_for tt 27} typical] && [file exists $typical]}]
set flip_flop sky130_fd_sc_hd__dfrtp_1

case liberty.corner_files {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) /kit
    set names {}
    foreach {process temperature} {tt 27 ss 125 ss -40 ff -40 ff 100 ss 25 ff 25} {
        lappend names [file tail [liberty::file_for $process $temperature]]
    }
    if {$saved eq ""} {
        unset ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $saved
    }
    set expected {tt_025C_1v80 ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95 ff_100C_1v95 ss_100C_1v60 ff_100C_1v95}
    check {$names eq [lmap name $expected {string cat sky130_fd_sc_hd__ $name .lib}]} "files $names"
}

case liberty.unknown_process {
    check {[catch {liberty::file_for nokit 27} message]} "process nokit gave a file"
    check {[string match "*nokit*" $message]} $message
}

case liberty.bad_temperature {
    check {[catch {liberty::file_for ss hot}]} "temperature hot gave a file"
}

if {!$kit_ready} {
    foreach name {grid_value bilinear index_order larger_of_rise_and_fall slew_settings missing_cell missing_pin} {
        case liberty.$name { error "kit Liberty not found, so this case cannot run" }
    }
    return
}

# Expected values are typed in from cell sky130_fd_sc_hd__dfrtp_1, pin D,
# timing_type setup_rising of the tt_025C_1v80 library. Rows are
# related_pin_transition (CLK) and columns constrained_pin_transition (D),
# both 0.01, 0.5, 1.5 ns.
#   rise_constraint row 2: -0.0156921, 0.0850078, 0.1476706
#   rise_constraint row 3: -0.0478372, 0.0479798, 0.1045391
#   fall_constraint row 1: 0.1069805, 0.3212057, 0.6280091
#   fall_constraint row 2: -0.0047057, 0.2034160, 0.5028952
#   fall_constraint row 3: -0.0905618, 0.1126771, 0.4084941

case liberty.grid_value {
    near [liberty::setup_time $typical $flip_flop D 0.5 0.5] 0.2034160 1e-9 "setup at 0.5 ns, 0.5 ns"
}

case liberty.bilinear {
    # Halfway between the first two rows of the fall table, first column
    near [liberty::setup_time $typical $flip_flop D 0.255 0.01] [expr {(0.1069805 - 0.0047057) / 2}] 1e-9 "setup between rows"
    # Halfway in both axes between rows 2 and 3, columns 2 and 3
    set expected [expr {(0.2034160 + 0.5028952 + 0.1126771 + 0.4084941) / 4}]
    near [liberty::setup_time $typical $flip_flop D 1.0 1.0] $expected 1e-9 "setup inside a cell"
}

case liberty.index_order {
    set tables [liberty::setup_tables $typical $flip_flop D]
    check {[dict keys $tables] eq {rise_constraint fall_constraint}} "tables [dict keys $tables]"
    set fall [dict get $tables fall_constraint]
    near [liberty::lookup $fall 0.01 1.5] 0.6280091 1e-9 "slow data, fast clock"
    near [liberty::lookup $fall 1.5 0.01] -0.0905618 1e-9 "fast data, slow clock"
}

case liberty.larger_of_rise_and_fall {
    # Rise row 3 column 1 lies above fall row 3 column 1
    near [liberty::setup_time $typical $flip_flop D 1.5 0.01] -0.0478372 1e-9 "setup"
}

case liberty.slew_settings {
    set settings [liberty::slew_settings $typical]
    foreach {name value} {lower_rise 20 upper_rise 80 lower_fall 20 upper_fall 80 derate 1} {
        near [dict get $settings $name] $value 1e-9 $name
    }
}

case liberty.missing_cell {
    check {[catch {liberty::setup_time $typical sky130_fd_sc_hd__nocell_1 D 0.5 0.5} message]} "missing cell gave a value"
    check {[string match "*not in*" $message]} $message
}

case liberty.missing_pin {
    check {[catch {liberty::setup_time $typical $flip_flop E 0.5 0.5} message]} "missing pin gave a value"
}
