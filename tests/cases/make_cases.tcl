# Test trace generator

# Every .dat file in this folder is written by this script, so edit the
# script and run it again from the repository root:
#     tclsh tests/cases/make_cases.tcl
# The header must be the first line of a wrdata file, so the files cannot
# carry this note themselves. A folder may be given to write elsewhere.
# The output is deterministic and the tests check that it matches.

set high 1.8

# Piecewise-linear signals as {time value} breakpoints
proc start {value} {
    return [list [list 0.0 $value]]
}

# Ramp to a new value, centred on the 50 percent time
proc ramp {signal_name time value width} {
    upvar 1 $signal_name signal
    set last [lindex $signal end 1]
    lappend signal [list [expr {$time - $width / 2.0}] $last] [list [expr {$time + $width / 2.0}] $value]
}

proc hold {signal_name time value} {
    upvar 1 $signal_name signal
    lappend signal [list $time $value]
}

# Sum of two piecewise-linear signals
proc add {first second} {
    set times [lsort -real -unique [concat [lmap point $first {lindex $point 0}] [lmap point $second {lindex $point 0}]]]
    set one [sample $first $times]
    set two [sample $second $times]
    return [lmap time $times a $one b $two {list $time [expr {$a + $b}]}]
}

# Values at sorted times, held flat beyond the last breakpoint
proc sample {signal times} {
    set index 0
    set last [expr {[llength $signal] - 1}]
    set result {}
    foreach time $times {
        while {$index < $last && [lindex $signal $index+1 0] <= $time} {
            incr index
        }
        lassign [lindex $signal $index] time_0 value_0
        if {$index == $last || $time <= $time_0} {
            lappend result $value_0
            continue
        }
        lassign [lindex $signal $index+1] time_1 value_1
        lappend result [expr {$value_0 + ($value_1 - $value_0) * ($time - $time_0) / double($time_1 - $time_0)}]
    }
    return $result
}

# Triangle between two levels, peaks at multiples of the period
proc triangle {centre amplitude period stop} {
    set signal {}
    for {set index 0} {$index * $period / 2.0 < $stop + $period / 2.0} {incr index} {
        set level [expr {$index % 2 == 0 ? $centre + $amplitude : $centre - $amplitude}]
        lappend signal [list [expr {$index * $period / 2.0}] $level]
    }
    set end [sample $signal [list $stop]]
    return [lreplace $signal end end [list $stop $end]]
}

# Write signals on their common time points in wrdata layout
proc write_trace {path signals {extra_times {}}} {
    set times $extra_times
    foreach {name signal} $signals {
        lappend times {*}[lmap point $signal {lindex $point 0}]
    }
    set times [lsort -real -unique $times]
    set columns [list $times]
    set header [format " %-14s" time]
    foreach {name signal} $signals {
        lappend columns [sample $signal $times]
        append header [format " %-14s" $name]
    }
    set channel [open $path w]
    puts $channel $header
    set count [llength $times]
    for {set row 0} {$row < $count} {incr row} {
        set line ""
        foreach column $columns {
            append line [format " %.7e " [lindex $column $row]]
        }
        puts $channel $line
    }
    close $channel
    puts "wrote [file tail $path], $count points"
}

