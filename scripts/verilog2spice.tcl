#!/usr/bin/env tclsh
# Gate netlist to SPICE
#
# Usage: tclsh scripts/verilog2spice.tcl NETLIST.v CELLS.spice OUT.spice PORTS
# Reads the structural Verilog that Yosys writes after mapping to
# sky130_fd_sc_hd, takes each cell's port order from the kit's SPICE
# library and writes one subcircuit whose supplies are VDDC and VSS.
# PORTS lists the module ports in the order the subcircuit must have.

proc fail {message} {
    puts stderr "verilog2spice: $message"
    exit 1
}

# Flatten a Verilog net reference to a SPICE node name
proc node_name {reference} {
    set reference [string trim $reference]
    if {[regexp {^\\(\S+)$} $reference -> escaped]} {
        set reference $escaped
    }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_$.]*)\[(\d+)\]$} $reference -> base bit]} {
        set node "${base}_$bit"
    } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_$.]*$} $reference]} {
        set node $reference
    } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_$.\[\]]*$} $reference]} {
        # Generate-block nets such as ring_bit[3].free
        set node [string map {[ _ ] {} . _} $reference]
    } else {
        fail "unsupported net reference '$reference'"
    }
    upvar #0 node_sources sources
    if {[dict exists $sources $node] && [dict get $sources $node] ne $reference} {
        fail "nets '$reference' and '[dict get $sources $node]' both map to node $node"
    }
    dict set sources $node $reference
    return $node
}
set node_sources [dict create]

# Read cell port orders from the kit library
proc read_cell_ports {path} {
    set ports [dict create]
    set handle [open $path]
    set previous ""
    while {[gets $handle line] >= 0} {
        if {[regexp {^\+\s*(.*)$} $line -> more] && $previous ne ""} {
            dict lappend ports $previous {*}$more
            continue
        }
        set previous ""
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
            set pins {}
            foreach word $rest {
                if {[string first = $word] >= 0} break
                lappend pins $word
            }
            dict set ports $cell $pins
            set previous $cell
        }
    }
    close $handle
    return $ports
}

lassign $argv verilog_path cells_path out_path wanted_order
if {$wanted_order eq ""} {
    fail "usage: verilog2spice.tcl NETLIST.v CELLS.spice OUT.spice PORTS"
}
foreach path [list $verilog_path $cells_path] {
    if {![file readable $path]} { fail "cannot read $path" }
}

set cell_ports [read_cell_ports $cells_path]
set handle [open $verilog_path]
set text [read $handle]
close $handle

# Strip comments and split into statements
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text
set statements [split $text ";"]

set module ""
set port_order {}
set port_width [dict create]
set instances {}
set aliases [dict create]

