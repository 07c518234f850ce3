#!/usr/bin/env tclsh
# Upset copy of the gate netlist
#
# Usage: tclsh tests/logic/instrument.tcl NETLIST.v COPY.v REGISTERS.svh
# Writes a copy of the controller's gate netlist in which every register's
# data and clock pass through the testbench's upset_pick, upset_value and
# upset_clock, and an include file that names, reads and flips each
# register in the order of the RTL testbench.

proc fail {message} {
    puts stderr "instrument: $message"
    exit 1
}

lassign $argv netlist_path copy_path include_path
if {$include_path eq ""} {
    fail "usage: instrument.tcl NETLIST.v COPY.v REGISTERS.svh"
}
if {![file readable $netlist_path]} {
    fail "cannot read $netlist_path"
}

# Registers in testbench order, with the net of each output
# The range code drives RANGE_N, so those registers carry the port names.
set registers {clk_half clk_half twist[0] {\twist[0] } twist[1] {\twist[1] } twist[2] {\twist[2] }
    running running slow_sync slow_sync slow_half slow_half phase phase vote vote}
for {set bit 0} {$bit < 4} {incr bit} {
    lappend registers "above\[$bit\]" "RANGE_N\[$bit\]"
}
for {set bit 0} {$bit < 2} {incr bit} {
    lappend registers "fine\[$bit\]" "\\fine\[$bit\] "
}
lappend registers turned turned
foreach {prefix count} {marker 2 units 32} {
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend registers "$prefix\[$bit\]" "\\$prefix\[$bit\] "
    }
}
set index 0
foreach {name net} $registers {
    dict set by_net $net $index
    lappend names $name
    lappend nets $net
    incr index
}

set handle [open $netlist_path]
set text [read $handle]
close $handle

# Route each register's data and clock through the upset controls
set pick dldo_logic_tb.upset_pick
set statements [split $text ";"]
set found 0
set result {}
foreach statement $statements {
    if {[regexp {sky130_fd_sc_hd__(df|dl)[a-z]+_[0-9]+} $statement cell] && ![string match *dlclkp* $cell]} {
        if {![regexp {\.Q\(([^()]*)\)} $statement -> output]} {
            fail "register without a Q pin: [string trim $statement]"
        }
        if {![dict exists $by_net $output]} {
            fail "register on net '$output' is not in the testbench list"
        }
        set number [dict get $by_net $output]
        if {![regsub {\.D\(([^()]*)\)} $statement ".D(($pick == $number) ? dldo_logic_tb.upset_value : \\1)" statement]} {
            fail "register $output has no D pin"
        }
        if {![regsub {\.(CLK|CLK_N|GATE)\(([^()]*)\)} $statement ".\\1(\\2 ^ (($pick == $number) \\&\\& dldo_logic_tb.upset_clock))" statement]} {
            fail "register $output has no clock pin"
        }
        incr found
    }
    lappend result $statement
}
if {$found != [llength $names]} {
    fail "found $found registers, the testbench lists [llength $names]"
}
set handle [open $copy_path w]
puts -nonewline $handle [join $result ";"]
close $handle

# Name, read and flip each register
set handle [open $include_path w]
puts $handle "    function automatic string register_name(input int index);"
puts $handle "        case (index)"
foreach name $names number [lsort -integer [dict values $by_net]] {
    puts $handle "            $number: return \"$name\";"
}
puts $handle "            default: return \"none\";"
puts $handle "        endcase"
puts $handle "    endfunction"
puts $handle ""
puts $handle "    function automatic logic register_value(input int index);"
puts $handle "        case (index)"
foreach net $nets number [lsort -integer [dict values $by_net]] {
    puts $handle "            $number: return dut.$net;"
}
puts $handle "            default: return 1'bx;"
puts $handle "        endcase"
puts $handle "    endfunction"
puts $handle ""
puts $handle "    task automatic flip_register(input int index);"
puts $handle "        upset_value = ~register_value(index);"
puts $handle "        upset_pick = index;"
puts $handle "        #0.05 upset_clock = 1'b1;"
puts $handle "        #0.05 upset_clock = 1'b0;"
puts $handle "        #0.05 upset_pick = -1;"
puts $handle "    endtask"
close $handle
puts "instrument: $found registers routed through the upset controls in $copy_path"