# Steady traces, 10 MHz clkr
# up holds each decision only around the rising clkr edge and is low at the
# falling edge, so sampling the wrong edge gives a constant sequence.
# vout is 0 until rstn rises at release, ramps to 1.3 V over 2 us and
# carries a 20 mV triangle about 12 mV above that level throughout.
proc steady_trace {path stop pattern release rstn} {
    global high
    set clkr [start 0.0]
    set up [start 0.0]
    set count [expr {int(round($stop / 100e-9))}]
    for {set clock 0} {$clock < $count} {incr clock} {
        set base [expr {$clock * 100e-9}]
        ramp clkr [expr {$base + 30e-9}] $high 0.2e-9
        ramp clkr [expr {$base + 60e-9}] 0.0 0.2e-9
        if {[lindex $pattern [expr {$clock % [llength $pattern]}]]} {
            ramp up [expr {$base + 25e-9}] $high 0.2e-9
            ramp up [expr {$base + 40e-9}] 0.0 0.2e-9
        }
    }
    hold clkr $stop 0.0
    hold up $stop 0.0
    set level [list {0.0 0.0} [list $release 0.0] [list [expr {$release + 2e-6}] 1.3] [list $stop 1.3]]
    set vout [add $level [triangle 0.012 0.010 600e-9 $stop]]
    set vref [list [list 0.0 1.3] [list $stop 1.3]]
    set ictrl [triangle 25e-6 5e-6 600e-9 $stop]
    write_trace $path [list vout $vout vref $vref rstn $rstn up $up clkr $clkr ictrl $ictrl]
}

# Reset that rises once at a time
proc release_at {time stop} {
    global high
    return [list {0.0 0.0} [list [expr {$time - 0.1e-9}] 0.0] [list [expr {$time + 0.1e-9}] $high] [list $stop $high]]
}

# Linear feedback shift register bits
proc random_bits {count} {
    set state 0x5a
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        set feedback [expr {(($state >> 7) ^ ($state >> 5) ^ ($state >> 4) ^ ($state >> 3)) & 1}]
        set state [expr {(($state << 1) | $feedback) & 0xff}]
        lappend bits [expr {$state & 1}]
    }
    return $bits
}

# Step traces, 40 MHz clkr and a four-clock ripple
# The decisions read 1100 at rising clkr edges and 11110000 at falling
# ones, whose cycle spans two ripple periods. The clock is fast enough for
# the step script's 0.6 us windows to hold three falling-edge cycles.
# Each step sets vout to drop by depth within 100 ns, stay 100 ns, and
# ramp to 1.28 V by the given recovered time. Each dip is a time, a depth
# and a width, with 1 ns edges.
proc step_trace {path stop steps {flat 0} {dips {}}} {
    global high
    set clkr [start 0.0]
    set up [start 0.0]
    set rising {1 1 0 0}
    set falling {1 1 1 1 0 0 0 0}
    set count [expr {int(round($stop / 25e-9))}]
    set up_level 0
    for {set clock 0} {$clock < $count} {incr clock} {
        set base [expr {$clock * 25e-9}]
        ramp clkr [expr {$base + 5e-9}] $high 0.2e-9
        ramp clkr [expr {$base + 15e-9}] 0.0 0.2e-9
        if {$flat} {
            continue
        }
        set now [list [lindex $rising [expr {$clock % 4}]] [lindex $falling [expr {$clock % 8}]]]
        foreach offset {0.0 10e-9} value $now {
            if {$value != $up_level} {
                ramp up [expr {$base + $offset + 0.2e-9}] [expr {$value * $high}] 0.2e-9
                set up_level $value
            }
        }
    }
    hold clkr $stop 0.0
    hold up $stop [expr {$up_level * $high}]

    set iload [start 1e-3]
    set level [start 1.3]
    foreach {rise fall depth recovered} $steps {
        ramp iload $rise 3e-3 10e-9
        ramp iload $fall 1e-3 10e-9
        if {$flat} {
            continue
        }
        hold level $rise 1.3
        hold level [expr {$rise + 100e-9}] [expr {1.3 - $depth}]
        hold level [expr {$rise + 200e-9}] [expr {1.3 - $depth}]
        hold level $recovered 1.28
        hold level $fall 1.28
        hold level [expr {$fall + 100e-9}] 1.3
    }
    hold iload $stop 1e-3
    hold level $stop 1.3
    set dip_signal [start 0.0]
    foreach {time depth width} $dips {
        ramp dip_signal [expr {$time - $width / 2.0}] [expr {-$depth}] 1e-9
        ramp dip_signal [expr {$time + $width / 2.0}] 0.0 1e-9
    }
    hold dip_signal $stop 0.0
    if {$flat} {
        set vout $level
    } else {
        set vout [add [add $level $dip_signal] [triangle 0.0 0.010 100e-9 $stop]]
    }
    write_trace $path [list vout $vout iload $iload clkr $clkr up $up]
}

