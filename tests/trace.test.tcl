# Trace library tests

source [repository scripts measure trace.tcl]

proc read_error {path} {
    if {![catch {trace::read $path {time a}} message]} {
        error "reading $path did not fail"
    }
    return $message
}

case trace.read_columns {
    set path [write_text columns.dat " time a b \n 0.0e+00 1.0e+00 5.0e+00 \n 1.0e-09 -2.5e-01 6.0e+00 \n"]
    set columns [trace::read $path {time b}]
    lassign [dict get $columns time] first second
    check {$first == 0 && $second == 1e-9} "time column is [dict get $columns time]"
    lassign [dict get $columns b] first second
    check {$first == 5 && $second == 6} "column b is [dict get $columns b]"
    check {![dict exists $columns a]} "unrequested column a was kept"
}

case trace.read_equal_times {
    set path [write_text equal.dat "time a\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n"]
    set columns [trace::read $path {time a}]
    check {[llength [dict get $columns time]] == 4} "repeated time was dropped"
}

case trace.read_missing_column {
    set message [read_error [write_text missing.dat "time b\n0 1\n1 2\n"]]
    check {[string match "*no column 'a'*" $message]} $message
}

case trace.read_empty_file {
    set message [read_error [write_text empty.dat ""]]
    check {[string match *empty* $message]} $message
}

case trace.read_header_only {
    set message [read_error [write_text header.dat "time a\n"]]
    check {[string match "*fewer than two*" $message]} $message
}

case trace.read_short_row {
    set message [read_error [write_text short.dat "time a\n0 1\n1e-9\n2e-9 3\n"]]
    check {[string match "*line 3 *" $message]} $message
}

case trace.read_text_in_row {
    set message [read_error [write_text text.dat "time a\n0 1\n1e-9 nan\n2e-9 3\n"]]
    check {[string match "*line 3 *" $message]} $message
}

case trace.read_time_backwards {
    set message [read_error [write_text back.dat "time a\n0 1\n2e-9 2\n1e-9 3\n"]]
    check {[string match "*steps back*" $message]} $message
}

case trace.read_missing_file {
    set message [read_error [scratch_file nothing.dat]]
    check {[string match "*does not exist*" $message]} $message
}

case trace.mean_trapezoid {
    # Ramp from 0 to 1 over 1 s, then 1 for 3 s, on uneven samples
    near [trace::mean {0 0.25 1 4} {0 0.25 1 1}] [expr {3.5 / 4}] 1e-12 mean
}

case trace.mean_flat_is_exact {
    set value 1.3
    check {[trace::mean {0 1e-7 3e-7 1e-6} [list $value $value $value $value]] == $value} "flat mean is not exact"
}

case trace.window_interpolates_edges {
    set columns [dict create time {0 1 2 3} a {0 10 20 30}]
    set part [trace::window $columns 0.5 2.5]
    check {[dict get $part time] eq {0.5 1 2 2.5}} "window times [dict get $part time]"
    check {[dict get $part a] eq {5.0 10 20 25.0}} "window values [dict get $part a]"
    near [trace::mean_between $columns a 0.5 2.5] 15.0 1e-12 mean
}

case trace.window_outside_data {
    set columns [dict create time {0 1 2} a {0 1 2}]
    check {[catch {trace::window $columns 0.5 3}]} "window past the data did not fail"
}

case trace.crossings_rise_and_fall {
    set times {0 1 2 3 4}
    set values {0 2 2 0 0}
    check {[trace::crossings $times $values 1 rise] eq {0.5}} "rise [trace::crossings $times $values 1 rise]"
    check {[trace::crossings $times $values 1 fall] eq {2.5}} "fall [trace::crossings $times $values 1 fall]"
    check {[trace::crossings $times $values 1 any] eq {0.5 2.5}} "any [trace::crossings $times $values 1 any]"
}

case trace.crossings_unequal_slopes {
    near [lindex [trace::crossings {0 1 5} {0 0 4} 1 rise] 0] 2.0 1e-12 crossing
}

case trace.value_at {
    near [trace::value_at {0 1 3} {0 10 30} 2] 20.0 1e-12 value
    near [trace::value_at {0 1 3} {0 10 30} 3] 30.0 1e-12 value
}

case trace.longest_run {
    check {[trace::longest_run {0 1 1 0 1 0 0 1 1 0 1 0}] == 2} "run of the six-clock sequence"
    check {[trace::longest_run {1 1 1 1}] == 4} "run of a constant sequence"
}

case trace.repeat_distance {
    check {[trace::repeat_distance {0 1 1 0 1 0 0 1 1 0 1 0 0 1}] == 6} "six-clock sequence"
    check {[trace::repeat_distance {1 1 1 1}] == 1} "constant sequence"
    check {[catch {trace::repeat_distance {0 1 1 1 0 0 1}}]} "a sequence without repeat did not fail"
}

case trace.running_mean {
    # Mean of t over [s, s + 2] is s + 1
    set means [trace::running_mean {0 1 5 10} {0 1 5 10} {0 0.5 3 8} 2]
    foreach mean $means expected {1 1.5 4 9} {
        near $mean $expected 1e-12 "window mean"
    }
}

case trace.settle_time {
    near [trace::settle_time {0 1 2 3} {0.5 0.2 0.05 0.0} 0 0.1] [expr {1 + 0.1 / 0.15}] 1e-12 settle
    check {[trace::settle_time {0 1 2} {0.0 0.05 0.5} 0 0.1] eq ""} "last point outside did not return empty"
    check {[trace::settle_time {0 1} {0.0 0.05} 0 0.1] == 0} "curve inside from the start"
    near [trace::settle_time {0 1 2} {-0.5 -0.2 0.0} 0 0.1] 1.5 1e-12 "settle from below"
}

case trace.slew {
    # Rise from 0 to 1 between 1 and 2, fall from 1 to 0 between 4 and 6
    set times {0 1 2 4 6 7}
    set values {0 0 1 1 0 0}
    near [trace::slew $times $values 1.5 rise 0.2 0.8] 0.6 1e-12 "rise slew"
    near [trace::slew $times $values 5 fall 0.2 0.8] 1.2 1e-12 "fall slew"
}

case trace.orbit_repeats {
    check {[trace::orbit_clocks {1 1 0 1 0 0 1 1 0 1 0 0 1 1 0 1 0 0}] == 6} "repeating orbit"
}

case trace.orbit_wanders {
    # Up-runs start at decisions 2, 7, 13 and 17, so three whole orbits
    # span 15 decisions
    set bits {1 0 1 1 0 0 0 1 1 1 0 0 0 1 1 0 0 1 0 0}
    near [trace::orbit_clocks $bits] 5.0 1e-12 orbit
}

case trace.orbit_too_short {
    if {![catch {trace::orbit_clocks {0 1 1 0 1 1 1 0 0 0 0 0}} message]} {
        error "two up-runs gave a period"
    }
    check {[string match "*2 up-runs*" $message]} $message
}
