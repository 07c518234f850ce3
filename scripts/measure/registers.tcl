# Stray register toggles and the range-code time

package require Tcl 8.6

source [file join [file dirname [info script]] trace.tcl]

namespace eval registers {
    # Register output, its clock and the clock's active edge, from
    # rtl/dldo_logic.sv
    variable clocked {
        q_clk_half   c_clk        rise
        q_twist_0    c_div_clock  rise
        q_twist_1    c_div_clock  rise
        q_twist_2    c_div_clock  rise
        q_running    c_div_clock  rise
        q_slow_half  c_div_clock  rise
        q_slow_sync  c_clkc       fall
        q_phase      c_clkv       fall
        q_vote       c_clkv       fall
        q_range_n0   c_clkv       fall
        q_range_n1   c_clkv       fall
        q_range_n2   c_clkv       fall
        q_range_n3   c_clkv       fall
        q_fine_0     c_clkr       rise
        q_fine_1     c_clkr       rise
        q_turned     c_clkr       rise
        q_marker_0   c_ring_clock rise
        q_marker_1   c_ring_clock rise
    }
    for {set index 0} {$index < 32} {incr index} {
        lappend clocked q_units_$index c_ring_clock rise
    }
    unset index

    # The same as a dict of register to {clock edge}, and each clock's edge
    variable registers [dict create]
    variable clocks [dict create]
    foreach {name clock edge} $clocked {
        dict set registers $name [list $clock $edge]
        dict set clocks $clock $edge
    }
    unset name clock edge

    # A register may change within this time after an active edge of its
    # own clock. A lone dfrtp_1 at ss, -40 C, 1.62 V took 0.46 ns from
    # clock to Q into 10 fF and 1.66 ns into the 100 fF of leg gates that a
    # range output drives, and the slowest change in a 2 us tt slice of the
    # steady bench, on its supply ramp, took 1.45 ns, so 3 ns covers them
    # with room for slow clock edges. It stays under the 4.8 ns that CLK is
    # high, so that a change after the wrong edge of a clock is caught. On
    # the steady bench's supply ramp at ss_cold, near 1.1 V, clock to Q
    # reaches about 7 ns, so below 1.5 V, under the lowest supply of the
    # specification, a change gets 15 ns.
    variable window 3e-9
    variable ramp_window 15e-9
    variable full_supply 1.5

    # Logic levels are read only where vddc is at least this: at 0 V every
    # column sits at the threshold, and below it the cells do not switch
    # cleanly. The reset is released only at 1 V.
    variable floor 0.5
}

# Bits of the registers and edges of the clocks, streamed from a file
# Returns a dict: transitions, a list of {time register value step} in row
# order, edges, a dict of each clock's active edge times, steps, the same
# with the solver step of each, and rows. A step is the number of the row
# that ends it.
proc registers::scan {path} {
    if {![file exists $path]} {
        error "data file $path does not exist"
    }
    set channel [open $path r]
    try {
        return [scan_channel $channel $path]
    } finally {
        close $channel
    }
}

