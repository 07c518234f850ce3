# Ring flip-flop setup time by simulation

package require Tcl 8.6
source [file join [file dirname [info script]] trace.tcl]

namespace eval setup {
    # Supply and well pins of the kit cells
    variable supplies {VPWR vdd VPB vdd VGND 0 VNB 0}

    # Jig timing in seconds
    # The first clock edge loads the old value and the second one the new.
    # The early data time gives the reference clock-to-Q, the late one lies
    # after the clock, so that the flip-flop must miss it.
    variable jig {
        ramp 200e-12
        first_edge 1e-9
        first_fall 3e-9
        capture 5e-9
        stop 8e-9
        early 2.5e-9
        late 5.5e-9
        step 2e-12
        tolerance 1e-12
    }

    # Clock gate copies in each gate jig run
    variable gate_slots 8
}

# Subcircuits of a SPICE netlist, each with its ports and instances
proc setup::read_netlist {path} {
    if {![file exists $path]} {
        error "netlist $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Join continuation lines
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set subckts [dict create]
    set current ""
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [lmap word [regexp -all -inline {\S+} $line] {
            if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} continue
            set word
        }]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set current [lindex $words 1]
            dict set subckts $current [dict create ports [lrange $words 2 end] instances {}]
        } elseif {$keyword eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string match -nocase x* $keyword]} {
            set instance [list [lindex $words 0] [lindex $words end] [lrange $words 1 end-1]]
            dict with subckts $current {
                lappend instances $instance
            }
        }
    }
    return $subckts
}

