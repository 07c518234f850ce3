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

# Result of a command in the form that failed reads
proc orbits_result {args} {
    lassign [run_orbits {*}$args] status output errors
    regsub {\n?child process exited abnormally$} $output "" output
    return [dict create code $status output $output errors $errors figures {}]
}

# Array levels (ring * 4 + fine) after each of the first clocks of a run
proc levels_of {point state clocks} {
    set result [orbits::run $point $state $clocks]
    set levels {}
    for {set cycle 0} {$cycle < $clocks} {incr cycle} {
        lappend levels [lindex [dict get $result levels] [orbits::stored $result $cycle]]
    }
    return $levels
}

# A plant too weak to move VOUT, so that the start sets every decision
proc frozen {law} {
    return [dict create vin 1.8 capacitance 1e-6 unit_ma 1e-6 aux_ratio 1.25 load_ma 1e-6 law $law]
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
    check {[regexp {\| tt \| 1.80 V \| 400 pF \| 0.300 mA \| 0.50 \|} $output]} "corner row: $output"
    check {[regexp {\| tt \| resistor \| 4 clocks \| none \| 120 mV \| 12 mV \|} $output]} "figure row: $output"
}

case loop_orbits.carry_steps_the_ring {
    # Up decisions from ring 5, fine 2: one quarter, then the carry
    set state [dict create ring 5 fine 2 vout 0.5 aux 0 turned 1]
    set levels [levels_of [frozen quarter] $state 6]
    check {$levels eq {23 24 25 26 27 28}} "levels $levels"
}

case loop_orbits.borrow_steps_the_ring {
    # Down decisions from ring 5, fine 1: one quarter, then the borrow
    set state [dict create ring 5 fine 1 vout 1.5 aux 1 turned 1]
    set levels [levels_of [frozen quarter] $state 6]
    check {$levels eq {20 19 18 17 16 15}} "levels $levels"
}

case loop_orbits.fine_unit_ratios {
    set point [dict create vin 1.8 capacitance 400e-12 unit_ma 0.2 aux_ratio 1.25 load_ma 1.0 law quarter]
    set fine [dict get [orbits::plant $point] fine_units]
    check {$fine eq {0.0 0.25 0.5 0.75}} "nominal fine units $fine"
    set fine [dict get [orbits::plant [dict replace $point half 0.525 quarter 0.2375]] fine_units]
    foreach value $fine expected {0.0 0.2375 0.525 0.7625} {
        near $value $expected 1e-12 "fine unit"
    }
}

case loop_orbits.saturation_at_full_and_empty {
    # The fine count stops at 3 on a full ring and at 0 on an empty one
    set levels [levels_of [frozen quarter] [dict create ring 31 fine 2 vout 0.5 aux 1 turned 1] 7]
    check {$levels eq {127 128 129 130 131 131 131}} "quarter steps up $levels"
    set levels [levels_of [frozen quarter] [dict create ring 1 fine 1 vout 1.5 aux 0 turned 1] 7]
    check {$levels eq {4 3 2 1 0 0 0}} "quarter steps down $levels"
    set levels [levels_of [frozen whole] [dict create ring 30 fine 0 vout 0.5 aux 1 turned 1] 4]
    check {$levels eq {124 128 128 128}} "whole steps up $levels"
    set levels [levels_of [frozen whole] [dict create ring 2 fine 0 vout 1.5 aux 0 turned 1] 4]
    check {$levels eq {4 0 0 0}} "whole steps down $levels"
}

case loop_orbits.whole_steps_until_the_turn {
    # From reset at tt the ring climbs a whole unit a clock to 6 units,
    # the first down decision is still whole, then quarter steps follow
    set point [dict create vin 1.8 capacitance 400e-12 unit_ma 0.214 aux_ratio 1.25 load_ma 1.0 law quarter]
    set state [dict create ring 0 fine 0 vout 0.0 aux 0 turned 0]
    set levels [levels_of $point $state 16]
    check {[lrange $levels 0 6] eq {4 8 12 16 20 24 20}} "levels before the turn $levels"
    set previous 20
    foreach level [lrange $levels 7 end] {
        check {abs($level - $previous) == 1} "step from $previous to $level after the turn: $levels"
        set previous $level
    }

    # The whole-unit law keeps whole steps after the turn
    set levels [levels_of [dict replace $point law whole] $state 16]
    check {[lrange $levels 0 6] eq {4 8 12 16 20 24 20}} "whole law before the turn $levels"
    set previous 20
    foreach level [lrange $levels 7 end] {
        check {abs($level - $previous) == 4} "whole law step from $previous to $level: $levels"
        set previous $level
    }
}