proc registers::scan_channel {channel path} {
    variable registers
    variable clocks
    variable floor
    variable full_supply
    set number $trace::number

    if {[gets $channel header] < 0 || [string trim $header] eq ""} {
        error "data file $path is empty"
    }
    set names [regexp -all -inline {\S+} $header]
    if {[lindex $names 0] ne "time"} {
        error "data file $path does not start with a time column"
    }
    foreach name [list vddc {*}[dict keys $clocks] {*}[dict keys $registers]] {
        if {$name ni $names} {
            error "data file $path has no column '$name'"
        }
    }
    set count [llength $names]
    set supply_index [lsearch -exact $names vddc]

    # What each tracked column is: a clock with its active value, or a
    # register
    set tracked {}
    set edges [dict create]
    set steps [dict create]
    dict for {name edge} $clocks {
        set active($name) [expr {$edge eq "rise"}]
        dict set edges $name {}
        dict set steps $name {}
    }
    foreach name [list {*}[dict keys $clocks] {*}[dict keys $registers]] {
        lappend tracked [lsearch -exact $names $name] $name
    }
    set transitions {}

    set row_pattern "^\\s*(?:$number\\s+)*$number\\s*\$"
    set line_number 1
    set rows 0
    set blank 0
    set previous_time -Inf
    set previous_bits ""
    while {[gets $channel line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} {
            set blank $line_number
            continue
        }
        if {$blank} {
            error "line $blank of $path does not hold $count numbers"
        }
        if {![regexp $row_pattern $line] || [llength $line] != $count} {
            error "line $line_number of $path does not hold $count numbers"
        }
        incr rows
        set time [lindex $line 0]
        if {$time < $previous_time} {
            error "time steps back at line $line_number of $path"
        }
        set previous_time $time
        set supply [lindex $line $supply_index]
        if {$supply < $floor} {
            set previous_bits ""
            continue
        }
        set half [expr {$supply / 2.0}]
        set bits [lmap value $line {expr {$value >= $half}}]
        if {$previous_bits ne "" && $bits ne $previous_bits} {
            # A crossing of the moving threshold, interpolated on each
            # column's distance from it
            foreach {index name} $tracked {
                set bit [lindex $bits $index]
                if {$bit == [lindex $previous_bits $index]} {
                    continue
                }
                set before [expr {[lindex $previous_line $index] - $previous_half}]
                set after [expr {[lindex $line $index] - $half}]
                set time_0 [lindex $previous_line 0]
                if {$time == $time_0} {
                    set crossing [expr {double($time)}]
                } else {
                    set crossing [expr {$time_0 + ($time - $time_0) * $before / ($before - $after)}]
                }
                if {[info exists active($name)]} {
                    if {$bit == $active($name)} {
                        dict lappend edges $name $crossing
                        dict lappend steps $name $rows
                    }
                } else {
                    lappend transitions [list $crossing $name $bit $rows [expr {$supply < $full_supply}]]
                }
            }
        }
        set previous_bits $bits
        set previous_line $line
        set previous_half $half
    }
    if {$rows < 2} {
        error "data file $path has fewer than two points"
    }
    return [dict create transitions $transitions edges $edges steps $steps rows $rows]
}

# Index of the last time at or before a time in a sorted list, or -1
proc registers::last_at {times time} {
    if {[llength $times] == 0 || $time < [lindex $times 0]} {
        return -1
    }
    return [trace::locate $times $time]
}

# Whether a fall to 0 at a time is a reset
# It is when running is low then, or falls within the window after it. For
# the registers reset by running, the window allows for the interpolated
# crossings of a reset. RST_N is not in registers.dat, and it clears
# running with the other five registers that it resets, so running stands
# in for it; a fall of running itself is therefore always taken as a reset.
proc registers::under_reset {times values time} {
    variable window
    set index [last_at $times $time]
    if {$index >= 0 && [lindex $values $index] == 0} {
        return 1
    }
    incr index
    return [expr {$index < [llength $times] && [lindex $values $index] == 0 && [lindex $times $index] <= $time + $window}]
}