# Pin directions and output functions of kit cells from a Liberty file
# Only the Boolean function, pin directions and the pin roles of an
# integrated clock gate are read, and they are the same at every corner.
proc setup::liberty_cells {path names} {
    if {![file exists $path]} {
        error "Liberty file $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set result [dict create]
    foreach name $names {
        set quoted [regsub -all {[][\\.^$*+?(){}|]} $name {\\&}]
        if {![regexp -indices "\\mcell\\s*\\(\\s*\"?$quoted\"?\\s*\\)" $text found]} {
            error "cell $name is not in $path"
        }
        set start [lindex $found 1]
        if {[regexp -indices -start $start {\mcell\s*\(} $text next]} {
            set body [string range $text $start [lindex $next 0]]
        } else {
            set body [string range $text $start end]
        }
        set pins [dict create]
        set starts [regexp -all -indices -inline {\mpin\s*\(\s*"?(\w+)"?\s*\)} $body]
        set count [expr {[llength $starts] / 2}]
        for {set index 0} {$index < $count} {incr index} {
            lassign [lindex $starts [expr {2 * $index + 1}]] from to
            set pin [string range $body $from $to]
            set stop [expr {$index + 1 < $count ? [lindex $starts [expr {2 * $index + 2}] 0] : [string length $body]}]
            set group [string range $body $to $stop]
            if {![regexp {\mdirection\s*:\s*"?(\w+)"?\s*;} $group -> direction]} {
                error "pin $pin of $name has no direction in $path"
            }
            set entry [dict create direction $direction]
            if {[regexp {\mfunction\s*:\s*"([^"]*)"} $group -> function]} {
                dict set entry function $function
            }
            foreach role {clock enable out} {
                if {[regexp "\\mclock_gate_${role}_pin\\s*:\\s*\"?true\"?" $group]} {
                    dict set entry clock_gate $role
                }
            }
            dict set pins $pin $entry
        }
        dict set result $name $pins
    }
    return $result
}

# Pins of every instance in a subcircuit, as pin to net dicts
proc setup::connections {subckts name} {
    set result {}
    foreach instance [dict get $subckts $name instances] {
        lassign $instance instance_name cell nodes
        if {![dict exists $subckts $cell]} {
            continue
        }
        set ports [dict get $subckts $cell ports]
        if {[llength $ports] != [llength $nodes]} {
            error "$instance_name connects [llength $nodes] nets to the [llength $ports] ports of $cell"
        }
        set pins [dict create]
        foreach port $ports node $nodes {
            dict set pins $port $node
        }
        lappend result [list $instance_name $cell $pins]
    }
    return $result
}

# Kit cells instantiated in a subcircuit
proc setup::cells_in {subckts name} {
    return [lsort -unique [lmap instance [dict get $subckts $name instances] {lindex $instance 1}]]
}

# Subcircuit that holds the ring, found by its next-state nets
proc setup::ring_owner {subckts} {
    dict for {name subckt} $subckts {
        foreach instance [dict get $subckt instances] {
            if {"units_next_0" in [lindex $instance 2]} {
                return $name
            }
        }
    }
    error "no subcircuit has a net units_next_0, so the ring is not found"
}

proc setup::is_output {cells cell pin} {
    return [expr {[dict exists $cells $cell $pin] && [dict get $cells $cell $pin direction] eq "output"}]
}

# Ring flip-flop, clock buffer and D drivers with the loads of their nets
# cells holds the pin directions and functions of every cell in the
# subcircuit. The result names each driver cell once, with the loads of the
# first D net that it drives.
proc setup::ring {subckts cells} {
    set owner [ring_owner $subckts]
    set instances [connections $subckts $owner]
    foreach cell [cells_in $subckts $owner] {
        if {[dict exists $subckts $cell] && ![dict exists $cells $cell]} {
            error "no pin directions for cell $cell"
        }
    }

    # Find the ring flip-flops by their D nets
    set flop ""
    set clock ""
    for {set bit 0} {$bit < 32} {incr bit} {
        set found ""
        foreach instance $instances {
            lassign $instance name cell pins
            if {[dict exists $pins D] && [dict get $pins D] eq "units_next_$bit"} {
                set found $instance
            }
        }
        if {$found eq ""} {
            error "no flip-flop has its D pin on units_next_$bit"
        }
        lassign $found name cell pins
        if {![dict exists $pins CLK]} {
            error "ring flip-flop $name ($cell) has no CLK pin"
        }
        if {$flop eq ""} {
            set flop $cell
            set clock [dict get $pins CLK]
        } elseif {$cell ne $flop} {
            error "ring bits use both $flop and $cell"
        } elseif {[dict get $pins CLK] ne $clock} {
            error "ring bits are clocked from both $clock and [dict get $pins CLK]"
        }
    }

    # Find the driver and the loads of the clock
    set buffer [net_driver $instances $cells $clock]
    set clock_loads [net_loads $instances $cells $clock]
    set gate [clock_gate_instance $instances $cells $clock]
    if {[dict size $gate] > 0} {
        set enable [dict get $gate enable]
        lassign [net_driver $instances $cells $enable] driver output
        dict set gate driver [dict create cell $driver net $enable output $output \
            loads [net_loads $instances $cells $enable]]
    }

    # Find the D nets
    # Registers of the ring's cell on the ring clock, such as the marker,
    # can set the logic delay too, so their D drivers count after the ring
    # bits. Behind a clock gate, so do those on the gate's own clock.
    set clocks [list $clock]
    if {[dict size $gate] > 0} {
        lappend clocks [dict get $gate clock]
    }
    set nets {}
    for {set bit 0} {$bit < 32} {incr bit} {
        lappend nets units_next_$bit
    }
    foreach instance $instances {
        lassign $instance name cell pins
        if {$cell eq $flop && [dict get $pins CLK] in $clocks && [dict get $pins D] ni $nets} {
            lappend nets [dict get $pins D]
        }
    }
    set drivers [dict create]
    foreach net $nets {
        set driver [net_driver $instances $cells $net]
        set cell [lindex $driver 0]
        if {![dict exists $drivers $cell]} {
            dict set drivers $cell [dict create net $net output [lindex $driver 1] \
                loads [net_loads $instances $cells $net]]
        }
    }
    return [dict create owner $owner flop $flop clock $clock buffer $buffer \
        clock_loads $clock_loads drivers $drivers gate $gate]
}

# Clock gate that drives a net, as its instance, cell and pin nets
# The result is empty when the driver is not an integrated clock gate.
proc setup::clock_gate_instance {instances cells net} {
    foreach instance $instances {
        lassign $instance name cell pins
        set roles [clock_gate $cells $cell]
        if {[dict size $roles] == 0} {
            continue
        }
        dict for {pin node} $pins {
            if {$node eq $net && [is_output $cells $cell $pin]} {
                return [dict create instance $name cell $cell output $pin \
                    clock [dict get $pins [dict get $roles clock]] \
                    enable [dict get $pins [dict get $roles enable]] \
                    enable_pin [dict get $roles enable]]
            }
        }
    }
    return {}
}

# Cell and output pin of the one instance that drives a net
proc setup::net_driver {instances cells net} {
    set found {}
    foreach instance $instances {
        lassign $instance name cell pins
        dict for {pin node} $pins {
            if {$node eq $net && [is_output $cells $cell $pin]} {
                lappend found [list $cell $pin]
            }
        }
    }
    if {[llength $found] != 1} {
        error "net $net has [llength $found] drivers, not one"
    }
    return [lindex $found 0]
}

# Cell and pin of every input on a net
proc setup::net_loads {instances cells net} {
    set result {}
    foreach instance $instances {
        lassign $instance name cell pins
        dict for {pin node} $pins {
            if {$node eq $net && ![is_output $cells $cell $pin]} {
                lappend result [list $cell $pin]
            }
        }
    }
    return $result
}

# Tcl expression of a Liberty function
proc setup::expression {function inputs} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|+^()']|\S} $function]
    set result ""
    set previous ""
    foreach token $tokens {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {$token ni $inputs} {
                error "function '$function' uses $token, which is not an input"
            }
            if {[regexp {^[A-Za-z_)]} $previous] || $previous eq "'"} {
                error "function '$function' joins terms without an operator"
            }
            append result "\$v($token)"
        } else {
            switch -- $token {
                ! {append result "!"}
                & {append result " && "}
                | - + {append result " || "}
                ^ {append result " ^ "}
                ( - ) {append result $token}
                default {error "function '$function' holds '$token', which is not read"}
            }
        }
        set previous $token
    }
    return $result
}