# Jig clock, rising at 1.1 and 5.2 ns and held to 8 ns
proc jig_clock {} {
    global high
    set ck [start 0.0]
    ramp ck 1.1e-9 $high 0.1e-9
    ramp ck 3.1e-9 0.0 0.1e-9
    ramp ck 5.2e-9 $high 0.1e-9
    hold ck 8e-9 $high
    return $ck
}

# Jig signal with one edge, held to 8 ns
proc jig_edge {from time to width} {
    set signal [start $from]
    ramp signal $time $to $width
    hold signal 8e-9 $to
    return $signal
}

# Setup jig traces, one clock and three flip-flops under test
# ck rises at 1.1 and 5.2 ns. Slot 0 takes a rising D 0.3 ns before the
# second edge and its Q rises 0.3 ns after it. Slot 1 takes a falling D
# 0.2 ns before, and its Q falls 0.4 ns after. Slot 2 takes a rising D
# 0.1 ns before and its Q stays low.
proc setup_trace {path} {
    global high
    set ck [jig_clock]
    set d0 [jig_edge 0.0 4.9e-9 $high 0.2e-9]
    set q0 [jig_edge 0.0 5.5e-9 $high 0.1e-9]
    set d1 [jig_edge $high 5.0e-9 0.0 0.2e-9]
    set q1 [jig_edge $high 5.6e-9 0.0 0.1e-9]
    set d2 [jig_edge 0.0 5.1e-9 $high 0.2e-9]
    set q2 [list {0.0 0.0} {8e-9 0.0}]
    write_trace $path [list ck $ck d0 $d0 q0 $q0 d1 $d1 q1 $q1 d2 $d2 q2 $q2]
}

# Clock gate jig traces, one clock and four gates under test
# ck rises at 1.1 and 5.2 ns. Slot 0 takes a rising enable 0.3 ns before
# the second edge and passes it 0.25 ns after. Slot 1 passes the first
# edge, takes a falling enable 0.2 ns before the second and blocks it.
# Slot 2 takes a falling enable 0.05 ns before and lets a 0.5 V runt
# through. Slot 3 takes a rising enable 0.1 ns before and blocks the edge.
proc gate_jig_trace {path} {
    global high
    set ck [jig_clock]
    set d0 [jig_edge 0.0 4.9e-9 $high 0.2e-9]
    set q0 [jig_edge 0.0 5.45e-9 $high 0.1e-9]
    set d1 [jig_edge $high 5.0e-9 0.0 0.2e-9]
    set q1 [start 0.0]
    ramp q1 1.35e-9 $high 0.1e-9
    ramp q1 3.35e-9 0.0 0.1e-9
    hold q1 8e-9 0.0
    set d2 [jig_edge $high 5.15e-9 0.0 0.2e-9]
    set q2 [start 0.0]
    ramp q2 1.35e-9 $high 0.1e-9
    ramp q2 3.35e-9 0.0 0.1e-9
    ramp q2 5.4e-9 0.5 0.1e-9
    ramp q2 5.6e-9 0.0 0.1e-9
    hold q2 8e-9 0.0
    set d3 [jig_edge 0.0 5.1e-9 $high 0.2e-9]
    set q3 [list {0.0 0.0} {8e-9 0.0}]
    write_trace $path [list ck $ck d0 $d0 q0 $q0 d1 $d1 q1 $q1 d2 $d2 q2 $q2 d3 $d3 q3 $q3]
}

