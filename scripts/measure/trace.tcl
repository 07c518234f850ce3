# Waveform measures for ngspice wrdata traces

package require Tcl 8.6

namespace eval trace {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Print a progress line
# signoff reads every line holding an equals sign as a figure, so the sign
# is replaced in all free text.
proc trace::say {text} {
    puts [string map {= :} $text]
    flush stdout
}

# Run a bench script and print its figures
proc trace::run {bench body} {
    if {[catch {uplevel 1 $body} figures]} {
        puts stderr "$bench: [string map {= :} $figures]"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = [trace::format_number $value]"
    }
}

proc trace::format_number {value} {
    if {[string is entier -strict $value]} {
        return $value
    }
    return [format %.6g $value]
}

# Parse arguments
# The data file is the first plain argument, else BENCH.dat in SIGNOFF_DIR.
# Options are --name value pairs whose defaults are given.
proc trace::arguments {bench arguments {defaults {}}} {
    set options $defaults
    set path ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[string match --* $word]} {
            set name [string range $word 2 end]
            if {![dict exists $defaults $name]} {
                error "unknown option $word"
            }
            if {[llength $arguments] == 0} {
                error "option $word needs a value"
            }
            set arguments [lassign $arguments value]
            if {![string is double -strict $value]} {
                error "option $word takes a number, not '$value'"
            }
            dict set options $name $value
        } elseif {$path eq ""} {
            set path $word
        } else {
            error "unexpected argument '$word'"
        }
    }
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "no data file given and SIGNOFF_DIR is not set"
        }
        set path [file join $::env(SIGNOFF_DIR) $bench.dat]
    }
    dict set options path $path
    return $options
}

# Column names of a data file
proc trace::header {path} {
    if {![file exists $path]} {
        error "data file $path does not exist"
    }
    set channel [open $path r]
    set first [gets $channel]
    close $channel
    return [regexp -all -inline {\S+} $first]
}

# Read a wrdata file into columns
# Printed times may repeat where the time step is finer than the printed
# digits, so equal times are kept and only a step back is an error.
proc trace::read {path required} {
    variable number
    if {![file exists $path]} {
        error "data file $path does not exist"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] == 0 || [string trim [lindex $lines 0]] eq ""} {
        error "data file $path is empty"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "data file $path does not start with a time column"
    }
    foreach name $required {
        if {$name ni $names} {
            error "data file $path has no column '$name'"
        }
    }

    set count [llength $names]
    set row_pattern "^\\s*(?:$number\\s+)*$number\\s*\$"
    set rows {}
    set line_number 1
    set previous_time -Inf
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {![regexp $row_pattern $line] || [llength $line] != $count} {
            error "line $line_number of $path does not hold $count numbers"
        }
        set time [lindex $line 0]
        if {$time < $previous_time} {
            error "time steps back at line $line_number of $path"
        }
        set previous_time $time
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "data file $path has fewer than two points"
    }

    set columns [dict create]
    set index 0
    foreach name $names {
        if {$name in $required} {
            dict set columns $name [lmap row $rows {expr {double([lindex $row $index])}}]
        }
        incr index
    }
    return $columns
}

# Cut every column to a time window
# The window edges are added as interpolated points so that means cover
# exactly the window.
proc trace::window {columns from to} {
    set times [dict get $columns time]
    if {$from >= $to} {
        error "empty window from $from s to $to s"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window from $from s to $to s lies outside the data ([lindex $times 0] s to [lindex $times end] s)"
    }
    set first [locate $times $from]
    set last [locate $times $to]
    set result [dict create]
    dict for {name values} $columns {
        set inside {}
        for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
            if {[lindex $times $index] > $from && [lindex $times $index] < $to} {
                lappend inside [lindex $values $index]
            }
        }
        if {$name eq "time"} {
            dict set result time [list $from {*}$inside $to]
        } else {
            dict set result $name [list [value_at $times $values $from] {*}$inside [value_at $times $values $to]]
        }
    }
    return $result
}

# Index of the last sample at or before a time
proc trace::locate {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0]} {
        return 0
    }
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

