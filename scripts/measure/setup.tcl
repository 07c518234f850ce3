# Ring flip-flop and clock gate setup times

package require Tcl 8.6
source [file join [file dirname [info script]] trace.tcl]

namespace eval setup {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Offset search in seconds
    # Twelve halvings of the 3 ns between the early and the late offset
    # leave 0.73 ps.
    variable search {early 2.5e-9 late -0.5e-9 steps 12}

    # Jig decks, their probes and the controller nets that each copies
    # copies maps a net of the controller to the jig node that stands for
    # it. The jig must hold exactly the cells that the netlist has on it.
    variable jigs {
        flop {
            deck benches/setup_flop.sp
            probes {clock ck data d output q}
            copies {units_next_0 d units_0 q ring_clock ck}
        }
        gate {
            deck benches/setup_gate.sp
            probes {clock clkr data enable output ck}
            copies {ring_step enable ring_clock ck}
        }
    }

    # Subcircuit that holds the controller
    variable controller dldo_logic
}

# Subcircuits of a SPICE netlist, each with its ports and instances
# An instance is its name, cell and nets. Parameters are dropped.
proc setup::read_netlist {path} {
    return [parse_netlist [read_text netlist $path]]
}

proc setup::parse_netlist {text} {
    regsub -all {\n\s*\+} $text " " text
    set subckts [dict create]
    set current ""
    foreach line [split $text \n] {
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
        } elseif {$current ne "" && [string match x* $keyword]} {
            dict with subckts $current {
                lappend instances [list [lindex $words 0] [lindex $words end] [lrange $words 1 end-1]]
            }
        }
    }
    return $subckts
}