# Clocks, up and ring bits of a timing trace, each held to the stop time
proc timing_signals {stop} {
    upvar 1 clkc clkc clkr clkr up up ckff ckff data data
    set signals {}
    foreach name {clkc clkr up ckff} {
        hold $name $stop [lindex [set $name] end 1]
        lappend signals $name [set $name]
    }
    for {set bit 0} {$bit < 32} {incr bit} {
        hold data($bit) $stop [lindex $data($bit) end 1]
        lappend signals d$bit $data($bit)
    }
    return $signals
}

# Timing traces, 100 MHz clkc
# Cycle k has its own tc, tdc and tdl. Two data bits change after the
# decision, the second at tdl with a 0.5 ns slew, and a third changes
# 0.4 ns after the ckff edge as the register output would.
proc timing_trace {path tc_list tdc_list tdl_list decided} {
    global high
    set clkc [start 0.0]
    set clkr [start 0.0]
    set ckff [start 0.0]
    set up [start 0.0]
    for {set bit 0} {$bit < 32} {incr bit} {
        set data($bit) [start [expr {$bit % 2 * $high}]]
        set state($bit) [expr {$bit % 2}]
    }
    set full_slew [expr {0.5e-9 / 0.6}]
    set up_level 0
    set cycle 0
    foreach tc $tc_list tdc $tdc_list tdl $tdl_list decide $decided {
        set base [expr {2e-9 + $cycle * 10e-9}]
        ramp clkc $base $high 0.1e-9
        ramp clkc [expr {$base + 5e-9}] 0.0 0.1e-9
        set edge [expr {$base + $tc * 1e-9}]
        ramp clkr $edge $high 0.1e-9
        ramp clkr [expr {$base + 6e-9}] 0.0 0.1e-9
        ramp ckff [expr {$edge + 0.2e-9}] $high $full_slew
        ramp ckff [expr {$base + 6.2e-9}] 0.0 $full_slew
        set changes {}
        if {$decide} {
            set decision [expr {$base + $tdc * 1e-9}]
            set up_level [expr {1 - $up_level}]
            ramp up $decision [expr {$up_level * $high}] 0.1e-9
            lappend changes [expr {(3 * $cycle) % 32}] [expr {$decision + $tdl * 0.5e-9}] 0.2e-9
            lappend changes [expr {(3 * $cycle + 1) % 32}] [expr {$decision + $tdl * 1e-9}] $full_slew
        }
        lappend changes [expr {(3 * $cycle + 2) % 32}] [expr {$edge + 0.6e-9}] 0.2e-9
        foreach {bit time width} $changes {
            set state($bit) [expr {1 - $state($bit)}]
            ramp data($bit) $time [expr {$state($bit) * $high}] $width
        }
        incr cycle
    }
    set stop [expr {2e-9 + $cycle * 10e-9}]
    write_trace $path [timing_signals $stop]
}

# Register traces, vddc, the six clocks and every register output
# vddc ramps from 0 to 1.8 V over the first 50 ns. Clock pulses are 5 ns
# high, and every edge is 0.2 ns wide, centred on its half-supply time.
# Each change is a register, a time in ns and its new level; registers
# not named stay low. The base changes follow their own clocks' active
# edges by 0.4 to 2.7 ns.
proc register_names {} {
    set names {clk_half twist_0 twist_1 twist_2 running slow_half slow_sync phase vote fine_0 fine_1 turned marker_0 marker_1}
    for {set index 0} {$index < 32} {incr index} {
        lappend names units_$index
    }
    lappend names range_n0 range_n1 range_n2 range_n3
    return [lmap name $names {set name q_$name}]
}

proc register_trace {path changes pulses} {
    global high
    set vddc [list {0.0 0.0} [list 50e-9 $high]]
    set signals [list vddc $vddc]
    foreach clock {c_clk c_div_clock c_clkc c_clkr c_ring_clock c_clkv} {
        set signal [start 0.0]
        foreach time [lsort -real [dict get $pulses $clock]] {
            ramp signal [expr {$time * 1e-9}] $high 0.2e-9
            ramp signal [expr {($time + 5) * 1e-9}] 0.0 0.2e-9
        }
        lappend signals $clock $signal
    }
    foreach name [register_names] {
        set signal [start 0.0]
        foreach {register time level} [lsort -real -stride 3 -index 1 $changes] {
            if {$register eq $name} {
                ramp signal [expr {$time * 1e-9}] [expr {$level * $high}] 0.2e-9
            }
        }
        lappend signals $name $signal
    }
    write_trace $path $signals [list 1e-6]
}

