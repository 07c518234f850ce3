# Slow-mode loop orbits

package require Tcl 8.6

namespace eval orbits {
    variable vref 1.3
    variable period 100e-9
    variable comparator_delay 0.5e-9
    variable loop_delay 3.5e-9
    variable units 32
    variable settle_clocks 144
    variable kept_clocks 96
    variable turn_limit 200
    variable reset_clocks 400
    variable settle_window 12
    variable settle_band 0.08
    variable script [file normalize [info script]]
}

proc orbits::say {text} {
    puts [string map {= :} $text]
    flush stdout
}

# Advance VOUT over one interval of fixed conductance
# The load is a conductance, and sink a constant current drawn from
# VOUT. Returns the end value and the integral of VOUT over the interval.
# VOUT is held at 0 V once a sink has pulled it there, because a real
# sink runs out of headroom.
proc orbits::interval {vout conductance load vin capacitance duration {sink 0.0}} {
    set total [expr {$conductance + $load}]
    if {$total <= 0.0} {
        set slope [expr {-$sink / $capacitance}]
        set end [expr {$vout + $slope * $duration}]
        if {$end >= 0.0} {
            return [list $end [expr {($vout + $end) / 2.0 * $duration}]]
        }
        return [list 0.0 [expr {$vout * $vout / (2.0 * -$slope)}]]
    }
    set final [expr {($conductance * $vin - $sink) / $total}]
    set tau [expr {$capacitance / $total}]
    set decay [expr {exp(-$duration / $tau)}]
    set end [expr {$final + ($vout - $final) * $decay}]
    if {$end >= 0.0} {
        set area [expr {$final * $duration + ($vout - $final) * $tau * (1.0 - $decay)}]
        return [list $end $area]
    }

    # Stop the exponential where it crosses 0 V
    set reach [expr {$tau * log(($vout - $final) / -$final)}]
    set area [expr {$final * $reach + ($vout - $final) * $tau * (1.0 + $final / ($vout - $final))}]
    return [list 0.0 $area]
}

# Conductances and load of a point
# A point is a dict of vin, capacitance, unit_ma (at 1.3 V), aux_ratio,
# load_ma, and optionally law (whole or quarter), load (resistor or sink)
# and the fine units' ratios half and quarter.
proc orbits::plant {point} {
    variable vref
    set vin [dict get $point vin]
    set unit [expr {1e-3 * [dict get $point unit_ma] / ($vin - $vref)}]
    set current [expr {1e-3 * [dict get $point load_ma]}]
    set kind [expr {[dict exists $point load] ? [dict get $point load] : "resistor"}]
    if {$kind eq "sink"} {
        set load 0.0
        set sink $current
    } else {
        set load [expr {$current / $vref}]
        set sink 0.0
    }
    set law [expr {[dict exists $point law] ? [dict get $point law] : "whole"}]
    set half [expr {[dict exists $point half] ? [dict get $point half] : 0.5}]
    set quarter [expr {[dict exists $point quarter] ? [dict get $point quarter] : 0.25}]
    return [dict create vin $vin capacitance [dict get $point capacitance] unit $unit \
        aux_unit [expr {[dict get $point aux_ratio] * $unit}] load $load sink $sink \
        quarter_law [expr {$law eq "quarter"}] fine_units [list 0.0 $quarter $half [expr {$half + $quarter}]]]
}

# Comparator and loop delays of a point, in seconds
proc orbits::delays {point} {
    variable comparator_delay
    variable loop_delay
    set comparator [expr {[dict exists $point comparator_delay] ? [dict get $point comparator_delay] : $comparator_delay}]
    set loop [expr {[dict exists $point loop_delay] ? [dict get $point loop_delay] : $loop_delay}]
    return [list $comparator $loop]
}

