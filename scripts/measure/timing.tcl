# Loop timing margin

source [file join [file dirname [info script]] trace.tcl]
source [file join [file dirname [info script]] liberty.tcl]

set flip_flop sky130_fd_sc_hd__dfrtp_1

# Slew of an edge in Liberty units (ns), between the library thresholds
# The thresholds are taken on the signal's own swing over the whole trace.
proc library_slew {settings columns name crossing edge} {
    global swings
    set times [dict get $columns time]
    set values [dict get $columns $name]
    if {![info exists swings($name)]} {
        set swings($name) [list [trace::minimum $values] [trace::maximum $values]]
    }
    lassign $swings($name) bottom top
    set swing [expr {$top - $bottom}]
    set low [expr {$bottom + $swing * [dict get $settings lower_$edge] / 100.0}]
    set high [expr {$bottom + $swing * [dict get $settings upper_$edge] / 100.0}]
    set slew [trace::slew $times $values $crossing $edge $low $high]
    return [expr {1e9 * $slew / [dict get $settings derate]}]
}

proc measure {arguments} {
    set path [dict get [trace::arguments timing $arguments] path]

    # Pick the corner's Liberty
    foreach name {SIGNOFF_PROCESS SIGNOFF_TEMP} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set library [liberty::file_for $::env(SIGNOFF_PROCESS) $::env(SIGNOFF_TEMP)]
    trace::say "timing: setup from [file tail $library]"
    set settings [liberty::slew_settings $library]

    trace::say "timing: reading $path"
    # Take every register D pin that the bench wrote, the 32 ring bits at least
    set data_names [lsearch -all -inline -regexp [trace::header $path] {^d[0-9]+$}]
    for {set bit 0} {$bit < 32} {incr bit} {
        if {"d$bit" ni $data_names} {
            error "data file $path has no column 'd$bit'"
        }
    }
    set columns [trace::read $path [list time clkc clkr up ckff {*}$data_names]]
    set times [dict get $columns time]

    # Find every edge
    set level [expr {[trace::maximum [dict get $columns clkr]] / 2.0}]
    set clkc_edges [trace::crossings $times [dict get $columns clkc] $level rise]
    set clkr_edges [trace::crossings $times [dict get $columns clkr] $level rise]
    set ckff_edges [trace::crossings $times [dict get $columns ckff] $level rise]
    set up_edges [trace::crossings $times [dict get $columns up] $level any]
    set data_edges {}
    foreach name $data_names {
        foreach edge {rise fall} {
            foreach crossing [trace::crossings $times [dict get $columns $name] $level $edge] {
                lappend data_edges [list $crossing $name $edge]
            }
        }
    }
    set data_edges [lsort -real -index 0 $data_edges]

    set tc {}
    set tdc {}
    set tdl {}
    set tsu {}
    set index 0
    set cursor 0
    foreach clkc $clkc_edges {
        incr index
        set next_clkc [lindex $clkc_edges $index]
        if {$next_clkc eq ""} {
            set next_clkc [lindex $times end]
        }
        set clkr [trace::next_after $clkr_edges $clkc]
        if {$clkr eq ""} {
            continue
        }
        lappend tc [expr {$clkr - $clkc}]

        # Find the decision before clkr
        set up [lindex [trace::between $up_edges $clkc $clkr] 0]
        if {$up eq ""} {
            continue
        }

        # Find the last data change before ckff
        # D changes again once the register has clocked, so data edges after
        # the ckff edge are the next state and not logic delay.
        set capture [trace::next_after $ckff_edges $clkc]
        if {$capture eq "" || $capture >= $next_clkc} {
            continue
        }
        while {$cursor < [llength $data_edges] && [lindex $data_edges $cursor 0] <= $clkc} {
            incr cursor
        }
        set latest ""
        for {set item $cursor} {$item < [llength $data_edges]} {incr item} {
            set arrival [lindex $data_edges $item 0]
            if {$arrival >= $capture} {
                break
            }
            if {$arrival > $up} {
                set latest [lindex $data_edges $item]
            }
        }
        if {$latest eq ""} {
            continue
        }
        lassign $latest arrival name edge
        lappend tdc [expr {$up - $clkc}]
        lappend tdl [expr {$arrival - $up}]

        # Look up the setup at the measured slews
        set clock_slew [library_slew $settings $columns ckff $capture rise]
        set data_slew [library_slew $settings $columns $name $arrival $edge]
        lappend tsu [liberty::setup_time $library $::flip_flop D $clock_slew $data_slew]
    }

    set cycles [llength $tdl]
    trace::say "timing: [llength $tc] clock edges, $cycles with a decision and a data change"
    if {$cycles < 4} {
        error "only $cycles cycles with both a decision and a data change, at least 4 are needed"
    }
    set tc_ns [expr {1e9 * [trace::minimum $tc]}]
    set tdc_ns [expr {1e9 * [trace::maximum $tdc]}]
    set tdl_ns [expr {1e9 * [trace::maximum $tdl]}]
    set tsu_ns [trace::maximum $tsu]
    set margin [expr {$tc_ns / ($tdc_ns + $tdl_ns + $tsu_ns)}]
    return [list tc_ns $tc_ns tdc_ns $tdc_ns tdl_ns $tdl_ns tsu_ns $tsu_ns tc_margin $margin cycles $cycles]
}

trace::run timing {measure $argv}
