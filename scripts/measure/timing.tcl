# Loop timing margin

source [file join [file dirname [info script]] trace.tcl]
source [file join [file dirname [info script]] setup.tcl]

namespace eval timing {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Loop delays from a trace of the whole circuit
# endpoints maps each data column to its capture clock column and its
# kind (flop or gate). tc is the smallest CLKC to CLKR delay and tdc the
# largest CLKC to UP delay. Each endpoint's delay is the largest from UP
# to its last change before its capture edge plus window, the smallest
# clock-to-Q of a register. No register output can move a D pin before
# then, so a change in the window is a late arrival and not the next
# state. The ring clock is the ckff column, and every endpoint on it
# must take the decision in at least 4 cycles, of which at least 2 rising
# and 2 falling come after the first falling decision. In slow mode
# those are carries and borrows of the fine count, and every gate
# endpoint must be reached from UP in at least 2 cycles. Returns the
# delays in seconds with the cycle counts.
proc timing::loop {path endpoints {window 0.0} {slow 0}} {
    set clocks {}
    dict for {column entry} $endpoints {
        foreach key {clock kind} {
            if {![dict exists $entry $key]} {
                error "endpoint $column has no $key"
            }
        }
        if {[dict get $entry kind] ni {flop gate}} {
            error "endpoint $column is of unknown kind '[dict get $entry kind]'"
        }
        if {[dict get $entry clock] ni $clocks} {
            lappend clocks [dict get $entry clock]
        }
    }
    for {set bit 0} {$bit < 32} {incr bit} {
        if {![dict exists $endpoints d$bit] || [dict get $endpoints d$bit clock] ne "ckff"} {
            error "ring bit d$bit is not an endpoint on the ring clock ckff"
        }
    }
    set names [lsort -unique [list time clkc clkr up {*}$clocks {*}[dict keys $endpoints]]]
    set header [trace::header $path]
    foreach name $names {
        if {$name ni $header} {
            error "data file $path has no column '$name'"
        }
    }
    set columns [trace::read $path $names]
    set times [dict get $columns time]

    # Find every edge
    set level [expr {[trace::maximum [dict get $columns clkr]] / 2.0}]
    set clkc_edges [trace::crossings $times [dict get $columns clkc] $level rise]
    set clkr_edges [trace::crossings $times [dict get $columns clkr] $level rise]
    set up_rises [trace::crossings $times [dict get $columns up] $level rise]
    set up_edges [trace::crossings $times [dict get $columns up] $level any]
    foreach clock $clocks {
        set capture_edges($clock) [trace::crossings $times [dict get $columns $clock] $level rise]
    }
    dict for {column entry} $endpoints {
        set changes($column) [trace::crossings $times [dict get $columns $column] $level any]
        set delay($column) {}
    }
    set turn [trace::next_after [trace::crossings $times [dict get $columns up] $level fall] [lindex $clkc_edges 0]]

    set tc {}
    set tdc {}
    set ring_cycles 0
    set ring_rising 0
    set ring_falling 0
    set index 0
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

        # Find each endpoint's last change before its capture
        set timed 0
        set ring_timed 0
        dict for {column entry} $endpoints {
            set capture [trace::next_after $capture_edges([dict get $entry clock]) $clkc]
            if {$capture eq "" || $capture >= $next_clkc} {
                continue
            }
            set last [lindex [trace::between $changes($column) $up [expr {$capture + $window}]] end]
            if {$last eq ""} {
                continue
            }
            lappend delay($column) [expr {$last - $up}]
            set timed 1
            if {[dict get $entry clock] eq "ckff"} {
                set ring_timed 1
            }
        }
        if {!$timed} {
            continue
        }
        lappend tdc [expr {$up - $clkc}]
        if {$ring_timed} {
            incr ring_cycles
            if {$turn ne "" && $up > $turn} {
                if {$up in $up_rises} {
                    incr ring_rising
                } else {
                    incr ring_falling
                }
            }
        }
    }