# Tabulate the exponential of every array state
# A run keeps the table of its last plant and delays, because every
# start state of a point shares it. Entry ((level * 2 + aux) * 3 + span)
# holds the final value, the decay and the area factor of one span,
# where level is ring * 4 + fine. An empty final marks a span whose VOUT
# can reach 0 V, which interval then takes exactly.
proc orbits::spans {plant durations} {
    variable units
    dict with plant {}
    set table {}
    for {set level 0} {$level < 4 * ($units + 1)} {incr level} {
        set count [expr {$level / 4 + [lindex $fine_units [expr {$level % 4}]]}]
        foreach on {0 1} {
            set conductance [expr {$count * $unit + $on * $aux_unit}]
            set total [expr {$conductance + $load}]
            foreach duration $durations {
                if {$total <= 0.0 || $conductance * $vin < $sink} {
                    lappend table [list {} $conductance $duration]
                    continue
                }
                set final [expr {($conductance * $vin - $sink) / $total}]
                set tau [expr {$capacitance / $total}]
                set decay [expr {exp(-$duration / $tau)}]
                lappend table [list $final $decay [expr {$final * $duration}] [expr {$tau * (1.0 - $decay)}]]
            }
        }
    }
    return $table
}

# Run the loop from one state
# A state is a dict of ring, fine, vout, aux and turned (0 until the
# first down decision). Whole steps move the ring and hold the fine
# count. Quarter steps, once turned, move the fine count, whose carry
# and borrow move the ring. Both stop at a full or an empty array. The
# first down decision is still a whole step, because the turn is
# registered on the same clock.
#
# With cycles given the run covers that many clocks, otherwise it ends
# kept_clocks after a settling time of settle_clocks from the first
# change of decision. The run stops early once a state repeats to 1 nV,
# and the rest is read from the repeating part. Returns the decision,
# array level (ring * 4 + fine after the step), VOUT integral and
# extremes of every stored clock, VOUT at every decision, the repeat,
# the first change and the clock count.
proc orbits::run {point state {cycles {}}} {
    variable vref
    variable period
    variable units
    variable settle_clocks
    variable kept_clocks
    variable turn_limit

    set plant [plant $point]
    dict with plant {}
    dict with state {}
    lassign [delays $point] comparator loop
    set durations [list $comparator [expr {$loop - $comparator}] [expr {$period - $loop}]]
    variable table_key
    variable table
    if {![info exists table_key] || $table_key ne [list $plant $durations]} {
        set table [spans $plant $durations]
        set table_key [list $plant $durations]
    }

    set stop [expr {$cycles eq "" ? $turn_limit + $settle_clocks + $kept_clocks : $cycles}]
    set first -1
    set last -1
    set bits {}
    set levels {}
    set areas {}
    set lows {}
    set highs {}
    set samples {}
    set seen [dict create]
    set repeat_from -1
    set repeat_length 0
    for {set cycle 0} {$cycle < $stop} {incr cycle} {
        # Look for a state seen before
        set key "$ring $fine $aux $turned [format %.9f $vout]"
        if {[dict exists $seen $key]} {
            set repeat_from [dict get $seen $key]
            set repeat_length [expr {$cycle - $repeat_from}]
            break
        }
        dict set seen $key $cycle

        set decision [expr {$vout < $vref}]
        lappend samples $vout
        if {$first < 0 && $last >= 0 && $decision != $last} {
            set first $cycle
            if {$cycles eq ""} {
                set stop [expr {min($first, $turn_limit) + $settle_clocks + $kept_clocks}]
            }
        }
        set last $decision

        # Step the ring and the fine count
        set before [expr {4 * $ring + $fine}]
        if {$quarter_law && $turned} {
            if {$decision} {
                if {$fine < 3} {
                    incr fine
                } elseif {$ring < $units} {
                    incr ring
                    set fine 0
                }
            } elseif {$fine > 0} {
                incr fine -1
            } elseif {$ring > 0} {
                incr ring -1
                set fine 3
            }
        } elseif {$decision} {
            if {$ring < $units} {
                incr ring
            }
        } elseif {$ring > 0} {
            incr ring -1
        }
        if {!$decision} {
            set turned 1
        }
        set after [expr {4 * $ring + $fine}]

        # Follow VOUT through the auxiliary switch and the register step
        set low $vout
        set high $vout
        set area 0.0
        foreach index [list [expr {6 * $before + 3 * $aux}] [expr {6 * $before + 3 * $decision + 1}] [expr {6 * $after + 3 * $decision + 2}]] {
            lassign [lindex $table $index] final decay part factor
            if {$final eq ""} {
                lassign [interval $vout $decay $load $vin $capacitance $part $sink] vout part
            } else {
                set part [expr {$part + ($vout - $final) * $factor}]
                set vout [expr {$final + ($vout - $final) * $decay}]
            }
            set area [expr {$area + $part}]
            if {$vout < $low} {
                set low $vout
            } elseif {$vout > $high} {
                set high $vout
            }
        }
        set aux $decision
        lappend bits $decision
        lappend levels $after
        lappend areas $area
        lappend lows $low
        lappend highs $high
    }
    if {$repeat_from >= 0 && $first < 0} {
        set first $turn_limit
    }
    if {$cycles eq ""} {
        set stop [expr {($first < 0 ? $turn_limit : min($first, $turn_limit)) + $settle_clocks + $kept_clocks}]
    }
    return [dict create bits $bits levels $levels areas $areas lows $lows highs $highs samples $samples \
        repeat_from $repeat_from repeat_length $repeat_length first $first cycles $stop]
}

