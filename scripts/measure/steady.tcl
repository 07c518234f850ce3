# Steady-state loop figures and start-up

source [file join [file dirname [info script]] trace.tcl]
source [file join [file dirname [info script]] registers.tcl]

# Settling time after the reset release
# VOUT is averaged over a trailing 1.2 us, twelve slow clocks, which holds
# whole periods of modes 1 to 3, so the limit cycle's ripple is not read
# as a settling error.
proc settle {columns} {
    set times [dict get $columns time]
    set end [lindex $times end]
    set width 1.2e-6

    # Find the reset release
    set rstn [dict get $columns rstn]
    set level [expr {[trace::maximum $rstn] / 2.0}]
    set release [lindex [trace::crossings $times $rstn $level rise] 0]
    if {$release eq ""} {
        error "rstn never rises"
    }
    set first [expr {$release + $width}]
    if {$first >= $end} {
        error "less than 1.2 us of data after the reset release"
    }
    set reference [trace::mean_between $columns vref $release $end]

    # Compare the trailing mean with vref
    set instants [trace::instants $times $first $end $width]
    set starts [lmap instant $instants {expr {$instant - $width}}]
    set averages [trace::running_mean $times [dict get $columns vout] $starts $width]
    set settled [trace::settle_time $instants $averages $reference 0.08]
    if {$settled eq ""} {
        error "vout is not within 80 mV of vref at the end of the data"
    }
    if {$end - $settled < $width} {
        error "vout settles only [format %.3g [expr {1e6 * ($end - $settled)}]] us before the end of the data"
    }
    trace::say "steady: reset released at [format %.4g [expr {1e6 * $release}]] us"
    return [expr {1e6 * ($settled - $release)}]
}

proc measure {arguments} {
    set options [trace::arguments steady $arguments {from 5e-6 to 20e-6}]
    set path [dict get $options path]
    trace::say "steady: reading $path"
    set columns [trace::read $path {time vout vref rstn up clkr ictrl}]
    set from [dict get $options from]
    set to [dict get $options to]
    set part [trace::window $columns $from $to]
    set times [dict get $part time]

    # Read the start-up from the beginning of the run
    set settle_us [settle $columns]

    # Sample the decisions
    set bits [dict get [trace::decisions $columns $from $to] bits]
    set count [llength $bits]
    trace::say "steady: $count decisions in the window"
    if {$count < 20} {
        error "only $count decisions in the window, at least 20 are needed"
    }
    set mode [trace::longest_run $bits]

    # A constant sequence repeats after one clock but is a stuck loop, so
    # twice the longest run is taken as a floor. A sequence that does not
    # repeat within half the window has no period: the period figures are
    # left out, so that the period row gets no value and fails, while the
    # output figures, which need no period, are still printed.
    set periodic [expr {![catch {trace::repeat_distance $bits} repeat]}]
    if {$periodic} {
        set period [expr {max($repeat, 2 * $mode)}]
    } else {
        trace::say "steady: no period, $repeat"
    }

    # Measure the output
    set vout [dict get $part vout]
    set ripple [expr {1e3 * ([trace::maximum $vout] - [trace::minimum $vout])}]
    set offset [expr {1e3 * abs([trace::mean $times $vout] - [trace::mean $times [dict get $part vref]])}]

    # Average the controller current
    set current [expr {1e6 * [trace::mean $times [dict get $part ictrl]]}]
    if {$current < 0} {
        error "controller current averages [format %.4g $current] uA, so ictrl has the wrong sign"
    }

    set figures [list decisions $count mode $mode]
    if {$periodic} {
        lappend figures repeat_clocks $repeat period_clocks $period
    }
    lappend figures ripple_mv $ripple error_mv $offset ctrl_ua $current settle_us $settle_us
    return $figures
}

# The bench's figures, then the stray toggles and the range-code time from registers.dat
registers::run steady $argv measure {stray_toggles range_us}