proc setup::evaluate {expression values} {
    array set v $values
    return [expr {!!([expr $expression])}]
}

# Input pin and side values that let one input switch an output
# The first input in the given order that can switch the output is taken,
# with the first side values that let it, counting from all low. The
# result also says whether the output follows the pin or inverts it.
proc setup::sensitize {function inputs} {
    set expression [expression $function $inputs]
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        set count [expr {1 << [llength $others]}]
        for {set code 0} {$code < $count} {incr code} {
            set side {}
            set index 0
            foreach other $others {
                lappend side $other [expr {($code >> $index) & 1}]
                incr index
            }
            set low [evaluate $expression [list {*}$side $pin 0]]
            set high [evaluate $expression [list {*}$side $pin 1]]
            if {$low != $high} {
                return [dict create pin $pin side $side inverting [expr {$low == 1}]]
            }
        }
    }
    error "no input of '$function' switches the output"
}

# Clock and enable pins of an integrated clock gate, or empty for other cells
proc setup::clock_gate {cells cell} {
    set result {}
    if {![dict exists $cells $cell]} {
        return $result
    }
    dict for {pin entry} [dict get $cells $cell] {
        if {[dict exists $entry clock_gate] && [dict get $entry clock_gate] in {clock enable}} {
            dict set result [dict get $entry clock_gate] $pin
        }
    }
    if {[dict size $result] != 2} {
        return {}
    }
    return $result
}

# Inputs of a cell in port order, and its sensitized path to one output
# A clock gate has no output function in the kit's Liberty, so its clock
# pin is taken with the enable held high.
proc setup::cell_path {subckts cells cell output} {
    variable supplies
    set inputs [lmap port [dict get $subckts $cell ports] {
        if {[dict exists $supplies $port] || [is_output $cells $cell $port]} continue
        set port
    }]
    set gate [clock_gate $cells $cell]
    if {![dict exists $cells $cell $output function] && [dict size $gate] > 0} {
        return [dict create pin [dict get $gate clock] side [list [dict get $gate enable] 1] inverting 0]
    }
    if {![dict exists $cells $cell $output function]} {
        error "output $output of $cell has no function"
    }
    return [sensitize [dict get $cells $cell $output function] $inputs]
}