# Index of a clock in the stored part of a run
proc orbits::stored {result cycle} {
    set from [dict get $result repeat_from]
    if {$from < 0 || $cycle < $from} {
        return $cycle
    }
    return [expr {$from + ($cycle - $from) % [dict get $result repeat_length]}]
}

# Figures of a run over a window of clocks
# Returns the decisions, the extremes and mean of VOUT, and the smallest
# distance of a decision sample from VREF.
proc orbits::window {result from count} {
    variable period
    variable vref
    dict with result {}
    set bits_kept {}
    set low Inf
    set high -Inf
    set closest Inf
    set area 0.0
    for {set cycle $from} {$cycle < $from + $count} {incr cycle} {
        set index $cycle
        if {$repeat_from >= 0 && $cycle >= $repeat_from} {
            set index [expr {$repeat_from + ($cycle - $repeat_from) % $repeat_length}]
        }
        lappend bits_kept [lindex $bits $index]
        set area [expr {$area + [lindex $areas $index]}]
        set low [expr {min($low, [lindex $lows $index])}]
        set high [expr {max($high, [lindex $highs $index])}]
        set closest [expr {min($closest, abs([lindex $samples $index] - $vref))}]
    }
    return [list $bits_kept $low $high [expr {$area / ($count * $period)}] $closest]
}

# Run the loop from one start state and keep its settled orbit
# The start has units_on whole units on, the fine count at 0 and the
# first turn behind it. Returns the kept decisions, the extremes of VOUT,
# its mean and the closest decision sample to VREF over the kept cycles.
proc orbits::simulate {point units_on vout aux} {
    variable kept_clocks
    set state [dict create ring $units_on fine 0 vout $vout aux $aux turned 1]
    set result [run $point $state]
    return [window $result [expr {[dict get $result cycles] - $kept_clocks}] $kept_clocks]
}

# Period in clocks of a decision sequence
# The larger of the shortest repeat distance and twice the longest run,
# as the steady bench reads it; 0 where the sequence never repeats.
proc orbits::period_clocks {bits} {
    set length [llength $bits]
    set repeat 0
    for {set shift 1} {$shift <= $length / 3} {incr shift} {
        if {[lrange $bits $shift end] eq [lrange $bits 0 end-$shift]} {
            set repeat $shift
            break
        }
    }
    if {$repeat == 0} {
        return 0
    }
    set longest 1
    set run 1
    for {set index 1} {$index < $length} {incr index} {
        if {[lindex $bits $index] == [lindex $bits $index-1]} {
            incr run
        } else {
            set run 1
        }
        set longest [expr {max($longest, $run)}]
    }
    return [expr {max($repeat, 2 * $longest)}]
}

# Worst orbit of a point over every start state
# Start states cover 0 to 10 units on, VOUT from 0.9 to 1.6 V and the
# auxiliary unit on and off. An orbit that never repeats counts as the
# worst, and the closest sample is the nearest to VREF of any start.
proc orbits::worst {point} {
    variable vref
    set worst_period 0
    set ripple 0.0
    set error 0.0
    set closest Inf
    set endless 0
    for {set units_on 0} {$units_on < 12} {incr units_on 2} {
        for {set step 0} {$step < 8} {incr step} {
            set vout [expr {0.9 + 0.1 * $step}]
            foreach aux {0 1} {
                lassign [simulate $point $units_on $vout $aux] bits low high mean nearest
                set clocks [period_clocks $bits]
                if {$clocks == 0} {
                    incr endless
                }
                set worst_period [expr {max($worst_period, $clocks)}]
                set ripple [expr {max($ripple, 1e3 * ($high - $low))}]
                set error [expr {max($error, 1e3 * abs($mean - $vref))}]
                set closest [expr {min($closest, 1e3 * $nearest)}]
            }
        }
    }
    if {$endless > 0} {
        set worst_period Inf
    }
    return [dict create period_clocks $worst_period ripple_mv $ripple error_mv $error closest_mv $closest]
}