# Straight line through two points, read at x
# Equal x values, as from repeated printed times, give the later point.
proc trace::interpolate {x_0 y_0 x_1 y_1 x} {
    if {$x_1 == $x_0} {
        return $y_1
    }
    return [expr {$y_0 + ($y_1 - $y_0) * ($x - $x_0) / double($x_1 - $x_0)}]
}

# Value at a time by linear interpolation
proc trace::value_at {times values time} {
    set index [locate $times $time]
    if {$index >= [llength $times] - 1} {
        set index [expr {[llength $times] - 2}]
    }
    return [value_in $times $values $index $time]
}

# Value at a time inside the segment that starts at an index
proc trace::value_in {times values index time} {
    return [interpolate [lindex $times $index] [lindex $values $index] \
        [lindex $times $index+1] [lindex $values $index+1] $time]
}

# Time-weighted mean by the trapezoid rule
# Sums are taken about the first value so that a flat trace gives exactly
# its level.
proc trace::mean {times values} {
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$span <= 0} {
        error "no time span to average over"
    }
    set base [lindex $values 0]
    set sum 0.0
    set previous_time [lindex $times 0]
    set previous 0.0
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set value [expr {$value - $base}]
        set sum [expr {$sum + ($time - $previous_time) * ($value + $previous) / 2.0}]
        set previous_time $time
        set previous $value
    }
    return [expr {$base + $sum / $span}]
}