foreach statement $statements {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq "" || $statement eq "endmodule"} continue
    if {[regexp {^endmodule\s*(.*)$} $statement -> statement]} {
        set statement [string trim $statement]
        if {$statement eq ""} continue
    }
    if {[regexp {^module (\S+) ?\((.*)\)$} $statement -> module ports]} {
        foreach port [split $ports ,] { lappend port_order [string trim $port] }
        continue
    }
    if {[regexp {^(input|output|inout) (?:\[(\d+):(\d+)\] )?(\S+)$} $statement -> direction msb lsb name]} {
        if {$msb eq ""} {
            dict set port_width $name {}
        } else {
            set bits {}
            for {set bit $msb} {$bit >= $lsb} {incr bit -1} { lappend bits $bit }
            dict set port_width $name $bits
        }
        continue
    }
    if {[regexp {^wire } $statement]} continue
    if {[regexp {^assign (\S+) = (\S+)$} $statement -> left right]} {
        if {[string match *'* $right]} { fail "constant assignment '$statement'" }
        dict set aliases [node_name $left] [node_name $right]
        continue
    }
    # Concatenations on both sides alias bit by bit
    if {[regexp {^assign \{(.*)\} = \{(.*)\}$} $statement -> left right]} {
        set lefts [split [string map {" " ""} $left] ,]
        set rights [split [string map {" " ""} $right] ,]
        if {[llength $lefts] != [llength $rights] || [string match *'* $right]} {
            fail "assignment not understood: '$statement'"
        }
        foreach one $lefts other $rights {
            dict set aliases [node_name $one] [node_name $other]
        }
        continue
    }
    if {[regexp {^(sky130_fd_sc_hd__\S+) (\S+) \((.*)\)$} $statement -> cell name connections]} {
        set pins [dict create]
        foreach {whole pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $connections] {
            if {[string match *'* $net]} { fail "constant on $name.$pin" }
            dict set pins $pin [node_name $net]
        }
        lappend instances [list $cell $name $pins]
        continue
    }
    fail "statement not understood: '$statement'"
}
if {$module eq ""} { fail "no module in $verilog_path" }

# Resolve assign chains to one node per net
proc resolve {node} {
    upvar #0 aliases aliases
    set seen 0
    while {[dict exists $aliases $node]} {
        set node [dict get $aliases $node]
        if {[incr seen] > 1000} { fail "assign loop at $node" }
    }
    return $node
}

# Port nodes in the wanted order, buses from the top bit down
if {[lsort $wanted_order] ne [lsort $port_order]} {
    fail "ports [lsort $port_order] differ from the wanted [lsort $wanted_order]"
}
set port_nodes {}
foreach port $wanted_order {
    if {![dict exists $port_width $port]} { fail "port $port has no direction" }
    set bits [dict get $port_width $port]
    if {$bits eq {}} {
        lappend port_nodes $port
    } else {
        foreach bit $bits { lappend port_nodes "${port}_$bit" }
    }
}

# Output ports driven through an assign keep the port name
set renames [dict create]
foreach port $port_nodes {
    set driver [resolve $port]
    if {$driver ne $port} {
        if {[dict exists $renames $driver]} {
            fail "net $driver drives ports $port and [dict get $renames $driver]"
        }
        if {[lsearch -exact $port_nodes $driver] >= 0} {
            fail "port $port is a copy of port $driver"
        }
        dict set renames $driver $port
    }
}

# Name each anonymous register input after the register's output
# The benches probe these nodes to time the logic ahead of each register.
foreach instance $instances {
    lassign $instance cell name pins
    if {![string match sky130_fd_sc_hd__df* $cell]} continue
    if {![dict exists $pins D] || ![dict exists $pins Q]} continue
    set data [resolve [dict get $pins D]]
    set output [dict get $pins Q]
    if {[regexp {^_\d+_$} $data] && ![dict exists $renames $data]} {
        dict set renames $data "${output}_d"
    }
}

proc final_node {node} {
    upvar #0 renames renames
    set node [resolve $node]
    if {[dict exists $renames $node]} { return [dict get $renames $node] }
    return $node
}

# Write the subcircuit
set out [open $out_path w]
puts $out "* $module, generated by scripts/verilog2spice.tcl from the Yosys netlist; do not edit"
puts $out ".subckt $module VDDC VSS [join $port_nodes { }]"
set transistors 0
foreach instance $instances {
    lassign $instance cell name pins
    if {![dict exists $cell_ports $cell]} { fail "cell $cell is not in $cells_path" }
    set nodes {}
    foreach pin [dict get $cell_ports $cell] {
        switch -- $pin {
            VGND - VNB { lappend nodes VSS }
            VPWR - VPB { lappend nodes VDDC }
            HI - LO {
                # Tie cells may leave one of their two outputs unused
                if {![dict exists $pins $pin]} {
                    lappend nodes "unused_[regsub -all {[^A-Za-z0-9_]} $name {}]_$pin"
                    continue
                }
                lappend nodes [final_node [dict get $pins $pin]]
            }
            default {
                if {![dict exists $pins $pin]} { fail "$name ($cell) leaves pin $pin open" }
                lappend nodes [final_node [dict get $pins $pin]]
            }
        }
    }
    set instance_name [regsub -all {[^A-Za-z0-9_]} [string map {[ _ ] {} . _} $name] {}]
    if {[info exists written($instance_name)]} {
        fail "instances $name and $written($instance_name) both map to X$instance_name"
    }
    set written($instance_name) $name
    puts $out "X$instance_name [join $nodes { }] $cell"
}
puts $out ".ends $module"
close $out
puts "verilog2spice: [llength $instances] cells written to $out_path"