# Start from reset and time the settling
# VOUT starts at 0 with every unit off, and whole steps apply until the
# first down decision. The settle time is the end of the first clock
# from which the trailing mean over settle_window clocks stays within
# settle_band of VREF to the end of the run, Inf if it never does. The
# orbit is read over the run's last kept_clocks.
proc orbits::reset {point} {
    variable vref
    variable period
    variable reset_clocks
    variable kept_clocks
    variable settle_window
    variable settle_band
    set state [dict create ring 0 fine 0 vout 0.0 aux 0 turned 0]
    set result [run $point $state $reset_clocks]

    set last_out [expr {$settle_window - 2}]
    set trailing 0.0
    for {set cycle 0} {$cycle < $reset_clocks} {incr cycle} {
        set trailing [expr {$trailing + [lindex [dict get $result areas] [stored $result $cycle]]}]
        if {$cycle >= $settle_window} {
            set old [stored $result [expr {$cycle - $settle_window}]]
            set trailing [expr {$trailing - [lindex [dict get $result areas] $old]}]
        }
        if {$cycle >= $settle_window - 1 && abs($trailing / ($settle_window * $period) - $vref) > $settle_band} {
            set last_out $cycle
        }
    }
    set settle [expr {$last_out >= $reset_clocks - 1 ? "Inf" : 1e6 * ($last_out + 2) * $period}]

    lassign [window $result [expr {$reset_clocks - $kept_clocks}] $kept_clocks] bits low high mean
    return [dict create settle_us $settle period_clocks [period_clocks $bits] \
        ripple_mv [expr {1e3 * ($high - $low)}] error_mv [expr {1e3 * abs($mean - $vref)}]]
}

# Loads of a sweep
proc orbits::load_points {loads} {
    lassign $loads from to step
    set count [expr {int(round(($to - $from) / $step)) + 1}]
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lappend points [expr {$from + $index * $step}]
    }
    return $points
}

# Evaluate one corner under one law, load and pair of fine ratios
# Returns a dict with the figures of every load and of every reset load.
proc orbits::evaluate {point loads resets} {
    set sweep {}
    foreach load [load_points $loads] {
        dict set point load_ma $load
        lappend sweep $load [worst $point]
    }
    set starts {}
    foreach load $resets {
        dict set point load_ma $load
        lappend starts $load [reset $point]
    }
    return [dict create sweep $sweep resets $starts]
}

# Loads as a short list of ranges
proc orbits::ranges {loads step} {
    if {[llength $loads] == 0} {
        return none
    }
    set parts {}
    set start [lindex $loads 0]
    set previous $start
    foreach load [lrange $loads 1 end] {
        if {$load - $previous > 1.5 * $step} {
            lappend parts [expr {$start == $previous ? [format %.2f $start] : [format "%.2f to %.2f" $start $previous]}]
            set start $load
        }
        set previous $load
    }
    lappend parts [expr {$start == $previous ? [format %.2f $start] : [format "%.2f to %.2f" $start $previous]}]
    return "[join $parts {, }] mA ([llength $loads])"
}

# Worst figures of a sweep between two loads
proc orbits::band {sweep from to step} {
    set worst 0
    set misses {}
    set ripple 0.0
    set error 0.0
    set closest Inf
    set count 0
    foreach {load result} $sweep {
        if {$load < $from - 1e-9 || $load > $to + 1e-9} {
            continue
        }
        incr count
        set clocks [dict get $result period_clocks]
        if {$clocks eq "Inf" || $worst eq "Inf"} {
            set worst [expr {$clocks eq "Inf" ? "Inf" : $worst}]
        } else {
            set worst [expr {max($worst, $clocks)}]
        }
        if {$clocks eq "Inf" || $clocks > 4} {
            lappend misses $load
        }
        set ripple [expr {max($ripple, [dict get $result ripple_mv])}]
        set error [expr {max($error, [dict get $result error_mv])}]
        set closest [expr {min($closest, [dict get $result closest_mv])}]
    }
    return [dict create count $count period $worst misses [ranges $misses $step] ripple $ripple error $error closest $closest]
}