proc trace::minimum {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc trace::maximum {values} {
    return [tcl::mathfunc::max {*}$values]
}

# Mean over a time span taken from a window of columns
proc trace::mean_between {columns name from to} {
    set part [window $columns $from $to]
    return [mean [dict get $part time] [dict get $part $name]]
}

# Threshold crossings with linear interpolation
# A sample at the level counts as above it, so crossings always alternate.
proc trace::crossings {times values level edge} {
    if {$edge ni {rise fall any}} {
        error "unknown edge '$edge'"
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    set above [expr {$previous >= $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set now [expr {$value >= $level}]
        if {$now != $above} {
            if {$edge eq "any" || ($now && $edge eq "rise") || (!$now && $edge eq "fall")} {
                lappend result [interpolate $previous $previous_time $value $time $level]
            }
            set above $now
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

# Crossings that fall inside an open time interval
proc trace::between {crossings from to} {
    return [lmap time $crossings {
        if {$time > $from && $time < $to} {set time} else continue
    }]
}

# First crossing after a time, or empty
proc trace::next_after {crossings time} {
    foreach crossing $crossings {
        if {$crossing > $time} {
            return $crossing
        }
    }
    return ""
}

# Logic level of a signal at given times, 1 at or above the level
proc trace::sample_bits {times values instants level} {
    return [lmap instant $instants {
        expr {[value_at $times $values $instant] >= $level}
    }]
}

# Loop decisions, up sampled at rising clkr crossings inside a span
proc trace::decisions {columns from to} {
    set times [dict get $columns time]
    set level [expr {[maximum [dict get $columns clkr]] / 2.0}]
    set edges [between [crossings $times [dict get $columns clkr] $level rise] $from $to]
    set bits [sample_bits $times [dict get $columns up] $edges $level]
    return [dict create edges $edges bits $bits]
}

# Longest run of equal consecutive values
proc trace::longest_run {bits} {
    set longest 0
    set run 0
    set previous ""
    foreach bit $bits {
        if {$bit eq $previous} {
            incr run
        } else {
            set run 1
            set previous $bit
        }
        if {$run > $longest} {
            set longest $run
        }
    }
    return $longest
}

# Smallest shift that maps the sequence onto itself
proc trace::repeat_distance {bits} {
    set count [llength $bits]
    for {set shift 1} {$shift <= $count / 2} {incr shift} {
        if {[lrange $bits 0 end-$shift] eq [lrange $bits $shift end]} {
            return $shift
        }
    }
    error "the $count decisions do not repeat within [expr {$count / 2}] clocks"
}

# Clocks of one limit-cycle period
# A sequence that repeats exactly gives its repeat distance. The fast
# loop's orbit wanders between neighbouring modes, so a sequence that does
# not repeat gives the mean spacing of its up-runs' first decisions,
# counted over whole orbits.
proc trace::orbit_clocks {bits} {
    if {![catch {repeat_distance $bits} distance]} {
        return $distance
    }
    set starts {}
    set previous ""
    set index 0
    foreach bit $bits {
        if {$bit && $previous eq "0"} {
            lappend starts $index
        }
        set previous $bit
        incr index
    }
    if {[llength $starts] < 3} {
        error "the [llength $bits] decisions hold [llength $starts] up-runs, at least 3 are needed for a period"
    }
    return [expr {([lindex $starts end] - [lindex $starts 0]) / double([llength $starts] - 1)}]
}

# Running integral for fast window means
proc trace::integral {times values} {
    set result [list 0.0]
    set sum 0.0
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set sum [expr {$sum + ($time - $previous_time) * ($value + $previous) / 2.0}]
        lappend result $sum
        set previous_time $time
        set previous $value
    }
    return $result
}

# Means over [start, start + width] for rising start times
proc trace::running_mean {times values starts width} {
    set sums [integral $times $values]
    set last [expr {[llength $times] - 1}]
    if {[lindex $starts 0] < [lindex $times 0] || [lindex $starts end] + $width > [lindex $times end]} {
        error "averaging window runs outside the data"
    }
    set low 0
    set high 0
    set result {}
    foreach start $starts {
        set stop [expr {$start + $width}]
        while {$low < $last - 1 && [lindex $times $low+1] <= $start} {
            incr low
        }
        while {$high < $last - 1 && [lindex $times $high+1] <= $stop} {
            incr high
        }
        set area [expr {[integral_at $times $values $sums $high $stop] - [integral_at $times $values $sums $low $start]}]
        lappend result [expr {$area / $width}]
    }
    return $result
}

proc trace::integral_at {times values sums index time} {
    set time_0 [lindex $times $index]
    set value_0 [lindex $values $index]
    set value [value_in $times $values $index $time]
    return [expr {[lindex $sums $index] + ($time - $time_0) * ($value_0 + $value) / 2.0}]
}

# Sample times inside a span, shifted copies included, sorted
# Window means change slope where either window edge meets a sample, so
# both sets of instants are evaluated.
proc trace::instants {times from to shift} {
    set result [list $from $to]
    foreach time $times {
        if {$time > $from && $time < $to} {
            lappend result $time
        }
        set moved [expr {$time + $shift}]
        if {$moved > $from && $moved < $to} {
            lappend result $moved
        }
    }
    return [lsort -real -unique $result]
}

# Earliest time after which a curve stays within a band
# Returns empty when the last point is still outside. The band edge is
# interpolated between the last point outside and the next one.
proc trace::settle_time {instants values centre tolerance} {
    set outside -1
    set index 0
    foreach value $values {
        if {abs($value - $centre) > $tolerance} {
            set outside $index
        }
        incr index
    }
    if {$outside < 0} {
        return [lindex $instants 0]
    }
    if {$outside == [llength $values] - 1} {
        return ""
    }
    set value [lindex $values $outside]
    set edge [expr {$value > $centre ? $centre + $tolerance : $centre - $tolerance}]
    return [interpolate $value [lindex $instants $outside] [lindex $values $outside+1] [lindex $instants $outside+1] $edge]
}

# Transition time between two levels around a crossing
proc trace::slew {times values crossing edge low high} {
    set last [expr {[llength $times] - 1}]
    set index [locate $times $crossing]
    if {$edge eq "rise"} {
        set start $low
        set finish $high
    } else {
        set start $high
        set finish $low
    }
    set sign [expr {$edge eq "rise" ? 1 : -1}]

    set before $index
    while {$before >= 0 && $sign * ([lindex $values $before] - $start) >= 0} {
        incr before -1
    }
    set after [expr {$index + 1}]
    while {$after <= $last && $sign * ([lindex $values $after] - $finish) < 0} {
        incr after
    }
    if {$before < 0 || $after > $last} {
        error "the $edge edge at $crossing s is cut off by the end of the data"
    }
    set begin [interpolate [lindex $values $before] [lindex $times $before] \
        [lindex $values $before+1] [lindex $times $before+1] $start]
    set end [interpolate [lindex $values $after-1] [lindex $times $after-1] \
        [lindex $values $after] [lindex $times $after] $finish]
    return [expr {$end - $begin}]
}