case loop_orbits.sink_interval {
    # No unit on: a 1 mA sink ramps 100 pF down by 0.5 V in 50 ns
    lassign [orbits::interval 1.3 0.0 0.0 1.8 100e-12 50e-9 1e-3] end area
    near $end 0.8 1e-9 "end of ramp"
    near $area [expr {1.05 * 50e-9}] 1e-15 "area of ramp"

    # The ramp stops at 0 V, 20 ns into the interval
    lassign [orbits::interval 0.2 0.0 0.0 1.8 100e-12 50e-9 1e-3] end area
    near $end 0.0 1e-12 "end of clipped ramp"
    near $area [expr {0.1 * 20e-9}] 1e-16 "area of clipped ramp"

    # Units against the sink settle where their current meets it
    lassign [orbits::interval 0.5 1e-3 0.0 1.8 100e-12 10e-6 0.5e-3] end
    near $end 1.3 1e-6 "end of charge against the sink"
    lassign [orbits::interval 1.0 1e-3 0.0 1.8 100e-12 100e-9 0.5e-3] end
    near $end [expr {1.3 - 0.3 * exp(-1.0)}] 1e-9 "one time constant against the sink"
}

case loop_orbits.sink_orbits {
    # A current sink holds six clocks at tt near 0.93 mA with whole steps
    # (design review finding D15), and quarter steps hold two
    set point [dict create vin 1.8 capacitance 400e-12 unit_ma 0.214 aux_ratio 2.62 load_ma 0.93 load sink]
    set result [orbits::worst $point]
    check {[dict get $result period_clocks] == 6} "whole period [dict get $result period_clocks]"
    near [dict get $result ripple_mv] 196 10 "whole ripple"

    set result [orbits::worst [dict replace $point law quarter aux_ratio 1.25]]
    check {[dict get $result period_clocks] == 2} "quarter period [dict get $result period_clocks]"
    near [dict get $result ripple_mv] 40 6 "quarter ripple"
}

case loop_orbits.settle_from_reset {
    set point [dict create vin 1.8 capacitance 400e-12 unit_ma 0.214 aux_ratio 1.25 load_ma 1.0 law quarter]
    set result [orbits::reset $point]
    near [dict get $result settle_us] 1.4 0.15 "settle time at tt"
    check {[dict get $result period_clocks] == 2} "period after reset [dict get $result period_clocks]"

    # 33 units of 0.1 mA cannot carry 5 mA, so VOUT never settles
    set result [orbits::reset [dict replace $point unit_ma 0.1 load_ma 5.0]]
    check {[dict get $result settle_us] eq "Inf"} "settle time [dict get $result settle_us]"
    near [dict get $result error_mv] 160 10 "error of the starved array"
}

case loop_orbits.two_jobs_match_one {
    set corners {ss_hot=1.62,444,0.179,1.25 tt=1.8,400,0.214,1.25 ff_cold=1.98,356,0.287,1.25}
    lassign [run_orbits --law quarter --load resistor,sink --loads 0.9,1.1,0.1 --reset 1 {*}$corners] status single
    check {$status == 0} "one job: $single"
    lassign [run_orbits --law quarter --load resistor,sink --loads 0.9,1.1,0.1 --reset 1 --jobs 2 {*}$corners] status double
    check {$status == 0} "two jobs: $double"
    set single [lsearch -all -inline [split $single \n] |*]
    set double [lsearch -all -inline [split $double \n] |*]
    check {[llength $single] == 21} "[llength $single] table lines"
    check {$single eq $double} "tables differ"
}

case loop_orbits.wrong_option_fails {
    failed [orbits_result --law half tt=1.8,400,0.30,0.5] "*whole or quarter*"
    failed [orbits_result --load diode tt=1.8,400,0.30,0.5] "*resistor or sink*"
    failed [orbits_result --fine 0.5 tt=1.8,400,0.30,0.5] "*HALF/QUARTER*"
    failed [orbits_result --fine 0.6/0.5 tt=1.8,400,0.30,0.5] "*whole unit*"
    failed [orbits_result --fine 0.5/-0.25 tt=1.8,400,0.30,0.5] "*positive*"
    failed [orbits_result --jobs 3 tt=1.8,400,0.30,0.5] "*1 or 2*"
    failed [orbits_result --loads 1.1,0.9,0.01 tt=1.8,400,0.30,0.5] "*below its start*"
    failed [orbits_result --reset one tt=1.8,400,0.30,0.5] "*positive*"
    failed [orbits_result --frobnicate 1 tt=1.8,400,0.30,0.5] "*unknown option*"
    failed [orbits_result tt=1.8,400,0.30,0.5 --aux] "*needs a value*"
    failed [orbits_result --sample tt=1.8,400,0.30,0.5] "*unknown option*"
}