# Base pulses and changes
# running rises 0.6 ns after the first divided clock, at 150.6 ns. The last
# range change is q_range_n1, 2.3456 ns after the falling CLKV edge at
# 605 ns, at 607.3456 ns.
proc register_pulses {} {
    set clk {}
    for {set time 100} {$time < 900} {incr time 50} {
        lappend clk $time
    }
    return [dict create c_clk $clk c_div_clock {150 250 350 450} c_clkc {300} \
        c_clkr {420 520 620 720} c_ring_clock {420.3 520.3 720.3} c_clkv {400 600}]
}

proc register_changes {{range 1} {reset 0}} {
    set changes {}
    set level 0
    for {set time 100} {$time < 900} {incr time 50} {
        if {$reset && $time > 780} {
            break
        }
        set level [expr {1 - $level}]
        lappend changes q_clk_half [expr {$time + 0.4}] $level
    }
    lappend changes q_twist_0 150.5 1 q_running 150.6 1 q_twist_1 250.7 1 \
        q_slow_half 350.8 1 q_twist_2 350.9 1 q_twist_0 450.5 0 \
        q_slow_sync 306.1 1 \
        q_vote 405.9 1 q_phase 406.3 1 q_vote 605.8 0 \
        q_turned 420.5 1 q_fine_0 420.6 1 q_fine_1 520.8 1 q_fine_0 620.7 0 \
        q_units_0 420.9 1 q_units_1 520.9 1 q_marker_0 521.0 1 q_units_31 720.9 1 q_units_0 723.0 0
    if {$range} {
        lappend changes q_range_n0 406.5 1 q_range_n1 607.3456 1
    }
    if {$reset} {
        # RST_N falls at 780 ns: running and the registers that RST_N
        # clears fall with it, one 0.05 ns before running, and the
        # registers that running clears fall after it
        lappend changes q_twist_1 780.15 0 q_running 780.2 0 q_twist_2 780.25 0 q_slow_half 780.3 0 \
            q_slow_sync 780.5 0 q_units_1 780.6 0 q_units_31 780.6 0 q_marker_0 780.7 0 \
            q_fine_1 780.7 0 q_turned 780.7 0 q_phase 780.8 0 q_range_n0 780.8 0 q_range_n1 780.9 0
    }
    return $changes
}

# Range sense traces, one check every 200 ns
# The segments follow the bench: T[1] and T[6] alone, the other taps each
# ramped with its partner checked between. A tap's own checks step VIN by
# 1 mV from 3 mV before its design VIN to 3 mV after, and VHI is high
# above design plus the tap's trip error. Each select change comes 5.5 ns
# after a decision, and VHI moves 1 ns after it, so a read at the rising
# CLKV edge sees the previous check. The tap lies 20 mV off until 50 ns
# before each decision, then the check's distance off its settled value,
# and dips 0.1 V from 0.3 to 3 ns after. idiv is 3 uA up to 150 ns before
# the end and 2 uA after.
proc range_checks {errors distances} {
    set designs {1.675 1.685 1.720 1.730 1.780 1.790 1.855 1.865}
    set checks {}
    foreach {measured partner} {1 -1 0 3 3 0 2 5 5 2 4 7 7 4 6 -1} {
        set design [lindex $designs $measured]
        set trip [expr {$design + 1e-3 * [lindex $errors $measured]}]
        set direction [expr {$measured % 2 ? 1 : -1}]
        for {set step -3} {$step <= 3} {incr step} {
            set vin [expr {$design + 1e-3 * $direction * $step}]
            if {$partner >= 0} {
                set high [expr {$partner % 2 ? 0 : 1}]
                lappend checks [list $partner $measured $design $vin $high]
            }
            lappend checks [list $measured $measured $design $vin [expr {$vin > $trip}]]
        }
    }
    lappend checks {6 -1 0.0 1.98 1} {6 -1 0.0 1.98 1}
    set index 0
    set result {}
    foreach check $checks {
        set distance [expr {[dict exists $distances $index] ? [dict get $distances $index] : 0.1 + 0.01 * ($index % 7)}]
        lappend result [list {*}$check $distance]
        incr index
    }
    return $result
}