# Read one option value as numbers
proc orbits::numbers {option value count} {
    set numbers [split $value ,]
    if {[llength $numbers] != $count} {
        error "$option takes $count numbers separated by commas, not '$value'"
    }
    foreach number $numbers {
        if {![string is double -strict $number] || $number <= 0} {
            error "$option holds '$number', not a positive number"
        }
    }
    return $numbers
}

# Read the command line
# Corner specifications are NAME=SOURCE,C_PF,UNIT_MA,AUX_RATIO[,TDC_NS,TLOOP_NS],
# where SOURCE is the voltage behind each unit's slope (VIN for a plain
# conductance), TDC_NS is the comparator delay from the clock edge to UP and
# TLOOP_NS the delay from the clock edge to the unit step, 0.5 and
# 3.5 ns when left out. Options
# are --law whole|quarter, --load resistor|sink (or both, comma
# separated), --fine HALF/QUARTER[,HALF/QUARTER...], --aux RATIO for
# every corner, --loads FROM,TO,STEP in mA, --reset LOAD[,LOAD...],
# --samples and --jobs 1|2. --samples adds the smallest distance of a
# decision sample from VREF to the load tables. A second job runs the
# command again with --share 1/2 and --raw, which print the figures of
# every second task as Tcl lists.
proc orbits::options {arguments} {
    set options [dict create law whole kinds resistor fines {{0.5 0.25}} aux {} \
        loads {0.9 1.1 0.01} resets {} jobs 1 raw 0 samples 0 share {0 1} corners {}]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[string match --* $word] && $word ni {--raw --samples}} {
            if {[llength $arguments] == 0} {
                error "$word needs a value"
            }
            set arguments [lassign $arguments value]
        }
        switch -- $word {
            --law {
                if {$value ni {whole quarter}} {
                    error "--law takes whole or quarter, not '$value'"
                }
                dict set options law $value
            }
            --load {
                set kinds [split $value ,]
                foreach kind $kinds {
                    if {$kind ni {resistor sink}} {
                        error "--load takes resistor or sink, not '$kind'"
                    }
                }
                dict set options kinds $kinds
            }
            --fine {
                set fines {}
                foreach pair [split $value ,] {
                    if {![regexp {^([^/]+)/([^/]+)$} $pair -> half quarter]} {
                        error "--fine takes HALF/QUARTER ratios, not '$pair'"
                    }
                    lassign [numbers --fine $half,$quarter 2] half quarter
                    if {$half + $quarter >= 1.0} {
                        error "--fine ratios $half and $quarter add up to a whole unit or more"
                    }
                    lappend fines [list $half $quarter]
                }
                dict set options fines $fines
            }
            --aux {
                dict set options aux [numbers --aux $value 1]
            }
            --loads {
                set loads [numbers --loads $value 3]
                if {[lindex $loads 1] < [lindex $loads 0]} {
                    error "--loads ends below its start"
                }
                dict set options loads $loads
            }
            --reset {
                dict set options resets [numbers --reset $value [llength [split $value ,]]]
            }
            --jobs {
                if {![string is integer -strict $value] || $value < 1 || $value > 2} {
                    error "--jobs takes 1 or 2, not '$value'"
                }
                dict set options jobs $value
            }
            --raw {
                dict set options raw 1
            }
            --samples {
                dict set options samples 1
            }
            --share {
                if {![regexp {^([01])/2$} $value -> share]} {
                    error "--share takes 0/2 or 1/2, not '$value'"
                }
                dict set options share [list $share 2]
            }
            default {
                if {[string match -* $word]} {
                    error "unknown option '$word'"
                }
                dict lappend options corners [corner $word]
            }
        }
    }
    if {[llength [dict get $options corners]] == 0} {
        error "no corner given"
    }
    return $options
}