    # Check that the decisions reached the ring and the gate
    trace::say "timing: [llength $tc] clock edges, $ring_cycles with a decision that clocks the ring,\
        $ring_rising rising and $ring_falling falling after the first falling one"
    if {$ring_cycles < 4} {
        error "only $ring_cycles cycles with a decision, a ring clock edge and a data change, at least 4 are needed"
    }
    if {$ring_rising < 2 || $ring_falling < 2} {
        error "only $ring_rising rising and $ring_falling falling decisions after the first falling one\
            clock the ring, at least 2 of each are needed, so the fine count does not both carry and borrow"
    }
    set result [dict create tc [trace::minimum $tc] tdc [trace::maximum $tdc] cycles [llength $tdc] endpoints {}]
    dict for {column entry} $endpoints {
        set count [llength $delay($column)]
        if {$slow && [dict get $entry kind] eq "gate" && $count < 2} {
            error "gate enable $column follows only $count decisions in slow mode, at least 2 are needed"
        }
        set worst [expr {$count > 0 ? [trace::maximum $delay($column)] : ""}]
        dict set result endpoints $column [dict merge $entry [dict create count $count delay $worst]]
    }
    return $result
}

# Deck of the whole circuit from the bench, with the corner and netlists
# slow is set last, so that it overrides the deck's own value, and the
# probes are written as columns of timing.dat.
proc timing::circuit_deck {bench includes slow probes} {
    set parameters [expr {$slow ne "" ? [list slow $slow] : {}}]
    return [setup::deck $bench $includes $parameters $probes timing.dat]
}

# Ring clock, its clock gate and the registers that end the loop path
# The ring clock is the CLK net of the register whose D is units_next_0,
# and it must come from the GCLK pin of a clock gate on CLKR. Registers
# are listed as column, net, clock column, kind and cell: the ring bits
# first as d0 to d31, then every other D pin on the ring clock or on
# CLKR in netlist order, then the gate's enable as e0.
proc timing::controller {subckts} {
    set owner ""
    dict for {name subckt} $subckts {
        foreach instance [dict get $subckt instances] {
            if {"units_next_0" in [lindex $instance 2]} {
                set owner $name
            }
        }
    }
    if {$owner eq ""} {
        error "no subcircuit has a net units_next_0, so the ring is not found"
    }

    # Pins of every kit cell instance
    set instances {}
    foreach instance [dict get $subckts $owner instances] {
        lassign $instance name cell nodes
        if {![dict exists $subckts $cell]} {
            continue
        }
        set ports [dict get $subckts $cell ports]
        if {[llength $ports] != [llength $nodes]} {
            error "$name connects [llength $nodes] nets to the [llength $ports] ports of $cell"
        }
        set pins [dict create]
        foreach port $ports node $nodes {
            dict set pins $port $node
        }
        lappend instances [list $name $cell $pins]
    }

    # Find the ring bits, their clock and its gate
    foreach instance $instances {
        set pins [lindex $instance 2]
        if {[dict exists $pins D] && [regexp {^units_next_([0-9]+)$} [dict get $pins D] -> bit]} {
            if {[info exists ring($bit)]} {
                error "two registers have their D pin on units_next_$bit"
            }
            set ring($bit) $instance
        }
    }
    for {set bit 0} {$bit < 32} {incr bit} {
        if {![info exists ring($bit)]} {
            error "no register has its D pin on units_next_$bit"
        }
        lassign $ring($bit) name cell pins
        if {![dict exists $pins CLK]} {
            error "ring register $name has no CLK pin"
        }
        if {$bit == 0} {
            set clock [dict get $pins CLK]
        } elseif {[dict get $pins CLK] ne $clock} {
            error "ring bits are clocked from both $clock and [dict get $pins CLK]"
        }
    }
    set gates [lmap instance $instances {
        if {[dict exists [lindex $instance 2] GCLK] && [dict get [lindex $instance 2] GCLK] eq $clock} {
            set instance
        } else continue
    }]
    if {[llength $gates] != 1} {
        error "the ring clock $clock comes from [llength $gates] clock gates, not one"
    }
    set gate [lindex $gates 0 2]
    if {[string tolower [dict get $gate CLK]] ne "clkr"} {
        error "the ring clock gate is clocked from [dict get $gate CLK], not CLKR"
    }

    # List the endpoints
    set registers {}
    for {set bit 0} {$bit < 32} {incr bit} {
        lappend registers [list d$bit units_next_$bit ckff flop [lindex $ring($bit) 1]]
    }
    set column 32
    foreach instance $instances {
        lassign $instance name cell pins
        if {![dict exists $pins CLK] || ![dict exists $pins D] || [regexp {^units_next_[0-9]+$} [dict get $pins D]]} {
            continue
        }
        if {[dict get $pins CLK] eq $clock} {
            lappend registers [list d$column [dict get $pins D] ckff flop $cell]
            incr column
        } elseif {[dict get $pins CLK] eq [dict get $gate CLK]} {
            lappend registers [list d$column [dict get $pins D] clkr flop $cell]
            incr column
        }
    }
    lappend registers [list e0 [dict get $gate GATE] clkr gate [lindex $gates 0 1]]
    return [dict create owner $owner clock $clock registers $registers]
}