case loop_orbits.garbled_corner_fails {
    lassign [run_orbits tt=1.8,400,0.30] status output errors
    check {$status != 0} "a corner without its ratio passed"
    check {[string match "*not NAME=SOURCE*" $errors]} "message $errors"
    lassign [run_orbits tt=1.2,400,0.30,0.5] status output errors
    check {$status != 0} "a unit source below the output passed"
    lassign [run_orbits tt=1.8,x,0.30,0.5] status output errors
    check {$status != 0} "a garbled capacitance passed"
    lassign [run_orbits --loads 1.0,1.0,0.1] status output errors
    check {$status != 0} "no corner passed"
}

# Table rows of a command, or its error
proc orbits_rows {args} {
    lassign [run_orbits {*}$args] status output errors
    if {$status != 0} {
        error "command failed: [string trim $errors]"
    }
    return [lsearch -all -inline [split $output \n] |*]
}

# Ripple of a corner's row in a one-load command
proc row_ripple {rows name} {
    foreach row $rows {
        if {[regexp "^\\| $name \\| resistor \\| .* \\| (\[0-9\]+) mV \\| \[0-9\]+ mV \\|\$" $row -> ripple]} {
            return $ripple
        }
    }
    error "no figure row of $name in $rows"
}

case loop_orbits.longer_loop_delay_smaller_ripple {
    # At ss_cold and 1 mA the loop holds two clocks. The auxiliary unit
    # switches at the comparator delay and the ring at the loop delay, so
    # the ring step adds to the swing only over the rest of the clock, and
    # ripple falls as the loop delay grows.
    set point [dict create vin 1.62 capacitance 444e-12 unit_ma 0.171 aux_ratio 2.65 load_ma 1.0]
    set short [orbits::worst [dict replace $point comparator_delay 0.5e-9 loop_delay 3.5e-9]]
    set long [orbits::worst [dict replace $point comparator_delay 0.5e-9 loop_delay 50e-9]]
    check {[dict get $short period_clocks] == 2} "period at 3.5 ns [dict get $short period_clocks]"
    check {[dict get $long period_clocks] == 2} "period at 50 ns [dict get $long period_clocks]"
    near [dict get $short ripple_mv] 66 2 "ripple at 3.5 ns"
    near [dict get $long ripple_mv] 52 3 "ripple at 50 ns"
    check {[dict get $short ripple_mv] - [dict get $long ripple_mv] > 10} "ripple [dict get $short ripple_mv] then [dict get $long ripple_mv] mV"

    # A longer comparator delay shortens the span to the ring step, and ripple rises again
    set late [orbits::worst [dict replace $point comparator_delay 20e-9 loop_delay 50e-9]]
    near [dict get $late ripple_mv] 59 3 "ripple at 20 and 50 ns"
}

case loop_orbits.default_delays_given {
    set plain ss_cold=1.62,444,0.171,2.65
    lassign [run_orbits --raw --loads 1.0,1.0,0.01 $plain] status default
    check {$status == 0} "default delays: $default"
    lassign [run_orbits --raw --loads 1.0,1.0,0.01 $plain,0.5,3.5] status given
    check {$status == 0} "given delays: $given"
    check {[string match "result *" $default]} "raw output $default"
    check {$given eq $default} "figures differ: $given against $default"

    lassign [run_orbits --loads 1.0,1.0,0.01 $plain] status output
    check {[regexp {orbits: ss_cold with comparator delay 0.5 ns and loop delay 3.5 ns} $output]} "progress line: $output"
}

case loop_orbits.own_delays_per_corner {
    # Both corners share a plant, so the spans table must follow the delays
    set short short=1.62,444,0.171,2.65
    set long long=1.62,444,0.171,2.65,0.5,50
    foreach order [list [list $short $long] [list $long $short]] {
        lassign [run_orbits --loads 1.0,1.0,0.01 {*}$order] status output
        check {$status == 0} "order $order: $output"
        check {[regexp {orbits: short with comparator delay 0.5 ns and loop delay 3.5 ns} $output]} "short progress line: $output"
        check {[regexp {orbits: long with comparator delay 0.5 ns and loop delay 50 ns} $output]} "long progress line: $output"
        set rows [lsearch -all -inline [split $output \n] |*]
        check {[row_ripple $rows short] == 66} "short ripple [row_ripple $rows short] mV in order $order"
        check {[row_ripple $rows long] == 52} "long ripple [row_ripple $rows long] mV in order $order"

        # The second job takes the second corner from the same words
        set double [orbits_rows --loads 1.0,1.0,0.01 --jobs 2 {*}$order]
        check {$double eq $rows} "two jobs differ in order $order"
        lassign [run_orbits --raw --share 1/2 --loads 1.0,1.0,0.01 {*}$order] status shared
        lassign [run_orbits --raw --loads 1.0,1.0,0.01 [lindex $order 1]] status alone
        check {$shared eq $alone} "second share in order $order: $shared against $alone"
    }
}