proc range_trace {path checks} {
    set count [llength $checks]
    lassign [lindex $checks 0] tap segment design vin high
    foreach name {vin selected segment design tapref} value [list $vin $tap $segment $design [expr {1.2 + 0.02 * $tap}]] {
        set signal($name) [start $value]
    }
    set signal(tap) [start [expr {1.2 + 0.02 * $tap + 0.02}]]
    set signal(clkv) [start 0.0]
    set signal(vhi) [start 0.0]
    set index 0
    foreach check $checks {
        lassign $check tap segment design vin high distance
        set decision [expr {210e-9 + 200e-9 * $index}]
        set settled [expr {1.2 + 0.02 * $tap}]
        set off [expr {1e-3 * $distance * ($tap % 2 ? 1 : -1)}]

        # Select the check's tap
        if {$index > 0} {
            set change [expr {$decision - 194.5e-9}]
            foreach name {vin selected segment design tapref} value [list $vin $tap $segment $design $settled] {
                ramp signal($name) $change $value 0.1e-9
            }
            ramp signal(tap) $change [expr {$settled + 0.02}] 0.1e-9
        }
        ramp signal(tap) [expr {$decision - 50e-9}] [expr {$settled + $off}] 0.1e-9

        # Decide and kick the tap
        ramp signal(clkv) $decision $vin 0.1e-9
        ramp signal(clkv) [expr {$decision + 5e-9}] 0.0 0.1e-9
        ramp signal(vhi) [expr {$decision + 1e-9}] [expr {$high * $vin}] 0.2e-9
        ramp signal(tap) [expr {$decision + 0.3e-9}] [expr {$settled + $off - 0.1}] 0.1e-9
        ramp signal(tap) [expr {$decision + 3e-9}] [expr {$settled + $off}] 0.1e-9
        incr index
    }
    set stop [expr {210e-9 + 200e-9 * $count}]
    foreach name {vin selected segment design tapref tap clkv vhi} {
        hold signal($name) $stop [lindex $signal($name) end 1]
    }
    set idiv [list {0.0 3e-6} [list [expr {$stop - 150.1e-9}] 3e-6] [list [expr {$stop - 150e-9}] 2e-6] [list $stop 2e-6]]
    write_trace $path [list vin $signal(vin) clkv $signal(clkv) vhi $signal(vhi) tap $signal(tap) \
        tapref $signal(tapref) selected $signal(selected) segment $signal(segment) design $signal(design) idiv $idiv]
}

