# Loop timing margin

source [file join [file dirname [info script]] trace.tcl]
source [file join [file dirname [info script]] setup.tcl]

namespace eval timing {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Loop delays from a trace of the whole circuit
# tc is the smallest CLKC to CLKR delay, tdc the largest CLKC to UP delay
# and tdl the largest delay from UP to the last register D change before
# the register clock. Returns those three in seconds with the cycle count.
proc timing::loop {path} {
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
        foreach crossing [trace::crossings $times [dict get $columns $name] $level any] {
            lappend data_edges [list $crossing $name]
        }
    }
    set data_edges [lsort -real -index 0 $data_edges]

    set tc {}
    set tdc {}
    set tdl {}
    set latest {}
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
        set last ""
        for {set item $cursor} {$item < [llength $data_edges]} {incr item} {
            set arrival [lindex $data_edges $item 0]
            if {$arrival >= $capture} {
                break
            }
            if {$arrival > $up} {
                set last [lindex $data_edges $item]
            }
        }
        if {$last eq ""} {
            continue
        }
        lassign $last arrival name
        lappend tdc [expr {$up - $clkc}]
        lappend tdl [expr {$arrival - $up}]
        lappend latest $name
    }

    set cycles [llength $tdl]
    trace::say "timing: [llength $tc] clock edges, $cycles with a decision and a data change"
    if {$cycles < 4} {
        error "only $cycles cycles with both a decision and a data change, at least 4 are needed"
    }
    set worst [lsearch -exact -real $tdl [trace::maximum $tdl]]
    return [dict create tc [trace::minimum $tc] tdc [trace::maximum $tdc] tdl [trace::maximum $tdl] \
        cycles $cycles latest [lindex $latest $worst]]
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

# Nodes to save from the whole circuit
# Every D pin of a flip-flop on the ring clock is a column: the ring bits
# as d0 to d31, then the others in netlist order.
proc timing::probes {subckts cells ring prefix} {
    set probes [list clkc $prefix.clkc clkr $prefix.clkr up $prefix.up]
    set logic [dict get $ring instance]
    dict set probes ckff $prefix.$logic.[dict get $ring clock]
    set others {}
    foreach instance [setup::connections $subckts [dict get $ring owner]] {
        lassign $instance name cell pins
        if {[dict exists $pins CLK] && [dict get $pins CLK] eq [dict get $ring clock] && [dict exists $pins D]} {
            set net [dict get $pins D]
            if {![regexp {^units_next_([0-9]+)$} $net -> bit]} {
                lappend others $net
            }
        }
    }
    for {set bit 0} {$bit < 32} {incr bit} {
        dict set probes d$bit $prefix.$logic.units_next_$bit
    }
    set column 32
    foreach net $others {
        dict set probes d$column $prefix.$logic.$net
        incr column
    }
    return [string tolower $probes]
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
proc timing::jig_run {context plan} {
    variable jig_runs
    dict with context {}
    incr jig_runs
    set name jig_$jig_runs
    set text [setup::jig_deck $subckts $cells $ring $plan $header $netlist $name.dat]
    return [setup::captures [simulate $directory $name $text $name.dat] $plan]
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

    # Find the ring flip-flop and its drivers in the netlist
    set subckts [setup::read_netlist $SIGNOFF_NETLIST]
    set owner [setup::ring_owner $subckts]
    set library [file join $PDK_ROOT sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set kit_cells [lmap cell [setup::cells_in $subckts $owner] {
        if {[dict exists $subckts $cell]} {set cell} else continue
    }]
    set cells [setup::liberty_cells $library $kit_cells]
    set ring [setup::ring $subckts $cells]
    dict set ring instance [instance_of [file join $root spice dldo.spice] dldo $owner]
    trace::say "timing: ring flip-flop [dict get $ring flop], clock buffer [lindex [dict get $ring buffer] 0]\
        with [llength [dict get $ring clock_loads]] loads"

    # Run the whole circuit
    trace::say "timing: whole circuit, slow $slow"
    set bench [file join $root benches timing.sp]
    set channel [open $bench r]
    set kit [kit_definitions [read $channel] $subckts \
        [file join $PDK_ROOT sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    close $channel
    set includes [list $SIGNOFF_HEADER $SIGNOFF_NETLIST]
    if {$kit ne ""} {
        set channel [open [file join $directory kit_cells.spice] w]
        puts -nonewline $channel $kit
        close $channel
        lappend includes [file join $directory kit_cells.spice]
    }
    set text [circuit_deck $bench $includes $slow [probes $subckts $cells $ring xdut]]
    set loop [loop [simulate $directory timing $text timing.dat]]
    trace::say "timing: latest register input [dict get $loop latest]"

    # Search the setup time for every D driver and both data edges
    set context [dict create subckts $subckts cells $cells ring $ring header $SIGNOFF_HEADER \
        netlist $SIGNOFF_NETLIST directory $directory]
    set cases {}
    foreach driver [lsort [dict keys [dict get $ring drivers]]] {
        lappend cases [list $driver rise] [list $driver fall]
    }
    variable jig_runs 0
    lassign [setup::search [list timing::jig_run $context] $cases [setup::slot_count $ring] \
        [dict get $setup::jig early] [dict get $setup::jig late] [dict get $setup::jig tolerance]] found runs
    set tsu {}
    foreach case $cases result $found {
        trace::say "timing: setup [format %.4g [expr {1e9 * [dict get $result setup]}]] ns\
            from [lindex $case 0], D [lindex $case 1], clock to Q [format %.4g [expr {1e9 * [dict get $result reference]}]] ns"
        lappend tsu [dict get $result setup]
    }
    trace::say "timing: $runs jig runs"

    return [figures $loop $tsu]
}

# Figures in ns from the loop delays and every case's setup time
proc timing::figures {loop tsu} {
    set tc_ns [expr {1e9 * [dict get $loop tc]}]
    set tdc_ns [expr {1e9 * [dict get $loop tdc]}]
    set tdl_ns [expr {1e9 * [dict get $loop tdl]}]
    set tsu_ns [expr {1e9 * [trace::maximum $tsu]}]
    set margin [expr {$tc_ns / ($tdc_ns + $tdl_ns + $tsu_ns)}]
    return [list tc_ns $tc_ns tdc_ns $tdc_ns tdl_ns $tdl_ns tsu_ns $tsu_ns tc_margin $margin \
        cycles [dict get $loop cycles]]
}

if {[info script] eq $::argv0} {
    trace::run timing {timing::measure}
}
