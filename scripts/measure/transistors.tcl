#!/usr/bin/env tclsh
# Transistor count of a subcircuit
#
# Usage: tclsh scripts/measure/transistors.tcl TOP NETLIST [NETLIST ...]
# Reads every subcircuit of the files and counts the MOS devices of TOP,
# through every level of instances below it.

proc fail {message} {
    puts stderr "transistors: $message"
    exit 1
}

# Read each subcircuit's devices and instances
proc read_netlist {path} {
    upvar #0 devices devices children children
    set handle [open $path]
    set cell ""
    set previous ""
    while {[gets $handle line] >= 0} {
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            set line "$previous [string range $line 1 end]"
        } elseif {$previous ne ""} {
            parse_line $previous cell $path
        }
        set previous $line
    }
    if {$previous ne ""} { parse_line $previous cell $path }
    close $handle
    if {$cell ne ""} { fail "subcircuit $cell in $path has no .ends" }
}

proc parse_line {line cell_name path} {
    upvar $cell_name cell
    upvar #0 devices devices children children
    if {$line eq "" || [string index $line 0] eq "*"} return
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
        set cell $name
        dict set devices $cell 0
        dict set children $cell {}
        return
    }
    if {[regexp -nocase {^\.ends} $line]} {
        set cell ""
        return
    }
    if {$cell eq ""} return
    if {[regexp -nocase {^[xm]\S*\s.*\ssky130_fd_pr__\S*[np]fet\S*(\s|$)} $line]} {
        dict incr devices $cell
        return
    }
    if {[regexp -nocase {^x} $line]} {
        set words [regexp -all -inline {\S+} $line]
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            set model $word
        }
        dict lappend children $cell $model
        return
    }
    if {[regexp -nocase {^[rcvilbedfgh]} $line] || [regexp {^\.} $line]} return
    fail "line not understood in $path: '$line'"
}

# Count a subcircuit with everything below it
proc count {cell depth} {
    upvar #0 devices devices children children
    if {$depth > 50} { fail "instances nest too deep at $cell" }
    if {![dict exists $devices $cell]} { fail "subcircuit $cell is not defined" }
    set total [dict get $devices $cell]
    foreach child [dict get $children $cell] {
        if {[string match sky130_fd_pr__* $child]} continue
        incr total [count $child [expr {$depth + 1}]]
    }
    return $total
}

set devices [dict create]
set children [dict create]
set top [lindex $argv 0]
set paths [lrange $argv 1 end]
if {$top eq "" || [llength $paths] == 0} { fail "usage: transistors.tcl TOP NETLIST \[NETLIST ...\]" }
foreach path $paths {
    if {![file readable $path]} { fail "cannot read $path" }
    read_netlist $path
}

set total [count $top 0]
if {$total == 0} { fail "subcircuit $top holds no transistors" }
puts "counted the devices below $top"
puts "logic_transistors = $total"
