# Steady-state loop figures

source [file join [file dirname [info script]] trace.tcl]

proc measure {arguments} {
    set options [trace::arguments steady $arguments {from 5e-6 to 20e-6}]
    set path [dict get $options path]
    trace::say "steady: reading $path"
    set columns [trace::read $path {time vout vref up clkr ictrl}]
    set from [dict get $options from]
    set to [dict get $options to]
    set part [trace::window $columns $from $to]
    set times [dict get $part time]

    # Sample the decisions
    set bits [dict get [trace::decisions $columns $from $to] bits]
    set count [llength $bits]
    trace::say "steady: $count decisions in the window"
    if {$count < 20} {
        error "only $count decisions in the window, at least 20 are needed"
    }
    set mode [trace::longest_run $bits]
    set repeat [trace::repeat_distance $bits]

    # A constant sequence repeats after one clock but is a stuck loop, so
    # twice the longest run is taken as a floor.
    set period [expr {max($repeat, 2 * $mode)}]

    # Measure the output
    set vout [dict get $part vout]
    set ripple [expr {1e3 * ([trace::maximum $vout] - [trace::minimum $vout])}]
    set offset [expr {1e3 * abs([trace::mean $times $vout] - [trace::mean $times [dict get $part vref]])}]

    # Average the controller current
    set current [expr {1e6 * [trace::mean $times [dict get $part ictrl]]}]
    if {$current < 0} {
        error "controller current averages [format %.4g $current] uA, so ictrl has the wrong sign"
    }

    return [list decisions $count mode $mode repeat_clocks $repeat period_clocks $period \
        ripple_mv $ripple error_mv $offset ctrl_ua $current]
}

trace::run steady {measure $argv}