# Count stray toggles and find the range-code time
# Every transition after running first rises must follow an active edge of
# its own clock within the window, unless it is a fall to 0 under reset.
proc registers::measure {path {bench registers}} {
    variable registers
    variable window
    variable ramp_window
    set scanned [scan $path]
    set transitions [dict get $scanned transitions]
    set edges [dict get $scanned edges]
    set steps [dict get $scanned steps]

    # running, its first rise and its falls
    set running_times {}
    set running_values {}
    foreach transition $transitions {
        lassign $transition time name value
        if {$name eq "q_running"} {
            lappend running_times $time
            lappend running_values $value
        }
    }
    set first [lsearch -exact $running_values 1]
    if {$first < 0} {
        error "q_running never rises in $path"
    }
    set start [lindex $running_times $first]
    trace::say "$bench: running rises at [format %.5f [expr {1e6 * $start}]] us"

    # Check each change after it, and follow the range code
    set strays {}
    set checked 0
    set resets 0
    set slowest 0.0
    set slowest_name ""
    set clockless {}
    set range_time $start
    set same_step 0
    foreach transition $transitions {
        lassign $transition time name value step low
        set allowed [expr {$low ? $ramp_window : $window}]
        if {$time <= $start} {
            continue
        }
        if {[string match q_range_n* $name] && $time > $range_time} {
            set range_time $time
        }
        if {$value == 0 && [under_reset $running_times $running_values $time]} {
            incr resets
            continue
        }
        incr checked
        lassign [dict get $registers $name] clock edge
        set times [dict get $edges $clock]
        if {[llength $times] == 0} {
            dict set clockless $name "$clock has no [expr {$edge eq "rise" ? "rising" : "falling"}] edge"
            continue
        }
        # A change that crosses in the same solver step as the next edge is
        # taken as that edge's: within one step, straight lines can put
        # the output's crossing before the clock's
        set index [last_at $times $time]
        set delay [expr {$index < 0 ? Inf : $time - [lindex $times $index]}]
        if {$delay > $allowed && [lindex [dict get $steps $clock] $index+1] eq $step} {
            incr same_step
        } elseif {$delay > $allowed} {
            lappend strays [lrange $transition 0 2]
        } elseif {$delay > $slowest} {
            set slowest $delay
            set slowest_name $name
        }
    }
    if {[dict size $clockless] > 0} {
        set reasons [lmap {name reason} $clockless {set reason "$name toggles but $reason"}]
        error "in $path [join $reasons {, }]"
    }

    trace::say "$bench: $checked register changes after it, $same_step in the solver step of their clock edge, $resets falls under reset"
    if {$slowest_name ne ""} {
        trace::say "$bench: latest change after its clock edge [format %.3f [expr {1e9 * $slowest}]] ns, $slowest_name, against a [format %.3g [expr {1e9 * $window}]] ns window"
    }
    foreach stray [lsort -real -index 0 $strays] {
        lassign $stray time name value
        trace::say "$bench: stray toggle at [format %.5f [expr {1e6 * $time}]] us, $name to $value"
    }
    trace::say "$bench: range code last changes at [format %.5f [expr {1e6 * $range_time}]] us"
    return [list stray_toggles [llength $strays] range_us [expr {1e6 * $range_time}]]
}

# Run a bench's measure and the register figures beside it
# The registers file is --registers PATH, else registers.dat in SIGNOFF_DIR
# when the bench's own data file comes from there too. A data file given
# without --registers is measured alone, as the register file of a run is
# not known then. Each part prints its figures or its error, and the
# script exits 1 if either failed.
proc registers::run {bench arguments body names} {
    set path ""
    set rest {}
    set plain 0
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word eq "--registers"} {
            if {[llength $arguments] == 0} {
                set path --registers
                break
            }
            set arguments [lassign $arguments path]
            continue
        }
        lappend rest $word
        if {[string match --* $word]} {
            if {[llength $arguments] > 0} {
                set arguments [lassign $arguments value]
                lappend rest $value
            }
        } else {
            set plain 1
        }
    }

    set failed 0
    if {[catch {uplevel 1 [list {*}$body $rest]} figures]} {
        puts stderr "$bench: [string map {= :} $figures]"
        set failed 1
    } else {
        print $figures
    }

    if {$path eq "" && $plain} {
        trace::say "$bench: no --registers file given with the data file, stray toggles not counted"
    } elseif {[catch {
        if {$path eq "--registers"} {
            error "option --registers needs a value"
        }
        if {$path eq ""} {
            set path [dict get [trace::arguments registers {}] path]
        }
        trace::say "$bench: reading $path"
        set all [measure $path $bench]
        set figures {}
        foreach name $names {
            lappend figures $name [dict get $all $name]
        }
        set figures
    } figures]} {
        puts stderr "$bench: [string map {= :} $figures]"
        set failed 1
    } else {
        print $figures
    }
    if {$failed} {
        exit 1
    }
}

proc registers::print {figures} {
    foreach {name value} $figures {
        puts "$name = [trace::format_number $value]"
    }
    flush stdout
}

# Run on its own
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    trace::run registers {registers::measure [dict get [trace::arguments registers $argv] path]}
}