# Gated ring traces, a slow-mode loop with a two-bit fine count
# Each 20 ns cycle has tc 3.0 ns and tdc 0.6 ns on a changing decision.
# The ring clock ckff rises 0.2 ns after clkr when the clock gate was
# enabled at clkr. The enable e0 follows a decision 0.5 ns after UP, or
# late ns in cycle late_cycle, and follows the fine count 0.6 ns after
# clkr. On a changing decision ring bit k mod 32 moves 1.0 ns after UP
# and the fine count's D pin d32 0.8 ns after UP. The count starts at 0
# and counts from the first down decision on.
proc gated_trace {path decisions {late_cycle -1} {late 0.0}} {
    global high
    set clkc [start 0.0]
    set clkr [start 0.0]
    set ckff [start 0.0]
    set up [start 0.0]
    set enable [start $high]
    set fine_d [start 0.0]
    for {set bit 0} {$bit < 32} {incr bit} {
        set data($bit) [start 0.0]
        set state($bit) 0
    }
    set up_level 0
    set fine 0
    set turned 0
    set enable_level 1
    set fine_level 0
    set cycle 0
    foreach decision $decisions {
        set base [expr {2e-9 + $cycle * 20e-9}]
        set edge [expr {$base + 3.0e-9}]
        ramp clkc $base $high 0.1e-9
        ramp clkc [expr {$base + 5e-9}] 0.0 0.1e-9
        ramp clkr $edge $high 0.1e-9
        ramp clkr [expr {$base + 6e-9}] 0.0 0.1e-9

        # Decision and the paths from UP
        set step [gated_step $decision $fine $turned]
        if {$decision != $up_level} {
            set decided [expr {$base + 0.6e-9}]
            ramp up $decided [expr {$decision * $high}] 0.1e-9
            set up_level $decision
            if {$step != $enable_level} {
                set delay [expr {$cycle == $late_cycle ? $late : 0.5e-9}]
                ramp enable [expr {$decided + $delay}] [expr {$step * $high}] 0.1e-9
                set enable_level $step
            }
            set bit [expr {$cycle % 32}]
            set state($bit) [expr {1 - $state($bit)}]
            ramp data($bit) [expr {$decided + 1.0e-9}] [expr {$state($bit) * $high}] 0.2e-9
            if {$turned} {
                set fine_level [expr {1 - $fine_level}]
                ramp fine_d [expr {$decided + 0.8e-9}] [expr {$fine_level * $high}] 0.2e-9
            }
        }

        # Ring clock and register updates
        if {[lindex $enable end 0] <= $edge && $enable_level} {
            ramp ckff [expr {$edge + 0.2e-9}] $high 0.2e-9
            ramp ckff [expr {$base + 6.2e-9}] 0.0 0.2e-9
        }
        if {$turned} {
            set fine [expr {($fine + ($decision ? 1 : -1)) & 3}]
        }
        set turned [expr {$turned || !$decision}]
        set next [gated_step $decision $fine $turned]
        if {$next != $enable_level} {
            ramp enable [expr {$edge + 0.6e-9}] [expr {$next * $high}] 0.1e-9
            set enable_level $next
        }
        incr cycle
    }
    set stop [expr {2e-9 + $cycle * 20e-9}]
    set signals [timing_signals $stop]
    hold fine_d $stop [lindex $fine_d end 1]
    hold enable $stop [lindex $enable end 1]
    write_trace $path [list {*}$signals d32 $fine_d e0 $enable]
}

# Ring clock gate enable, every decision before the loop turns
proc gated_step {decision fine turned} {
    if {!$turned} {
        return 1
    }
    return [expr {($decision && $fine == 3) || (!$decision && $fine == 0)}]
}