# Read one corner specification
proc orbits::corner {word} {
    variable period
    if {![regexp {^([A-Za-z_0-9]+)=([^,]+),([^,]+),([^,]+),([^,]+)(?:,([^,]+),([^,]+))?$} $word -> name vin cap unit aux tdc tloop]} {
        error "corner '$word' is not NAME=SOURCE,C_PF,UNIT_MA,AUX_RATIO\[,TDC_NS,TLOOP_NS\]"
    }
    foreach value [list $vin $cap $unit $aux] minimum {0 0 0 -1} {
        if {![string is double -strict $value] || $value <= $minimum} {
            error "corner '$word' holds '$value', not a positive number"
        }
    }
    if {$vin <= 1.3} {
        error "corner $name has a unit source of $vin V, at or below the 1.3 V output"
    }
    set point [dict create vin $vin capacitance [expr {1e-12 * $cap}] unit_ma $unit aux_ratio $aux]
    if {$tdc eq ""} {
        return [list $name $point]
    }

    # Check the delays
    # Test for a value not above zero, because NaN passes a test for one at or below zero.
    foreach value [list $tdc $tloop] {
        if {![string is double -strict $value] || !($value > 0.0)} {
            error "corner $name holds the delay '$value', not a positive number of ns"
        }
    }
    if {$tloop <= $tdc} {
        error "corner $name has a loop delay of $tloop ns, not longer than its comparator delay of $tdc ns"
    }

    # Divide rather than multiply by 1e-9, because 3.5 * 1e-9 misses 3.5e-9 by one bit
    set comparator [expr {$tdc / 1e9}]
    set loop [expr {$tloop / 1e9}]
    if {$loop >= $period} {
        error "corner $name has a loop delay of $tloop ns, not shorter than the [format %g [expr {1e9 * $period}]] ns clock period"
    }
    dict set point comparator_delay $comparator
    dict set point loop_delay $loop
    return [list $name $point]
}

# Tasks of a command, one per corner, load and pair of fine ratios
proc orbits::tasks {options} {
    set tasks {}
    foreach entry [dict get $options corners] {
        lassign $entry name point
        if {[dict get $options aux] ne ""} {
            dict set point aux_ratio [dict get $options aux]
        }
        dict set point law [dict get $options law]
        foreach kind [dict get $options kinds] {
            dict set point load $kind
            set fines [expr {[dict get $options law] eq "whole" ? [list [lindex [dict get $options fines] 0]] : [dict get $options fines]}]
            foreach pair $fines {
                lassign $pair half quarter
                dict set point half $half
                dict set point quarter $quarter
                lappend tasks [list $name $point]
            }
        }
    }
    return $tasks
}

# Evaluate every share of the tasks, each in its own process
# The first share runs here while a child process takes the second, so
# two jobs never start a third process.
proc orbits::parallel {tasks options} {
    variable script
    set command [list [info nameofexecutable] $script {*}[dict get $options arguments] --jobs 1 --share 1/2 --raw]
    set channel [open |[concat $command [list 2>@stderr]] r]
    set own [share $tasks 0 2 $options]
    set output [read $channel]
    if {[catch {close $channel} message]} {
        error "the second job failed: $message"
    }
    set theirs [lmap line [split [string trim $output] \n] {lindex $line 1}]
    set evaluations {}
    for {set index 0} {$index < [llength $tasks]} {incr index} {
        lappend evaluations [lindex [expr {$index % 2 ? $theirs : $own}] [expr {$index / 2}]]
    }
    return $evaluations
}

# Evaluate the tasks whose index leaves remainder share over shares
proc orbits::share {tasks share shares options} {
    set evaluations {}
    set index 0
    foreach task $tasks {
        if {$index % $shares == $share} {
            lassign $task name point
            set begun [clock seconds]
            lappend evaluations [evaluate $point [dict get $options loads] [dict get $options resets]]
            puts stderr "orbits: $name [label $point] done in [expr {[clock seconds] - $begun}] s"
            flush stderr
        }
        incr index
    }
    return $evaluations
}

# Law, load and fine ratios of a task in words
proc orbits::label {point} {
    set text "[dict get $point law] [dict get $point load]"
    if {[dict get $point law] eq "quarter"} {
        append text " [dict get $point half]/[dict get $point quarter]"
    }
    return $text
}