# Instance line with some pins set and the rest tied
# Active-low inputs (named *_B) are tied high, other inputs low, and every
# other output gets a net of its own.
proc setup::instance_line {subckts cells name cell connections} {
    variable supplies
    set nodes {}
    foreach port [dict get $subckts $cell ports] {
        if {[dict exists $connections $port]} {
            lappend nodes [dict get $connections $port]
        } elseif {[dict exists $supplies $port]} {
            lappend nodes [dict get $supplies $port]
        } elseif {[is_output $cells $cell $port]} {
            lappend nodes [string tolower "${name}_$port"]
        } elseif {[string match *_B $port]} {
            lappend nodes vdd
        } else {
            lappend nodes 0
        }
    }
    return "$name [join $nodes] $cell"
}

# Piecewise-linear source text for a list of {time level} corners
proc setup::pwl {points} {
    return "pwl([join [lmap point $points {format "%.6g %s" {*}$point}]])"
}

# Jig deck with one flip-flop under test in every ring clock load
# The clock comes through the ring's buffer into every load that the ring
# clock carries. Each load of the ring's own cell is a flip-flop under
# test whose D comes from the driver cell of a register on the ring clock,
# loaded as that register's D net is. plan gives each such slot a list of driver cell, data edge and
# data time, or an empty list for a slot whose D is held low.
proc setup::jig_deck {subckts cells ring plan header netlist data_file} {
    variable jig
    dict with jig {}
    set lines [list "* ring flip-flop setup jig" ".include $header" ".include $netlist" "" "Vdd vdd 0 {vdd}"]

    # Clock through the ring's buffer
    lassign [dict get $ring buffer] buffer_cell buffer_output
    set path [cell_path $subckts $cells $buffer_cell $buffer_output]
    set low [expr {[dict get $path inverting] ? "{vdd}" : "0"}]
    set high [expr {[dict get $path inverting] ? "0" : "{vdd}"}]
    set corners [list [list 0 $low] [list $first_edge $low] [list [expr {$first_edge + $ramp}] $high] \
        [list $first_fall $high] [list [expr {$first_fall + $ramp}] $low] \
        [list $capture $low] [list [expr {$capture + $ramp}] $high]]
    lappend lines "" "* clock through the ring's buffer and load" "Vclock clock_in 0 [pwl $corners]"
    set connections [list $buffer_output ck [dict get $path pin] clock_in]
    foreach {pin value} [dict get $path side] {
        dict set connections $pin [expr {$value ? "vdd" : "0"}]
    }
    lappend lines [instance_line $subckts $cells Xbuffer $buffer_cell $connections]

    # Flip-flops under test, and the other clock loads
    set flop [dict get $ring flop]
    set slot 0
    set index 0
    set probes {ck}
    foreach load [dict get $ring clock_loads] {
        lassign $load cell pin
        if {$cell ne $flop || $pin ne "CLK"} {
            lappend lines [instance_line $subckts $cells Xclock_load$index $cell [list $pin ck]]
            incr index
            continue
        }
        if {$slot >= [llength $plan]} {
            error "the plan has [llength $plan] slots, the ring clock more"
        }
        set entry [lindex $plan $slot]
        lappend lines "" [instance_line $subckts $cells Xdut$slot $flop [list CLK ck D d$slot Q q$slot]]
        if {[llength $entry] == 0} {
            lappend lines "Vdata$slot d$slot 0 0"
        } else {
            lappend lines {*}[data_path $subckts $cells $ring $slot {*}$entry]
            lappend probes d$slot q$slot
        }
        incr slot
    }
    if {$slot != [llength $plan]} {
        error "the plan has [llength $plan] slots, the ring clock $slot"
    }

    return [deck_text $lines $probes $data_file]
}

# Deck text from its circuit lines, with the run that writes the probes
proc setup::deck_text {lines probes data_file} {
    variable jig
    set stop [format %.6g [dict get $jig stop]]
    set step [format %.6g [dict get $jig step]]
    lappend lines "" ".options klu bypass=1" ".tran 1p $stop 0 $step" \
        ".control" "save [join [lmap probe $probes {format v(%s) $probe}]]" "run"
    foreach probe $probes {
        lappend lines "let $probe = v($probe)"
    }
    lappend lines "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "wrdata $data_file [join $probes]" ".endc" "" ".end"
    return [join $lines \n]\n
}