proc main {folder} {
    global high
    file mkdir $folder

    steady_trace [file join $folder steady_six.dat] 20e-6 {0 1 1 0 1 0} 1e-6 [release_at 1e-6 20e-6]
    steady_trace [file join $folder steady_stuck.dat] 6e-6 {1} 1e-6 [release_at 1e-6 6e-6]
    steady_trace [file join $folder steady_random.dat] 6e-6 [random_bits 60] 1e-6 [release_at 1e-6 6e-6]
    steady_trace [file join $folder steady_pulse.dat] 6e-6 {0 1 1 0 1 0} 1e-6 [list [list 0.0 $high] \
        [list 0.4999e-6 $high] {0.5001e-6 0.0} {0.9999e-6 0.0} [list 1.0001e-6 $high] [list 6e-6 $high]]

    step_trace [file join $folder step_three.dat] 10.6e-6 {
        1.2e-6 3.4e-6 0.10 2.4e-6
        4.6e-6 6.8e-6 0.15 5.8e-6
        8.0e-6 10.2e-6 0.06 9.2e-6
    }
    step_trace [file join $folder step_flat.dat] 4e-6 {1.2e-6 3.4e-6 0 0} 1
    step_trace [file join $folder step_slow.dat] 4e-6 {1.2e-6 3.4e-6 0.30 3.4e-6}
    step_trace [file join $folder step_dip.dat] 4e-6 {1.2e-6 3.4e-6 0.10 2.0e-6} 0 {2.55e-6 0.1 0.1e-6}
    step_trace [file join $folder step_close.dat] 6.4e-6 {
        1.2e-6 3.4e-6 0.10 2.4e-6
        3.7e-6 6.2e-6 0.10 5.2e-6
    }

    setup_trace [file join $folder setup_jig.dat]
    gate_jig_trace [file join $folder setup_gate_jig.dat]

    set tc {3.0 2.8 3.1 2.9 3.2 3.05}
    set tdc {0.6 0.7 0.65 0.62 0.58 0.66}
    set tdl {1.0 1.1 1.2 0.9 0.95 1.05}
    timing_trace [file join $folder timing_cycles.dat] $tc $tdc $tdl {1 1 1 1 1 1}
    timing_trace [file join $folder timing_reversed.dat] [lreverse $tc] [lreverse $tdc] [lreverse $tdl] {1 1 1 1 1 1}
    timing_trace [file join $folder timing_few.dat] $tc $tdc $tdl {1 0 1 0 1 0}
    set pulses [register_pulses]
    set base [register_changes]
    register_trace [file join $folder registers_clean.dat] $base $pulses
    register_trace [file join $folder registers_flat_range.dat] [register_changes 0] $pulses
    register_trace [file join $folder registers_reset.dat] [register_changes 1 1] $pulses
    # q_units_5 rises at 700 ns, while the ring clock stands still
    register_trace [file join $folder registers_still.dat] [list {*}$base q_units_5 700.0 1] $pulses
    # q_phase falls 0.5 ns after the rising CLKV edge at 600 ns, and q_fine_1
    # falls 0.5 ns after the falling CLKR edge at 725 ns
    register_trace [file join $folder registers_wrong_edge.dat] [list {*}$base q_phase 600.5 0 q_fine_1 725.5 0] $pulses
    # Two strays in both orders: q_vote rises 4 ns after the falling CLKV
    # edge at 605 ns, q_marker_1 at 660 ns, and then the other way round
    register_trace [file join $folder registers_two_vote_first.dat] [list {*}$base q_vote 609.0 1 q_marker_1 660.0 1] $pulses
    register_trace [file join $folder registers_two_marker_first.dat] [list {*}$base q_marker_1 609.0 1 q_vote 660.0 1] $pulses
    # q_marker_1 rises 8 ns after the ring clock edge at 520.3 ns, late at
    # full supply and in time on the supply ramp
    register_trace [file join $folder registers_late.dat] [list {*}$base q_marker_1 528.3 1] $pulses

    set errors {-1.5 0.5 2.5 -0.5 1.5 -2.5 0.5 1.5}
    range_trace [file join $folder range_ramps.dat] [range_checks $errors {3 3.0 20 0.7 60 0.9}]
    range_trace [file join $folder range_order.dat] [range_checks $errors {3 3.0 20 0.9 60 0.7}]
    range_trace [file join $folder range_outside.dat] [range_checks {-1.5 0.5 4.5 -0.5 1.5 -2.5 0.5 3.5} {}]

    set sequence {1 1 1 0 0 1 0 1 0 1 1 0 1 1 1 0}
    gated_trace [file join $folder timing_gated.dat] $sequence
    gated_trace [file join $folder timing_gate_late.dat] $sequence 7 2.5e-9
    gated_trace [file join $folder timing_no_carry.dat] {1 1 1 0 0 0 1 0 1 0 1 0 1 0 1 0}
}

main [expr {$argc > 0 ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]
