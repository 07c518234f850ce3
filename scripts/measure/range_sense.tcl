# Range divider trips and tap settling

source [file join [file dirname [info script]] trace.tcl]

# Read one record a range check
# The decision is the rising CLKV crossing of half VIN. The filter takes
# VHI at the falling crossing, and the tap is read 0.2 ns ahead of the
# decision, before the comparator's kickback reaches it.
proc checks {columns} {
    set times [dict get $columns time]
    set vin [dict get $columns vin]
    set end [lindex $times end]
    set clock [lmap clkv [dict get $columns clkv] supply $vin {expr {$clkv - $supply / 2.0}}]
    set rises [trace::crossings $times $clock 0.0 rise]
    set falls [trace::crossings $times $clock 0.0 fall]
    if {[llength $rises] == 0} {
        error "CLKV never rises"
    }

    set records {}
    foreach rise $rises {
        set fall [trace::next_after $falls $rise]
        if {$fall eq "" || $rise < 0.2e-9} {
            error "the check at [format %.4f [expr {1e6 * $rise}]] us is cut by the ends of the data"
        }
        set before [expr {$rise - 0.2e-9}]
        set at "at [format %.4f [expr {1e6 * $rise}]] us"

        # Find the selected tap
        set selected [trace::value_at $times [dict get $columns selected] $before]
        set tap [expr {round($selected)}]
        if {abs($selected - $tap) > 0.01 || $tap < 0 || $tap > 7} {
            error "no single tap is selected $at (selected reads [format %.3f $selected])"
        }
        set segment [trace::value_at $times [dict get $columns segment] $rise]
        if {abs($segment - round($segment)) > 0.01} {
            error "the segment number is not whole $at"
        }

        # Read the decision
        set supply [trace::value_at $times $vin $fall]
        set high [expr {[trace::value_at $times [dict get $columns vhi] $fall] / $supply}]
        if {$high > 0.2 && $high < 0.8} {
            error "VHI is undecided $at, [format %.2f $high] of VIN"
        }

        # Distance from the settled tap
        set now [trace::value_at $times [dict get $columns tap] $before]
        set settled [trace::value_at $times [dict get $columns tapref] $before]
        lappend records [dict create time $rise tap $tap segment [expr {round($segment)}] \
            vin [trace::value_at $times $vin $rise] high [expr {$high >= 0.5}] \
            design [trace::value_at $times [dict get $columns design] $rise] \
            distance [expr {1e3 * abs($now - $settled)}]]
    }
    return $records
}

# Worst distance from the settled tap at a check after a change of tap
proc settling {records} {
    set worst ""
    set previous ""
    foreach record $records {
        set tap [dict get $record tap]
        if {$previous ne "" && $tap != $previous} {
            set distance [dict get $record distance]
            if {$worst eq "" || $distance > $worst} {
                set worst $distance
                set where "T\[$previous\] to T\[$tap\] at [format %.4f [expr {1e6 * [dict get $record time]}]] us"
            }
        }
        set previous $tap
    }
    if {$worst eq ""} {
        error "the tap never changes"
    }
    trace::say "range_sense: worst settling after $where"
    return $worst
}

# Trip of one tap on its own segment
# Odd taps are rising ones and see VIN rise, so VHI starts low. The trip
# lies half way between the checks on either side of the first change of
# VHI, and is undecided when VHI starts in the wrong state or changes
# between two checks at the same VIN.
proc trip {records tap} {
    set own [lmap record $records {
        if {[dict get $record segment] == $tap && [dict get $record tap] == $tap} {set record} else continue
    }]
    if {[llength $own] < 3} {
        error "T\[$tap\] is checked [llength $own] times on its segment"
    }
    set start [expr {1 - $tap % 2}]
    set trip nan
    set flips 0
    set state $start
    set last ""
    foreach record $own {
        set high [dict get $record high]
        set vin [dict get $record vin]
        if {$high != $state} {
            incr flips
            if {$trip eq "nan" && $flips == 1 && $last ne "" && abs($vin - $last) > 0.2e-3} {
                set trip [expr {($vin + $last) / 2.0}]
            }
            set state $high
        }
        set last $vin
    }
    set design [dict get [lindex $own 0] design]
    return [list $trip $flips $design]
}

proc measure {arguments} {
    set path [dict get [trace::arguments range_sense $arguments] path]
    trace::say "range_sense: reading $path"
    set columns [trace::read $path {time vin clkv vhi tap tapref selected segment design idiv}]
    set records [checks $columns]
    trace::say "range_sense: [llength $records] checks"

    # Trip of every tap
    set figures {}
    set total 0
    foreach tap {0 1 2 3 4 5 6 7} {
        lassign [trip $records $tap] vin flips design
        incr total $flips
        if {$vin eq "nan"} {
            trace::say "range_sense: T\[$tap\] trips outside its ramp"
            lappend figures trip_vin_tap$tap nan trip_error_mv_tap$tap nan trip_error_mv nan
            set trips($tap) nan
        } else {
            set error [expr {1e3 * ($vin - $design)}]
            lappend figures trip_vin_tap$tap $vin trip_error_mv_tap$tap $error trip_error_mv $error
            set trips($tap) $vin
        }
    }
    lappend figures trip_flips $total

    # Hysteresis of every threshold
    foreach threshold {0 1 2 3} {
        set rising $trips([expr {2 * $threshold + 1}])
        set falling $trips([expr {2 * $threshold}])
        if {$rising eq "nan" || $falling eq "nan"} {
            lappend figures hysteresis_mv_threshold$threshold nan
        } else {
            lappend figures hysteresis_mv_threshold$threshold [expr {1e3 * ($rising - $falling)}]
        }
    }

    lappend figures tap_settle_mv [settling $records]

    # Divider current over the last 100 ns
    set times [dict get $columns time]
    set end [lindex $times end]
    if {$end - [lindex $times 0] < 100e-9} {
        error "less than 100 ns of data for the divider current"
    }
    set current [expr {1e6 * [trace::mean_between $columns idiv [expr {$end - 100e-9}] $end]}]
    if {$current <= 0} {
        error "the divider current averages [format %.4g $current] uA, so idiv has the wrong sign"
    }
    lappend figures divider_ua $current
    return $figures
}

# Print the figures, an undecided trip as nan
if {[catch {measure $argv} figures]} {
    puts stderr "range_sense: [string map {= :} $figures]"
    exit 1
}
foreach {name value} $figures {
    if {$value eq "nan"} {
        puts "$name = nan"
    } else {
        puts "$name = [trace::format_number $value]"
    }
}