# Lines of one D driver with its source and its other loads
proc setup::data_path {subckts cells ring slot driver_cell edge data_time} {
    set info [dict get $ring drivers $driver_cell]
    return [driven_input $subckts $cells $driver_cell $info [list [dict get $ring flop] D] $slot $edge $data_time]
}

# Lines of a driver cell on node d<slot>, with the loads of its net
# skip is the cell and pin of the load under test, which is left out once.
proc setup::driven_input {subckts cells driver_cell info skip slot edge data_time} {
    variable jig
    set ramp [dict get $jig ramp]
    set output [dict get $info output]
    set path [cell_path $subckts $cells $driver_cell $output]
    set rising [expr {$edge eq "rise"}]
    set start [expr {$rising == [dict get $path inverting] ? "{vdd}" : "0"}]
    set finish [expr {$start eq "0" ? "{vdd}" : "0"}]
    set corners [list [list 0 $start] [list $data_time $start] [list [expr {$data_time + $ramp}] $finish]]
    set lines [list "Vdata$slot data_in$slot 0 [pwl $corners]"]
    set connections [list $output d$slot [dict get $path pin] data_in$slot]
    foreach {pin value} [dict get $path side] {
        dict set connections $pin [expr {$value ? "vdd" : "0"}]
    }
    lappend lines [instance_line $subckts $cells Xdriver$slot $driver_cell $connections]
    set skipped 0
    set index 0
    foreach load [dict get $info loads] {
        lassign $load cell pin
        if {!$skipped && $load eq $skip} {
            set skipped 1
            continue
        }
        lappend lines [instance_line $subckts $cells Xdata_load${slot}_$index $cell [list $pin d$slot]]
        incr index
    }
    return $lines
}

# Flip-flops of the ring's cell on the ring clock, the slots of a jig
proc setup::slot_count {ring} {
    set count 0
    foreach load [dict get $ring clock_loads] {
        if {$load eq [list [dict get $ring flop] CLK]} {
            incr count
        }
    }
    return $count
}

# Capture of the new value at the second clock edge in one slot
# The offset is the clock crossing minus the D crossing at the flip-flop's
# pins, both at half the supply.
proc setup::capture {columns slot edge} {
    set times [dict get $columns time]
    set level [expr {[trace::maximum [dict get $columns ck]] / 2.0}]
    set clock_edges [trace::crossings $times [dict get $columns ck] $level rise]
    if {[llength $clock_edges] != 2} {
        error "the jig clock has [llength $clock_edges] rising edges, not 2"
    }
    set clock [lindex $clock_edges 1]
    set data_edges [trace::crossings $times [dict get $columns d$slot] $level $edge]
    if {[llength $data_edges] != 1} {
        error "D of slot $slot has [llength $data_edges] $edge edges, not 1"
    }
    set data [lindex $data_edges 0]

    set old [expr {$edge eq "rise" ? 0 : 1}]
    set q [dict get $columns q$slot]
    if {[trace::value_at $times $q $clock] >= $level != $old} {
        error "Q of slot $slot does not hold the old value at the capturing clock edge"
    }
    set q_edge [trace::next_after [trace::crossings $times $q $level [expr {$old ? "fall" : "rise"}]] $clock]
    set result [dict create offset [expr {$clock - $data}] captured [expr {$q_edge ne ""}]]
    if {$q_edge ne ""} {
        dict set result clock_to_q [expr {$q_edge - $clock}]
    }
    return $result
}

# Captures of every planned slot from one jig trace
# reader is the procedure that reads one slot, capture or gate_capture.
proc setup::captures {path plan {reader capture}} {
    set names {time ck}
    set slot 0
    foreach entry $plan {
        if {[llength $entry] > 0} {
            lappend names d$slot q$slot
        }
        incr slot
    }
    set columns [trace::read $path $names]
    set result {}
    set slot 0
    foreach entry $plan {
        if {[llength $entry] == 0} {
            lappend result {}
        } else {
            lappend result [$reader $columns $slot [lindex $entry 1]]
        }
        incr slot
    }
    return $result
}