# Print the tables of every task
# The corners come first, then the worst figures over 0.9 to 1.1 mA
# where the sweep is wider, then over the whole sweep, then the starts
# from reset.
proc orbits::tables {tasks evaluations options} {
    lassign [dict get $options loads] from to step
    set quarter [expr {[dict get $options law] eq "quarter"}]
    set bands [list [list $from $to]]
    if {$from < 0.9 - 1e-9 || $to > 1.1 + 1e-9} {
        set bands [list {0.9 1.1} [list $from $to]]
    }

    puts "| Corner | Unit source | C | Unit at 1.3 V | Aux ratio |"
    puts "|---|---|---|---|---|"
    set named {}
    foreach task $tasks {
        lassign $task name point
        if {$name in $named} {
            continue
        }
        lappend named $name
        puts [format "| %s | %.2f V | %.0f pF | %.3f mA | %.2f |" $name [dict get $point vin] \
            [expr {1e12 * [dict get $point capacitance]}] [dict get $point unit_ma] [dict get $point aux_ratio]]
    }

    set fine_head [expr {$quarter ? " Fine units |" : ""}]
    set samples [dict get $options samples]
    foreach band $bands {
        puts ""
        puts "[string totitle [dict get $options law]]-unit steps, [lindex $band 0] to [lindex $band 1] mA:"
        puts ""
        puts "| Corner | Load |$fine_head Worst period | Longer than 4 clocks at | Ripple | Error |[expr {$samples ? " Closest sample |" : ""}]"
        puts "|---|---|[expr {$quarter ? "---|" : ""}]---|---|---|---|[expr {$samples ? "---|" : ""}]"
        foreach task $tasks evaluation $evaluations {
            lassign $task name point
            set figures [band [dict get $evaluation sweep] {*}$band $step]
            set fine [expr {$quarter ? " [dict get $point half], [dict get $point quarter] |" : ""}]
            set row [format "| %s | %s |%s %s clocks | %s | %.0f mV | %.0f mV |" $name [dict get $point load] $fine \
                [dict get $figures period] [dict get $figures misses] [dict get $figures ripple] [dict get $figures error]]
            if {$samples} {
                append row [format " %.2f mV |" [dict get $figures closest]]
            }
            puts $row
        }
    }
    if {[llength [dict get $options resets]] == 0} {
        return
    }

    puts ""
    puts "[string totitle [dict get $options law]]-unit steps from reset:"
    puts ""
    puts "| Corner | Load |$fine_head Load current | Settle time | Period after | Ripple after | Error after |"
    puts "|---|---|[expr {$quarter ? "---|" : ""}]---|---|---|---|---|"
    foreach task $tasks evaluation $evaluations {
        lassign $task name point
        set fine [expr {$quarter ? " [dict get $point half], [dict get $point quarter] |" : ""}]
        foreach {load result} [dict get $evaluation resets] {
            set settle [dict get $result settle_us]
            puts [format "| %s | %s |%s %s mA | %s | %s clocks | %.0f mV | %.0f mV |" \
                $name [dict get $point load] $fine $load \
                [expr {$settle eq "Inf" ? "none in 40 us" : [format "%.1f us" $settle]}] \
                [dict get $result period_clocks] [dict get $result ripple_mv] [dict get $result error_mv]]
        }
    }
}

proc orbits::main {arguments} {
    set options [options $arguments]
    dict set options arguments $arguments
    set tasks [tasks $options]
    lassign [dict get $options share] share shares
    if {[dict get $options raw]} {
        foreach evaluation [share $tasks $share $shares $options] {
            puts [list result $evaluation]
        }
        return
    }

    foreach entry [dict get $options corners] {
        lassign $entry name point
        lassign [delays $point] comparator loop
        say [format "orbits: %s with comparator delay %g ns and loop delay %g ns" $name [expr {1e9 * $comparator}] [expr {1e9 * $loop}]]
    }

    set started [clock seconds]
    if {[dict get $options jobs] > 1 && [llength $tasks] > 1} {
        set evaluations [parallel $tasks $options]
    } else {
        set evaluations [share $tasks 0 1 $options]
    }
    say "orbits: [llength $tasks] tasks in [expr {[clock seconds] - $started}] s"
    tables $tasks $evaluations $options
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {orbits::main $argv} message]} {
        puts stderr "orbits: $message"
        exit 1
    }
}