proc setup::read_text {what path} {
    if {![file exists $path]} {
        error "$what $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Instances of a deck outside any subcircuit
# The title line is dropped, because it may hold any text.
proc setup::deck_instances {path} {
    set lines [lrange [split [read_text "jig deck" $path] \n] 1 end]
    set text ".subckt jig\n[join $lines \n]\n.ends\n"
    return [dict get [parse_netlist $text] jig instances]
}

# Cell counts of the instances on a net, as sorted text
proc setup::cells_on {instances net} {
    set count [dict create]
    foreach instance $instances {
        lassign $instance name cell nodes
        if {[string tolower $net] in [string tolower $nodes]} {
            dict incr count $cell
        }
    }
    return [join [lmap cell [lsort [dict keys $count]] {format "%d %s" [dict get $count $cell] $cell}] ", "]
}

# Check that a jig still copies the controller
# Every copied net must carry the same cells in the jig as in the
# controller, so that a stale jig fails instead of timing another circuit.
proc setup::check_copies {kind deck netlist} {
    variable jigs
    variable controller
    set subckts [read_netlist $netlist]
    if {![dict exists $subckts $controller]} {
        error "netlist $netlist has no subcircuit $controller"
    }
    set circuit [dict get $subckts $controller instances]
    set jig [deck_instances $deck]
    foreach {net node} [dict get $jigs $kind copies] {
        set wanted [cells_on $circuit $net]
        set held [cells_on $jig $node]
        if {$wanted eq ""} {
            error "$controller has no net $net, so the $kind jig [file tail $deck] is stale"
        }
        if {$held ne $wanted} {
            error "the $kind jig [file tail $deck] has $held on $node, but $controller has $wanted on $net"
        }
    }
}

# Deck text from a bench file with includes, parameters and probes
# Relative includes are taken from the project root, and the parameters
# are set last, so that they override the bench's own values.
proc setup::deck {bench includes parameters probes data_file} {
    variable root
    set lines [split [read_text bench $bench] \n]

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
    if {[llength $parameters] > 0} {
        lappend result ".param [join [lmap {name value} $parameters {format %s=%s $name $value}]]"
    }
    lappend result ".control" "save [join [lmap {column node} $probes {format v(%s) $node}]]" "run"
    foreach {column node} $probes {
        lappend result "let $column = v($node)"
    }
    lappend result "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "wrdata $data_file [join [dict keys $probes]]" ".endc" ".end"
    return [join $result \n]\n
}

# Run ngspice on a deck in a folder
# A run fails when ngspice fails or reports an error, or writes no data.
proc setup::simulate {directory name text data_file} {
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

# Work in a run folder with the sign-off start-up settings
# ngspice reads .spiceinit from the working folder, and the decks write
# their data there.
proc setup::prepare {directory} {
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
    cd $directory
}

# Clock and data crossings of a jig trace
# The clock must rise exactly twice, and the data must take the given
# edge exactly once. The offset is the second clock crossing minus the
# data crossing, both at half the clock's peak.
proc setup::edges {path names edge} {
    set columns [trace::read $path [list time {*}[dict values $names]]]
    set times [dict get $columns time]
    set clock [dict get $columns [dict get $names clock]]
    set high [trace::maximum $clock]
    set level [expr {$high / 2.0}]
    set clock_edges [trace::crossings $times $clock $level rise]
    if {[llength $clock_edges] != 2} {
        error "the jig clock has [llength $clock_edges] rising edges, not 2"
    }
    set data_edges [trace::crossings $times [dict get $columns [dict get $names data]] $level $edge]
    if {[llength $data_edges] != 1} {
        error "the jig data has [llength $data_edges] $edge edges, not 1"
    }
    lassign $clock_edges first second
    return [dict create times $times output [dict get $columns [dict get $names output]] \
        high $high level $level first $first clock $second offset [expr {$second - [lindex $data_edges 0]}]]
}

# Flip-flop response at the second clock edge
# Q must hold the old value at the edge. The new value counts as
# captured when Q takes it after the edge, with its clock-to-Q.
proc setup::flop_capture {path names edge} {
    set found [edges $path $names $edge]
    dict with found {}
    set old [expr {$edge eq "rise" ? 0 : 1}]
    if {([trace::value_at $times $output $clock] >= $level) != $old} {
        error "Q does not hold the old value at the capturing clock edge"
    }
    set q_edge [trace::next_after [trace::crossings $times $output $level [expr {$old ? "fall" : "rise"}]] $clock]
    set result [dict create offset $offset captured [expr {$q_edge ne ""}]]
    if {$q_edge ne ""} {
        dict set result clock_to_q [expr {$q_edge - $clock}]
    }
    return $result
}

# Clock gate response at the second clock edge
# The first edge must show the old enable. A rising enable must pass the
# second edge and gives its delay as the clock-to-Q. A falling enable must
# block it, with the output below a tenth of the supply, and gives a delay
# of zero.
proc setup::gate_capture {path names edge} {
    set found [edges $path $names $edge]
    dict with found {}
    set pulses [trace::crossings $times $output $level rise]
    set old_pulse [expr {[llength [trace::between $pulses $first $clock]] > 0}]
    if {$old_pulse != ($edge eq "fall")} {
        error "the gate output does not show the old enable at the first clock edge"
    }
    set result [dict create offset $offset]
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

proc setup::passes {result limit} {
    return [expr {[dict get $result captured] && [dict get $result clock_to_q] <= $limit}]
}

# Setup time by bisection over the offset
# run is a command prefix that takes an offset and returns the response.
# The early offset sets the reference clock-to-Q and must pass, the late
# one must fail, and every step halves the interval between the last pass
# and the last failure. The setup time is the offset measured at the pins
# in the last passing run.
proc setup::bisect {run early late steps} {
    set reference [{*}$run $early]
    if {![dict get $reference captured]} {
        error "the new value is missed even [format %.3g [expr {1e9 * [dict get $reference offset]}]] ns before the clock"
    }
    set limit [expr {1.1 * [dict get $reference clock_to_q]}]
    set missed [{*}$run $late]
    if {[passes $missed $limit]} {
        error "the new value still passes [format %.3g [expr {-1e9 * [dict get $missed offset]}]] ns after the clock"
    }

    set pass $early
    set fail $late
    set best $reference
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($pass + $fail) / 2.0}]
        set result [{*}$run $middle]
        if {[passes $result $limit]} {
            set pass $middle
            set best $result
        } else {
            set fail $middle
        }
    }
    return [dict create setup [dict get $best offset] reference [dict get $reference clock_to_q] \
        interval [expr {abs($pass - $fail)}]]
}

# Response of one jig run at an offset
proc setup::jig_run {kind context edge offset} {
    variable jigs
    variable root
    variable runs
    dict with context {}
    incr runs
    set name ${kind}_$runs
    set jig [dict get $jigs $kind]
    set parameters [list offset [format %.6g $offset] rise [expr {$edge eq "rise"}]]
    set text [deck [file join $root [dict get $jig deck]] [list $header $netlist] $parameters \
        [dict get $jig probes] $name.dat]
    set data [simulate $directory $name $text $name.dat]
    set names [dict create clock clock data data output output]
    return [${kind}_capture $data $names $edge]
}

# Setup times of the flip-flop and the clock gate, both edges each
# Returns kind, then edge, then the bisection's result.
proc setup::measure {directory header netlist} {
    variable jigs
    variable root
    variable search
    variable runs 0
    prepare $directory
    set context [dict create directory $directory header $header netlist $netlist]
    set result {}
    foreach kind {flop gate} {
        check_copies $kind [file join $root [dict get $jigs $kind deck]] $netlist
        foreach edge {rise fall} {
            set found [bisect [list setup::jig_run $kind $context $edge] \
                [dict get $search early] [dict get $search late] [dict get $search steps]]
            trace::say "setup: $kind $edge [format %.4f [expr {1e9 * [dict get $found setup]}]] ns,\
                early clock to output [format %.4f [expr {1e9 * [dict get $found reference]}]] ns"
            dict set result $kind $edge $found
        }
    }
    trace::say "setup: $runs jig runs"
    return $result
}

# Figures in ns of both jigs
proc setup::figures {setups} {
    set result {}
    foreach kind {flop gate} {
        set worst {}
        foreach edge {rise fall} {
            set value [expr {1e9 * [dict get $setups $kind $edge setup]}]
            lappend result tsu_${kind}_${edge}_ns $value
            lappend worst $value
        }
        lappend result tsu_${kind}_ns [trace::maximum $worst]
    }
    return $result
}

proc setup::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

if {[info script] eq $::argv0} {
    trace::run setup {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
            set $name [setup::environment $name]
        }
        setup::figures [setup::measure $SIGNOFF_DIR $SIGNOFF_HEADER $SIGNOFF_NETLIST]
    }
}
