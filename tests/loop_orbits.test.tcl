# Loop orbit calculation tests

source [repository scripts loop_orbits.tcl]

proc repeated {pattern times} {
    set bits {}
    for {set index 0} {$index < $times} {incr index} {
        lappend bits {*}$pattern
    }
    return $bits
}

proc run_orbits {args} {
    set error_file [scratch_file orbits_stderr.txt]
    set status [catch {exec [info nameofexecutable] [repository scripts loop_orbits.tcl] {*}$args 2> $error_file} output]
    set channel [open $error_file r]
    set errors [read $channel]
    close $channel
    return [list $status $output $errors]
}

case loop_orbits.period_of_known_sequences {
    check {[orbits::period_clocks [repeated {1 0} 30]] == 2} "mode 1"
    check {[orbits::period_clocks [repeated {1 1 0 0} 20]] == 4} "mode 2"
    check {[orbits::period_clocks [repeated {1 1 0 1 0 0} 12]] == 6} "six-clock orbit"
    check {[orbits::period_clocks [repeated {1 0 0 1 1 0 0 1 0 1 1 0} 6]] == 12} "twelve-clock orbit"
    check {[orbits::period_clocks [repeated {1} 40]] == 80} "stuck high"
}

case loop_orbits.sequence_that_never_repeats {
    set bits {}
    foreach index {1 2 3 4 5 6 7 8 9 10 11 12} {
        lappend bits 1 {*}[lrepeat $index 0]
    }
    check {[orbits::period_clocks $bits] == 0} "period [orbits::period_clocks $bits]"
}

case loop_orbits.interval_decay {
    # No unit on: VOUT decays through the load with tau of C over the load conductance
    lassign [orbits::interval 1.3 0.0 1e-3 1.8 100e-12 100e-9] end area
    near $end [expr {1.3 * exp(-1.0)}] 1e-9 "end of decay"
    near $area [expr {1.3 * 100e-9 * (1 - exp(-1.0))}] 1e-15 "area of decay"

    # Units alone: VOUT charges to VIN
    lassign [orbits::interval 1.0 1e-3 0.0 1.8 100e-12 10e-6] end
    near $end 1.8 1e-6 "end of charge"
}

case loop_orbits.first_cut_orbits {
    # The first cut's unit currents and half-strength auxiliary unit give a
    # four-clock orbit at tt and a six-clock orbit at ff_cold, as the
    # transistor runs of design review finding D10 showed.
    set point [dict create vin 1.8 capacitance 400e-12 unit_ma 0.30 aux_ratio 0.5 load_ma 1.0]
    set result [orbits::worst $point]
    check {[dict get $result period_clocks] == 4} "tt period [dict get $result period_clocks]"
    near [dict get $result ripple_mv] 120 15 "tt ripple"

    set point [dict create vin 1.98 capacitance 356e-12 unit_ma 0.494 aux_ratio 0.5 load_ma 1.0]
    set result [orbits::worst $point]
    check {[dict get $result period_clocks] == 6} "ff_cold period [dict get $result period_clocks]"
    near [dict get $result ripple_mv] 236 25 "ff_cold ripple"
}

case loop_orbits.larger_unit_larger_ripple {
    # Ripple follows the unit current, in both orders
    set small [dict create vin 1.62 capacitance 444e-12 unit_ma 0.17 aux_ratio 2.0 load_ma 1.0]
    set large [dict replace $small unit_ma 0.34]
    set ripple_small [dict get [orbits::worst $small] ripple_mv]
    set ripple_large [dict get [orbits::worst $large] ripple_mv]
    check {$ripple_large > 1.6 * $ripple_small} "ripple $ripple_small then $ripple_large mV"
}

case loop_orbits.command_table {
    lassign [run_orbits tt=1.8,400,0.30,0.5 --loads 1.0,1.0,0.1] status output
    check {$status == 0} "exit status $status"
    check {[regexp {\| tt \| 1.80 V \| 400 pF \| 0.300 mA \| 0.50 \| 1.0 to 1.0 mA \| 4 clocks \| none \|} $output]} "row: $output"
}

case loop_orbits.garbled_corner_fails {
    lassign [run_orbits tt=1.8,400,0.30] status output errors
    check {$status != 0} "a corner without its ratio passed"
    check {[string match "*not NAME=VIN*" $errors]} "message $errors"
    lassign [run_orbits tt=1.2,400,0.30,0.5] status output errors
    check {$status != 0} "a VIN below the output passed"
    lassign [run_orbits tt=1.8,x,0.30,0.5] status output errors
    check {$status != 0} "a garbled capacitance passed"
    lassign [run_orbits --loads 1.0,1.0,0.1] status output errors
    check {$status != 0} "no corner passed"
}
