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
# Relative includes are taken from the project root, slow is set last, so
# that it overrides the deck's own value, and the probes are written as
# columns of timing.dat.
proc timing::circuit_deck {bench includes slow probes} {
    variable root
    set channel [open $bench r]
    set lines [split [read $channel] \n]
    close $channel

    set result [list [lindex $lines 0]]
    foreach path $includes {
        lappend result ".include $path"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            break
        }
        if {[regexp -nocase {^(\s*\.include\s+)(\S+)\s*$} $line -> keyword path] && [file pathtype $path] eq "relative"} {
            set line "$keyword[file join $root $path]"
        }
        lappend result $line
    }
    if {$slow ne ""} {
        lappend result ".param slow=$slow"
    }
    lappend result ".control" "save [join [lmap {column node} $probes {format v(%s) $node}]]" "run"
    foreach {column node} $probes {
        lappend result "let $column = v($node)"
    }
    lappend result "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "wrdata timing.dat [join [dict keys $probes]]" ".endc" ".end"
    return [join $result \n]\n
}

# Registers that end the loop path, as column, net, clock column and kind
# The ring bits come first as d0 to d31, then every other D pin on the
# ring clock or on the clock of the ring's clock gate in netlist order,
# then the gate's enable as e0. The gate's clock must be CLKR.
proc timing::registers {subckts ring} {
    set ring_clock [dict get $ring clock]
    set gate [dict get $ring gate]
    set gate_clock [expr {[dict size $gate] > 0 ? [dict get $gate clock] : ""}]
    if {$gate_clock ne "" && [string tolower $gate_clock] ne "clkr"} {
        error "the ring clock gate is clocked from $gate_clock, not CLKR"
    }
    set result {}
    for {set bit 0} {$bit < 32} {incr bit} {
        lappend result [list d$bit units_next_$bit ckff flop]
    }
    set column 32
    foreach instance [setup::connections $subckts [dict get $ring owner]] {
        lassign $instance name cell pins
        if {![dict exists $pins CLK] || ![dict exists $pins D]} {
            continue
        }
        set net [dict get $pins D]
        if {[regexp {^units_next_[0-9]+$} $net]} {
            continue
        }
        if {[dict get $pins CLK] eq $ring_clock} {
            lappend result [list d$column $net ckff flop]
            incr column
        } elseif {$gate_clock ne "" && [dict get $pins CLK] eq $gate_clock} {
            lappend result [list d$column $net clkr flop]
            incr column
        }
    }
    if {$gate_clock ne ""} {
        lappend result [list e0 [dict get $gate enable] clkr gate]
    }
    return $result
}

# Nodes to save from the whole circuit
proc timing::probes {subckts cells ring prefix} {
    set logic [dict get $ring instance]
    set probes [list clkc $prefix.clkc clkr $prefix.clkr up $prefix.up]
    dict set probes ckff $prefix.$logic.[dict get $ring clock]
    foreach register [registers $subckts $ring] {
        lassign $register column net
        dict set probes $column $prefix.$logic.$net
    }
    return [string tolower $probes]
}

# Endpoints of the loop delay, as loop takes them
proc timing::endpoints {subckts ring} {
    set result {}
    foreach register [registers $subckts $ring] {
        lassign $register column net clock kind
        dict set result $column [dict create clock $clock kind $kind net $net]
    }
    return $result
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

# Run ngspice on a deck in the run folder
# A run fails when ngspice fails or reports an error, or writes no data.
proc timing::simulate {directory name text data_file} {
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    set data [file join $directory $data_file]
    file delete -force $data
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $name.sp, see $name.log"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "ngspice reports an error on $name.sp: [string trim $line]"
        }
    }
    if {![file exists $data]} {
        error "ngspice wrote no $data_file from $name.sp"
    }
    return $data
}

# Captures of one jig run
# kind is jig for the ring flip-flops or gate for the clock gate.
proc timing::jig_run {kind context plan} {
    variable jig_runs
    dict with context {}
    incr jig_runs
    set name ${kind}_$jig_runs
    set text [setup::${kind}_deck $subckts $cells $ring $plan $header $netlist $name.dat]
    set reader [dict get {jig capture gate gate_capture} $kind]
    return [setup::captures [simulate $directory $name $text $name.dat] $plan $reader]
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

    # Mirror the simulator settings of the sign-off runs
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
    cd $directory

    # Find the ring flip-flop, its clock gate and the drivers in the netlist
    set subckts [setup::read_netlist $SIGNOFF_NETLIST]
    set owner [setup::ring_owner $subckts]
    set library [file join $PDK_ROOT sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set kit_cells [lmap cell [setup::cells_in $subckts $owner] {
        if {[dict exists $subckts $cell]} {set cell} else continue
    }]
    set cells [setup::liberty_cells $library $kit_cells]
    set ring [setup::ring $subckts $cells]
    dict set ring instance [instance_of [file join $root spice dldo.spice] dldo $owner]
    trace::say "timing: ring flip-flop [dict get $ring flop], clock driver [lindex [dict get $ring buffer] 0]\
        with [llength [dict get $ring clock_loads]] loads"
    set gate [dict get $ring gate]
    if {[dict size $gate] > 0} {
        trace::say "timing: ring clock gate [dict get $gate instance] ([dict get $gate cell]),\
            enable [dict get $gate enable] from [dict get $gate driver cell]"
    }
    set endpoints [endpoints $subckts $ring]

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
    set deck [circuit_deck $bench $includes $slow [probes $subckts $cells $ring xdut]]
    set trace [simulate $directory timing $deck timing.dat]

    # Search the flip-flop setup time for every D driver and both data edges
    set context [dict create subckts $subckts cells $cells ring $ring header $SIGNOFF_HEADER \
        netlist $SIGNOFF_NETLIST directory $directory]
    set cases {}
    foreach driver [lsort [dict keys [dict get $ring drivers]]] {
        lappend cases [list $driver rise] [list $driver fall]
    }
    variable jig_runs 0
    lassign [setup::search [list timing::jig_run jig $context] $cases [setup::slot_count $ring] \
        [dict get $setup::jig early] [dict get $setup::jig late] [dict get $setup::jig tolerance]] found runs
    set setups [dict create flop {}]
    set clock_to_q {}
    foreach case $cases result $found {
        trace::say "timing: setup [format %.4g [expr {1e9 * [dict get $result setup]}]] ns\
            from [lindex $case 0], D [lindex $case 1], clock to Q [format %.4g [expr {1e9 * [dict get $result reference]}]] ns"
        dict lappend setups flop [dict get $result setup]
        lappend clock_to_q [dict get $result reference]
    }
    trace::say "timing: $runs flip-flop jig runs"

    # Search the clock gate setup time for both enable edges
    if {[dict size $gate] > 0} {
        set driver [dict get $gate driver cell]
        set cases [list [list $driver rise] [list $driver fall]]
        lassign [setup::search [list timing::jig_run gate $context] $cases $setup::gate_slots \
            [dict get $setup::jig early] [dict get $setup::jig late] [dict get $setup::jig tolerance]] found runs
        dict set setups gate {}
        foreach case $cases result $found {
            trace::say "timing: gate setup [format %.4g [expr {1e9 * [dict get $result setup]}]] ns\
                from $driver, enable [lindex $case 1]"
            dict lappend setups gate [dict get $result setup]
        }
        trace::say "timing: $runs gate jig runs"
    }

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