# Setup times by a search over the data time, every case in each run
# The setup time is the smallest offset at which the flip-flop captures the
# new value with a clock-to-Q at most 10% above its value at a large
# offset. cases lists driver and edge pairs, which share the slots in
# turn. Every run places each case's slots evenly inside its interval, so
# the interval shrinks by the slot count plus one. The first failure
# counted from the early side ends the interval, so a late pass beyond a
# failure is never taken. run is a command prefix that takes a plan and
# returns the captures of its slots.
proc setup::search {run cases slot_count early late tolerance} {
    set case_count [llength $cases]
    set share [expr {$slot_count / $case_count}]
    if {$share < 2} {
        error "$slot_count jig slots cannot hold $case_count cases"
    }

    # Read the reference at the early time and a miss at the late time
    set plan {}
    for {set slot 0} {$slot < $slot_count} {incr slot} {
        set case [expr {$slot % $case_count}]
        if {$slot >= $share * $case_count} {
            lappend plan {}
        } elseif {$slot / $case_count % 2 == 0} {
            lappend plan [list {*}[lindex $cases $case] $early]
        } else {
            lappend plan [list {*}[lindex $cases $case] $late]
        }
    }
    set results [{*}$run $plan]
    for {set case 0} {$case < $case_count} {incr case} {
        set reference($case) 0
    }
    foreach entry $plan result $results {
        if {[llength $entry] == 0} {
            continue
        }
        set case [lsearch -exact $cases [lrange $entry 0 1]]
        lassign $entry driver edge time
        if {$time == $early} {
            if {![dict get $result captured]} {
                error "$driver misses D $edge even [format %.3g [expr {1e9 * [dict get $result offset]}]] ns before the clock"
            }
            set reference($case) [expr {max($reference($case), [dict get $result clock_to_q])}]
            set best($case) $result
        }
    }
    foreach entry $plan result $results {
        if {[llength $entry] == 0} {
            continue
        }
        set case [lsearch -exact $cases [lrange $entry 0 1]]
        lassign $entry driver edge time
        if {$time == $late && [passes $result [expr {1.1 * $reference($case)}]]} {
            error "$driver still passes D $edge [format %.3g [expr {-1e9 * [dict get $result offset]}]] ns after the clock"
        }
    }
    for {set case 0} {$case < $case_count} {incr case} {
        set low($case) $early
        set high($case) $late
    }

    # Narrow every interval
    set runs 1
    while {1} {
        set open 0
        for {set case 0} {$case < $case_count} {incr case} {
            if {$high($case) - $low($case) > $tolerance} {
                incr open
            }
        }
        if {$open == 0} {
            break
        }
        set plan {}
        for {set slot 0} {$slot < $slot_count} {incr slot} {
            set case [expr {$slot % $case_count}]
            set position [expr {$slot / $case_count + 1}]
            if {$slot >= $share * $case_count} {
                lappend plan {}
            } else {
                set time [expr {$low($case) + ($high($case) - $low($case)) * $position / ($share + 1.0)}]
                lappend plan [list {*}[lindex $cases $case] $time]
            }
        }
        set results [{*}$run $plan]
        incr runs
        for {set case 0} {$case < $case_count} {incr case} {
            set samples($case) {}
        }
        foreach entry $plan result $results {
            if {[llength $entry] > 0} {
                lappend samples([lsearch -exact $cases [lrange $entry 0 1]]) [list [lindex $entry 2] $result]
            }
        }
        for {set case 0} {$case < $case_count} {incr case} {
            set limit [expr {1.1 * $reference($case)}]
            foreach sample [lsort -real -index 0 $samples($case)] {
                lassign $sample time result
                if {![passes $result $limit]} {
                    set high($case) [expr {min($high($case), $time)}]
                    break
                }
                set low($case) $time
                set best($case) $result
            }
        }
    }

    set found {}
    for {set case 0} {$case < $case_count} {incr case} {
        lappend found [dict create setup [dict get $best($case) offset] \
            clock_to_q [dict get $best($case) clock_to_q] reference $reference($case)]
    }
    return [list $found $runs]
}

proc setup::passes {result limit} {
    return [expr {[dict get $result captured] && [dict get $result clock_to_q] <= $limit}]
}