# Nodes to save from the whole circuit
proc timing::probes {controller prefix} {
    set logic [dict get $controller instance]
    set probes [list clkc $prefix.clkc clkr $prefix.clkr up $prefix.up]
    dict set probes ckff $prefix.$logic.[dict get $controller clock]
    foreach register [dict get $controller registers] {
        lassign $register column net
        dict set probes $column $prefix.$logic.$net
    }
    return [string tolower $probes]
}

# Endpoints of the loop delay, as loop takes them
proc timing::endpoints {controller} {
    set result {}
    foreach register [dict get $controller registers] {
        lassign $register column net clock kind
        dict set result $column [dict create clock $clock kind $kind net $net]
    }
    return $result
}

# Check that every endpoint is of the cell that its jig times
proc timing::check_cells {controller} {
    foreach kind {flop gate} {
        set jig [file join $setup::root [dict get $setup::jigs $kind deck]]
        set cell [lindex [lsearch -inline -index 0 [setup::deck_instances $jig] X$kind] 1]
        foreach register [dict get $controller registers] {
            lassign $register column net clock register_kind register_cell
            if {$register_kind eq $kind && $register_cell ne $cell} {
                error "endpoint $column ($net) is a $register_cell, but the $kind jig times $cell"
            }
        }
    }
}

# Kit cell definitions that a deck uses and the netlist lacks
proc timing::kit_definitions {deck subckts library} {
    set names {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*x\S*\s.*\s(sky130_fd_sc_hd__\w+)\s*$} $line -> cell] && ![dict exists $subckts $cell]} {
            lappend names $cell
        }
    }
    set channel [open $library r]
    set text [read $channel]
    close $channel
    set result ""
    foreach name [lsort -unique $names] {
        set start [string first "\n.subckt $name " $text]
        set stop [string first "\n.ends" $text $start]
        if {$start < 0 || $stop < 0} {
            error "cell $name is not in $library"
        }
        append result [string range $text $start+1 [expr {$stop + 5}]] \n
    }
    return $result
}

# Instance name of a cell inside a subcircuit of a netlist file
proc timing::instance_of {path parent cell} {
    set subckts [setup::read_netlist $path]
    if {![dict exists $subckts $parent]} {
        error "$path has no subcircuit $parent"
    }
    set found [lmap instance [dict get $subckts $parent instances] {
        if {[lindex $instance 1] eq $cell} {lindex $instance 0} else continue
    }]
    if {[llength $found] != 1} {
        error "$parent holds [llength $found] instances of $cell, not one"
    }
    return [string tolower [lindex $found 0]]
}

