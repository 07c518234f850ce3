# Slow-mode loop orbits
#
# A discrete-time calculation of the sampled loop. VOUT moves between
# decisions as the exact exponential of the output capacitor charged by
# resistive units and discharged by a resistive load, so every corner
# is reduced to VIN, C, the unit current at 1.3 V and the auxiliary
# ratio. Each point is started from every state of a fixed grid, and
# the worst orbit that holds is reported.

package require Tcl 8.6

namespace eval orbits {
    variable vref 1.3
    variable period 100e-9
    variable comparator_delay 0.5e-9
    variable loop_delay 3.5e-9
    variable units 32
}

proc orbits::say {text} {
    puts [string map {= :} $text]
    flush stdout
}

# Advance VOUT over one interval of fixed conductance
# Returns the end value and the integral of VOUT over the interval.
proc orbits::interval {vout conductance load vin capacitance duration} {
    set total [expr {$conductance + $load}]
    set final [expr {$conductance * $vin / $total}]
    set tau [expr {$capacitance / $total}]
    set decay [expr {exp(-$duration / $tau)}]
    set end [expr {$final + ($vout - $final) * $decay}]
    set area [expr {$final * $duration + ($vout - $final) * $tau * (1.0 - $decay)}]
    return [list $end $area]
}

# Run the loop from one start state
# A point is a dict of vin, capacitance, unit_ma (at 1.3 V), aux_ratio
# and load_ma (a resistor at 1.3 V). Returns the kept decisions, the
# extremes of VOUT and its mean over the kept cycles.
proc orbits::simulate {point units_on vout aux {cycles 240} {kept 96}} {
    variable vref
    variable period
    variable comparator_delay
    variable loop_delay
    variable units

    set vin [dict get $point vin]
    set capacitance [dict get $point capacitance]
    set unit [expr {1e-3 * [dict get $point unit_ma] / ($vin - $vref)}]
    set aux_unit [expr {[dict get $point aux_ratio] * $unit}]
    set load [expr {1e-3 * [dict get $point load_ma] / $vref}]

    set bits {}
    set low Inf
    set high -Inf
    set area 0.0
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set decision [expr {$vout < $vref}]
        set keep [expr {$cycle >= $cycles - $kept}]

        # Switch the auxiliary unit after the comparator delay
        set spans [list \
            [list $units_on $aux $comparator_delay] \
            [list $units_on $decision [expr {$loop_delay - $comparator_delay}]]]

        # Step the register after the loop delay
        set units_on [expr {min($units, max(0, $units_on + ($decision ? 1 : -1)))}]
        lappend spans [list $units_on $decision [expr {$period - $loop_delay}]]

        foreach span $spans {
            lassign $span count on duration
            set conductance [expr {$count * $unit + $on * $aux_unit}]
            lassign [interval $vout $conductance $load $vin $capacitance $duration] vout part
            if {$keep} {
                set area [expr {$area + $part}]
                set low [expr {min($low, $vout)}]
                set high [expr {max($high, $vout)}]
            }
        }
        set aux $decision
        if {$keep} {
            lappend bits $decision
        }
    }
    return [list $bits $low $high [expr {$area / ($kept * $period)}]]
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
# Start states cover 0 to 11 units on, VOUT from 0.9 to 1.6 V and the
# auxiliary unit on and off. An orbit that never repeats counts as the
# worst.
proc orbits::worst {point} {
    variable vref
    set worst_period 0
    set ripple 0.0
    set error 0.0
    set endless 0
    for {set units_on 0} {$units_on < 12} {incr units_on 2} {
        for {set step 0} {$step < 8} {incr step} {
            set vout [expr {0.9 + 0.1 * $step}]
            foreach aux {0 1} {
                lassign [simulate $point $units_on $vout $aux] bits low high mean
                set clocks [period_clocks $bits]
                if {$clocks == 0} {
                    incr endless
                }
                set worst_period [expr {max($worst_period, $clocks)}]
                set ripple [expr {max($ripple, 1e3 * ($high - $low))}]
                set error [expr {max($error, 1e3 * abs($mean - $vref))}]
            }
        }
    }
    if {$endless > 0} {
        set worst_period Inf
    }
    return [dict create period_clocks $worst_period ripple_mv $ripple error_mv $error]
}

# Sweep the load at each corner
# Arguments are corner specifications NAME=VIN,C_PF,UNIT_MA,AUX_RATIO,
# followed by --loads FROM,TO,STEP in mA.
proc orbits::main {arguments} {
    set loads {0.9 1.1 0.01}
    set corners {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word eq "--loads"} {
            set arguments [lassign $arguments value]
            set loads [split $value ,]
            if {[llength $loads] != 3} {
                error "--loads takes FROM,TO,STEP"
            }
            continue
        }
        if {![regexp {^([A-Za-z_0-9]+)=([^,]+),([^,]+),([^,]+),([^,]+)$} $word -> name vin cap unit aux]} {
            error "corner '$word' is not NAME=VIN,C_PF,UNIT_MA,AUX_RATIO"
        }
        foreach value [list $vin $cap $unit $aux] {
            if {![string is double -strict $value] || $value < 0} {
                error "corner '$word' holds '$value', not a positive number"
            }
        }
        if {$vin <= 1.3} {
            error "corner $name has VIN $vin at or below the 1.3 V output"
        }
        lappend corners $name [dict create vin $vin capacitance [expr {1e-12 * $cap}] unit_ma $unit aux_ratio $aux]
    }
    if {[llength $corners] == 0} {
        error "no corner given"
    }
    foreach value $loads {
        if {![string is double -strict $value] || $value <= 0} {
            error "load '$value' is not a positive number"
        }
    }
    lassign $loads from to step

    puts "| Corner | VIN | C | Unit at 1.3 V | Aux ratio | Loads | Worst period | Longer than 4 at | Ripple | Error |"
    puts "|---|---|---|---|---|---|---|---|---|---|"
    foreach {name point} $corners {
        set worst 0
        set misses {}
        set ripple 0.0
        set error 0.0
        set count [expr {int(round(($to - $from) / $step)) + 1}]
        for {set index 0} {$index < $count} {incr index} {
            set load [expr {$from + $index * $step}]
            dict set point load_ma $load
            set result [worst $point]
            set clocks [dict get $result period_clocks]
            set worst [expr {max($worst, $clocks)}]
            if {$clocks > 4} {
                lappend misses [format %.2f $load]
            }
            set ripple [expr {max($ripple, [dict get $result ripple_mv])}]
            set error [expr {max($error, [dict get $result error_mv])}]
        }
        say "orbits: $name done"
        set missed [expr {[llength $misses] ? "[join $misses {, }] mA" : "none"}]
        puts [format "| %s | %.2f V | %.0f pF | %.3f mA | %.2f | %s to %s mA | %s clocks | %s | %.0f mV | %.0f mV |" \
            $name [dict get $point vin] [expr {1e12 * [dict get $point capacitance]}] \
            [dict get $point unit_ma] [dict get $point aux_ratio] $from $to $worst $missed $ripple $error]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {orbits::main $argv} message]} {
        puts stderr "orbits: $message"
        exit 1
    }
}
