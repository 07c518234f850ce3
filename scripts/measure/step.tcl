# Load step droop and recovery

source [file join [file dirname [info script]] trace.tcl]
source [file join [file dirname [info script]] registers.tcl]

proc measure {arguments} {
    # The mean before a step and the final mean after it are read over
    # this window: 60 fast clocks, at least two periods of the fast cycle.
    set window 0.6e-6
    set us [format %.1f [expr {1e6 * $window}]]
    set path [dict get [trace::arguments step $arguments] path]
    trace::say "step: reading $path"
    set columns [trace::read $path {time vout iload clkr up}]
    set times [dict get $columns time]
    set vout [dict get $columns vout]
    set start [lindex $times 0]
    set end [lindex $times end]

    # Find the load steps
    # A swing under a tenth of the largest load is solver noise on a
    # constant load, not a step.
    set iload [dict get $columns iload]
    set bottom [trace::minimum $iload]
    set top [trace::maximum $iload]
    if {$top - $bottom < 0.1 * abs($top)} {
        error "no rising load step found, the load only moves from [format %.4g $bottom] A to [format %.4g $top] A"
    }
    set level [expr {($bottom + $top) / 2.0}]
    set rises [trace::crossings $times $iload $level rise]
    set falls [trace::crossings $times $iload $level fall]
    if {[llength $rises] == 0} {
        error "no rising load step found"
    }
    trace::say "step: [llength $rises] rising load steps"

    set figures {}
    set number 0
    foreach rise $rises {
        incr number
        set fall [trace::next_after $falls $rise]
        if {$fall eq ""} {
            set fall $end
        }

        # Measure the droop
        if {$rise - $window < $start} {
            error "step $number comes less than $us us after the start of the data"
        }
        if {[llength [trace::between $falls [expr {$rise - $window}] $rise]] > 0} {
            error "step $number comes less than $us us after the load last fell"
        }
        set before [trace::mean_between $columns vout [expr {$rise - $window}] $rise]
        set lowest [trace::minimum [dict get [trace::window $columns $rise $fall] vout]]
        set droop [expr {1e3 * ($before - $lowest)}]

        # Measure the final level and cycle
        set final_start [expr {$fall - $window}]
        if {$final_start <= $rise} {
            error "step $number holds the load for less than $us us"
        }
        set final [trace::mean_between $columns vout $final_start $fall]
        set decisions [trace::decisions $columns $final_start $fall]
        set edges [dict get $decisions edges]
        if {[llength $edges] < 2} {
            error "step $number has fewer than two clocks in its last $us us"
        }
        set repeat [trace::orbit_clocks [dict get $decisions bits]]
        set clock [expr {([lindex $edges end] - [lindex $edges 0]) / double([llength $edges] - 1)}]
        set cycle [expr {$repeat * $clock}]

        # Find where the cycle mean settles
        # The mean over one cycle after each instant is followed up to the
        # next load change. It must have settled by the start of the final
        # window, or the final mean would be read on a moving output.
        set instants [trace::instants $times $rise [expr {$fall - $cycle}] [expr {-$cycle}]]
        set averages [trace::running_mean $times $vout $instants $cycle]
        set settled [trace::settle_time $instants $averages $final 0.03]
        if {$settled eq ""} {
            error "step $number does not settle within 30 mV before the load changes again"
        }
        if {$settled > $final_start} {
            error "step $number does not settle within 30 mV before its last $us us, at [format %.4g [expr {1e6 * $settled}]] us, so its final mean is read on a moving output"
        }
        set recovery [expr {1e6 * ($settled - $rise)}]
        trace::say "step: step $number at [format %.4g [expr {1e6 * $rise}]] us, limit cycle [format %.4g $repeat] clocks"
        lappend figures droop_mv $droop recovery_us $recovery
    }
    lappend figures steps $number
    return $figures
}

# The bench's figures, then the stray toggles from registers.dat
registers::run step $argv measure {stray_toggles}