case loop_orbits.garbled_delays_fail {
    set corner tt=1.8,400,0.30,0.5
    foreach {delays pattern} {
        x,3.5 "*'x', not a positive number of ns*"
        0.5,fast "*'fast', not a positive number of ns*"
        0.5,NaN "*'NaN', not a positive number of ns*"
        -0.5,3.5 "*'-0.5', not a positive number of ns*"
        0,3.5 "*'0', not a positive number of ns*"
        0.5,-3.5 "*'-3.5', not a positive number of ns*"
        3.5,3.5 "*loop delay of 3.5 ns, not longer than its comparator delay*"
        4,3.5 "*loop delay of 3.5 ns, not longer than its comparator delay*"
        0.5,100 "*loop delay of 100 ns, not shorter than the 100 ns clock period*"
        0.5,150 "*loop delay of 150 ns, not shorter than the 100 ns clock period*"
        0.5 "*not NAME=SOURCE,C_PF,UNIT_MA,AUX_RATIO\\\[,TDC_NS,TLOOP_NS\\\]*"
        0.5,3.5,1 "*not NAME=SOURCE*"
        ,3.5 "*not NAME=SOURCE*"
    } {
        lassign [run_orbits --loads 1.0,1.0,0.01 $corner,$delays] status output errors
        check {$status != 0} "delays $delays passed"
        check {[string match $pattern $errors]} "delays $delays gave '[string trim $errors]'"
        check {[lsearch [split $output \n] |*] < 0} "delays $delays printed a table"
    }
}

case loop_orbits.closest_sample_of_a_known_orbit {
    # Two clocks stored before a two-clock orbit; the first sample lies
    # nearest of all but falls before the window
    foreach {pair expected} {{1.2975 1.3041} 2.5e-3 {1.3025 1.2959} 2.5e-3 {1.3041 1.2975} 2.5e-3 {1.2962 1.3017} 1.7e-3} {
        set result [dict create bits {1 1 1 0} areas {0 0 0 0} lows {1.2 1.2 1.2 1.2} highs {1.4 1.4 1.4 1.4} \
            samples [list 1.3005 1.28 {*}$pair] repeat_from 2 repeat_length 2]
        lassign [orbits::window $result 10 6] bits low high mean closest
        near $closest $expected 1e-12 "closest sample of $pair"
    }
}

case loop_orbits.closest_sample_of_a_run {
    # The frozen plant holds VOUT within a few microvolts of its start
    foreach {vout expected} {1.2968 3.2e-3 1.3045 4.5e-3} {
        lassign [orbits::simulate [frozen quarter] 4 $vout 0] bits low high mean closest
        near $closest $expected 1e-5 "closest sample from $vout V"
    }
}

case loop_orbits.closest_sample_column {
    set corner tt=1.935,400,0.216,1.25,0.37,2.15
    set point [dict create vin 1.935 capacitance 400e-12 unit_ma 0.216 aux_ratio 1.25 load_ma 1.0 \
        law quarter load resistor half 0.5 quarter 0.25 comparator_delay 0.37e-9 loop_delay 2.15e-9]
    set result [orbits::worst $point]
    set closest [dict get $result closest_mv]
    check {$closest > 0 && $closest < [dict get $result ripple_mv] / 2} "closest $closest mV against ripple [dict get $result ripple_mv] mV"

    set rows [orbits_rows --law quarter --loads 1.0,1.0,0.01 --samples $corner]
    check {[lsearch -glob $rows "*| Closest sample |"] >= 0} "no column head in $rows"
    set expected [format %.2f $closest]
    check {[lsearch -exact $rows "| tt | resistor | 0.5, 0.25 | 2 clocks | none | [format %.0f [dict get $result ripple_mv]] mV | [format %.0f [dict get $result error_mv]] mV | $expected mV |"] >= 0} "no row with $expected mV in $rows"

    # Two jobs give the same column
    set double [orbits_rows --law quarter --load resistor,sink --loads 1.0,1.0,0.01 --samples --jobs 2 $corner]
    set single [orbits_rows --law quarter --load resistor,sink --loads 1.0,1.0,0.01 --samples $corner]
    check {$double eq $single} "two jobs differ"
}