proc timing::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc timing::measure {} {
    variable root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        set $name [environment $name]
    }
    set slow [expr {[info exists ::env(SIGNOFF_SLOW)] ? $::env(SIGNOFF_SLOW) : ""}]
    set directory $SIGNOFF_DIR
    setup::prepare $directory

    # Find the ring clock, its gate and the endpoints in the netlist
    set subckts [setup::read_netlist $SIGNOFF_NETLIST]
    set controller [controller $subckts]
    check_cells $controller
    dict set controller instance [instance_of [file join $root spice dldo.spice] dldo [dict get $controller owner]]
    trace::say "timing: ring clock [dict get $controller clock],\
        [llength [dict get $controller registers]] endpoints"
    set endpoints [endpoints $controller]

    # Read the speed from the bench unless signoff sets it
    set bench [file join $root benches timing.sp]
    set channel [open $bench r]
    set text [read $channel]
    close $channel
    if {$slow eq "" && ![regexp -line -nocase {^\s*\.param\s+slow\s*=\s*(\S+)\s*$} $text -> slow]} {
        error "benches/timing.sp sets no slow parameter"
    }
    if {![string is double -strict $slow]} {
        error "slow is '$slow', not a number"
    }

    # Find the setup times of the flip-flop and the clock gate
    set found [setup::measure $directory $SIGNOFF_HEADER $SIGNOFF_NETLIST]
    set setups {}
    foreach kind {flop gate} {
        dict set setups $kind [lmap edge {rise fall} {dict get $found $kind $edge setup}]
    }
    set clock_to_q [lmap edge {rise fall} {dict get $found flop $edge reference}]

    # Run the whole circuit
    trace::say "timing: whole circuit, slow $slow"
    set kit [kit_definitions $text $subckts \
        [file join $PDK_ROOT sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    set includes [list $SIGNOFF_HEADER $SIGNOFF_NETLIST]
    if {$kit ne ""} {
        set channel [open [file join $directory kit_cells.spice] w]
        puts -nonewline $channel $kit
        close $channel
        lappend includes [file join $directory kit_cells.spice]
    }
    set deck [circuit_deck $bench $includes $slow [probes $controller xdut]]
    set trace [setup::simulate $directory timing $deck timing.dat]

    # Time every endpoint
    # A D change up to the fastest clock-to-Q after its clock edge counts as
    # a late arrival.
    set window [trace::minimum $clock_to_q]
    set loop [loop $trace $endpoints $window [expr {$slow > 0.5}]]
    set largest [largest $loop $setups]
    dict for {column entry} [dict get $loop endpoints] {
        set name "timing: endpoint $column [dict get $entry net] ([dict get $entry kind], [dict get $entry clock])"
        if {[dict get $entry count] == 0} {
            trace::say "$name, no decision reaches it"
            continue
        }
        set tsu [trace::maximum [dict get $setups [dict get $entry kind]]]
        trace::say "$name, [dict get $entry count] cycles, delay [format %.4g [expr {1e9 * [dict get $entry delay]}]] ns,\
            with setup [format %.4g [expr {1e9 * ([dict get $entry delay] + $tsu)}]] ns"
    }
    trace::say "timing: largest endpoint [dict get $largest column]\
        [dict get $loop endpoints [dict get $largest column] net]"

    return [figures $loop $setups]
}

# Endpoint with the largest delay plus setup
# setups maps each endpoint kind to its setup times, of which the largest
# is taken. Returns the column, its delay and its setup time.
proc timing::largest {loop setups} {
    set best ""
    dict for {column entry} [dict get $loop endpoints] {
        if {[dict get $entry count] == 0} {
            continue
        }
        set kind [dict get $entry kind]
        if {![dict exists $setups $kind] || [llength [dict get $setups $kind]] == 0} {
            error "no setup time for endpoint $column of kind $kind"
        }
        set tsu [trace::maximum [dict get $setups $kind]]
        set sum [expr {[dict get $entry delay] + $tsu}]
        if {$best eq "" || $sum > [dict get $best sum]} {
            set best [dict create column $column delay [dict get $entry delay] tsu $tsu sum $sum]
        }
    }
    if {$best eq ""} {
        error "no endpoint follows a decision"
    }
    return $best
}

# Figures in ns from the loop delays and the setup times
# tdl and tsu are those of the largest endpoint, so that tc_margin is tc
# over tdc + tdl + tsu.
proc timing::figures {loop setups} {
    set largest [largest $loop $setups]
    set tc_ns [expr {1e9 * [dict get $loop tc]}]
    set tdc_ns [expr {1e9 * [dict get $loop tdc]}]
    set tdl_ns [expr {1e9 * [dict get $largest delay]}]
    set tsu_ns [expr {1e9 * [dict get $largest tsu]}]
    set sum_ns [expr {$tdc_ns + $tdl_ns + $tsu_ns}]
    set result [list tc_ns $tc_ns tdc_ns $tdc_ns tdl_ns $tdl_ns tsu_ns $tsu_ns delay_sum_ns $sum_ns \
        tc_margin [expr {$tc_ns / $sum_ns}] cycles [dict get $loop cycles]]
    foreach kind {flop gate} {
        if {[dict exists $setups $kind] && [llength [dict get $setups $kind]] > 0} {
            lappend result tsu_${kind}_ns [expr {1e9 * [trace::maximum [dict get $setups $kind]]}]
        }
    }
    return $result
}

if {[info script] eq $::argv0} {
    trace::run timing {timing::measure}
}