# Jig deck with copies of the ring's clock gate under test
# The loop clock comes from outside the controller, so the jig ramp drives
# every gate's clock pin directly. Each slot is a copy of the gate whose
# enable comes from a copy of the enable's driver cell, loaded as the
# enable net is, and whose output drives the clock pin of one ring
# flip-flop. plan is as for jig_deck, and an empty entry holds the enable
# low.
proc setup::gate_deck {subckts cells ring plan header netlist data_file} {
    variable jig
    dict with jig {}
    set gate [dict get $ring gate]
    if {[dict size $gate] == 0} {
        error "the ring clock does not come from a clock gate"
    }
    set roles [clock_gate $cells [dict get $gate cell]]
    set lines [list "* ring clock gate setup jig" ".include $header" ".include $netlist" "" "Vdd vdd 0 {vdd}"]

    # Clock at the gate pins
    set corners [list {0 0} [list $first_edge 0] [list [expr {$first_edge + $ramp}] "{vdd}"] \
        [list $first_fall "{vdd}"] [list [expr {$first_fall + $ramp}] 0] \
        [list $capture 0] [list [expr {$capture + $ramp}] "{vdd}"]]
    lappend lines "" "Vclock ck 0 [pwl $corners]"

    # Gates under test
    set driver [dict get $gate driver]
    set skip [list [dict get $gate cell] [dict get $roles enable]]
    set probes {ck}
    set slot 0
    foreach entry $plan {
        set pins [list [dict get $roles clock] ck [dict get $roles enable] d$slot [dict get $gate output] q$slot]
        lappend lines "" [instance_line $subckts $cells Xdut$slot [dict get $gate cell] $pins] \
            [instance_line $subckts $cells Xload$slot [dict get $ring flop] [list CLK q$slot]]
        if {[llength $entry] == 0} {
            lappend lines "Vdata$slot d$slot 0 0"
        } else {
            lassign $entry driver_cell edge data_time
            if {$driver_cell ne [dict get $driver cell]} {
                error "the gate enable is driven by [dict get $driver cell], not $driver_cell"
            }
            lappend lines {*}[driven_input $subckts $cells $driver_cell $driver $skip $slot $edge $data_time]
            lappend probes d$slot q$slot
        }
        incr slot
    }

    return [deck_text $lines $probes $data_file]
}

# Clock gate response at the second clock edge in one slot
# A rising enable must pass the pulse, and its delay is returned as the
# clock-to-Q. A falling enable must block it, with the output below a
# tenth of the supply, and returns a delay of zero. The first edge must
# show the old enable.
proc setup::gate_capture {columns slot edge} {
    set times [dict get $columns time]
    set high [trace::maximum [dict get $columns ck]]
    set level [expr {$high / 2.0}]
    set clock_edges [trace::crossings $times [dict get $columns ck] $level rise]
    if {[llength $clock_edges] != 2} {
        error "the jig clock has [llength $clock_edges] rising edges, not 2"
    }
    lassign $clock_edges first clock
    set data_edges [trace::crossings $times [dict get $columns d$slot] $level $edge]
    if {[llength $data_edges] != 1} {
        error "enable of slot $slot has [llength $data_edges] $edge edges, not 1"
    }
    set data [lindex $data_edges 0]

    set output [dict get $columns q$slot]
    set pulses [trace::crossings $times $output $level rise]
    set old_pulse [expr {[llength [trace::between $pulses $first $clock]] > 0}]
    if {$old_pulse != ($edge eq "fall")} {
        error "the gate output of slot $slot does not show the old enable at the first clock edge"
    }
    set result [dict create offset [expr {$clock - $data}]]
    if {$edge eq "rise"} {
        set pulse [trace::next_after $pulses $clock]
        dict set result captured [expr {$pulse ne ""}]
        if {$pulse ne ""} {
            dict set result clock_to_q [expr {$pulse - $clock}]
        }
    } else {
        set peak 0.0
        foreach time $times value $output {
            if {$time > $clock && $value > $peak} {
                set peak $value
            }
        }
        dict set result captured [expr {$peak < 0.1 * $high}]
        dict set result clock_to_q 0.0
    }
    return $result
}

# Gate responses of every planned slot from one jig trace
proc setup::gate_captures {path plan} {
    return [captures $path $plan gate_capture]
}
