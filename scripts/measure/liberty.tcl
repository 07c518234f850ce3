# Liberty setup constraints

package require Tcl 8.6

namespace eval liberty {
    variable libraries [dict create]
}

# Kit Liberty file for a process and temperature
proc liberty::file_for {process temperature} {
    if {![string is double -strict $temperature]} {
        error "temperature '$temperature' is not a number"
    }
    switch -- $process {
        tt {
            set corner tt_025C_1v80
        }
        ss {
            set corner [expr {$temperature >= 25 ? "ss_100C_1v60" : "ss_n40C_1v60"}]
        }
        ff {
            set corner [expr {$temperature >= 25 ? "ff_100C_1v95" : "ff_n40C_1v95"}]
        }
        default {
            error "no kit Liberty for process '$process'"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
}

# Load a library once
# Only the header and the cells asked for are parsed, because a full kit
# Liberty is too large to parse in Tcl for every run.
proc liberty::load {path} {
    variable libraries
    if {[dict exists $libraries $path]} {
        return $path
    }
    if {![file exists $path]} {
        error "Liberty file $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set body [string first \{ $text]
    if {$body < 0 || ![regexp -indices -start $body {\mcell\s*\(} $text first_cell]} {
        error "$path holds no Liberty library"
    }
    set header [parse [string range $text $body+1 [lindex $first_cell 0]-1]]
    dict set libraries $path [dict create text $text header $header cells [dict create]]
    return $path
}

# Parsed group of one cell
proc liberty::cell {path name} {
    variable libraries
    load $path
    if {[dict exists $libraries $path cells $name]} {
        return [dict get $libraries $path cells $name]
    }
    set text [dict get $libraries $path text]
    set quoted [regsub -all {[][\\.^$*+?(){}|]} $name {\\&}]
    if {![regexp -indices "\\mcell\\s*\\(\\s*\"?$quoted\"?\\s*\\)" $text found]} {
        error "cell $name is not in $path"
    }
    set start [lindex $found 0]
    if {[regexp -indices -start [lindex $found 1] {\mcell\s*\(} $text next]} {
        set stop [expr {[lindex $next 0] - 1}]
    } else {
        set stop end
    }
    set group [lindex [parse [string range $text $start $stop]] 0]
    dict set libraries $path cells $name $group
    return $group
}

# Library-level simple attribute
proc liberty::attribute {path name} {
    variable libraries
    load $path
    foreach node [dict get $libraries $path header] {
        if {[dict get $node name] eq $name && [dict exists $node value]} {
            return [dict get $node value]
        }
    }
    error "$path has no library attribute $name"
}

# Slew thresholds in percent and the library slew derating
proc liberty::slew_settings {path} {
    set result [dict create derate [attribute $path slew_derate_from_library]]
    foreach edge {rise fall} {
        dict set result lower_$edge [attribute $path slew_lower_threshold_pct_$edge]
        dict set result upper_$edge [attribute $path slew_upper_threshold_pct_$edge]
    }
    return $result
}

# Setup time of a data pin at a clock slew and a data slew, in ns
# The larger of the rise and fall constraints is returned.
proc liberty::setup_time {path cell_name pin_name clock_slew data_slew} {
    if {[attribute $path time_unit] ne "1ns"} {
        error "$path counts time in [attribute $path time_unit], not 1ns"
    }
    set worst ""
    foreach {kind table} [setup_tables $path $cell_name $pin_name] {
        set value [lookup $table $clock_slew $data_slew]
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# Rise and fall setup_rising tables of a pin, each after its kind
proc liberty::setup_tables {path cell_name pin_name} {
    set pin [child [cell $path $cell_name] pin $pin_name]
    set tables {}
    foreach timing [children $pin timing] {
        if {[simple $timing timing_type] ne "setup_rising"} {
            continue
        }
        foreach kind {rise_constraint fall_constraint} {
            foreach group [children $timing $kind] {
                lappend tables $kind [table $path $group]
            }
        }
    }
    if {[llength $tables] == 0} {
        error "pin $pin_name of $cell_name has no setup_rising constraint"
    }
    return $tables
}

# Table with its axes named by the template
proc liberty::table {path group} {
    variable libraries
    set template_name [lindex [dict get $group args] 0]
    set template ""
    foreach node [dict get $libraries $path header] {
        if {[dict get $node name] eq "lu_table_template" && [dict get $node args] eq [list $template_name]} {
            set template $node
        }
    }
    if {$template eq ""} {
        error "table template $template_name is not in $path"
    }

    set result [dict create]
    foreach axis {1 2} {
        set variable [simple $template variable_$axis]
        if {$variable eq ""} {
            continue
        }
        set index [complex $group index_$axis]
        if {$index eq ""} {
            set index [complex $template index_$axis]
        }
        dict lappend result variables $variable
        dict lappend result axes [numbers [lindex $index 0]]
    }
    set values [lmap row [complex $group values] {numbers $row}]
    set axes [dict get $result axes]
    set rows [expr {[llength $axes] == 2 ? [llength [lindex $axes 0]] : 1}]
    if {[llength $values] != $rows || [llength [lindex $values 0]] != [llength [lindex $axes end]]} {
        error "table [dict get $group name] does not match its axes"
    }
    dict set result values $values
    return $result
}

# Bilinear lookup with linear extrapolation beyond the grid
proc liberty::lookup {table clock_slew data_slew} {
    set weights {}
    set positions {}
    foreach variable [dict get $table variables] axis [dict get $table axes] {
        switch -- $variable {
            related_pin_transition {set x $clock_slew}
            constrained_pin_transition {set x $data_slew}
            default {error "unsupported table variable $variable"}
        }
        lassign [bracket $axis $x] position weight
        lappend positions $position
        lappend weights $weight
    }
    set values [dict get $table values]
    if {[llength $positions] == 1} {
        set row [lindex $values 0]
        lassign $positions i
        lassign $weights w
        return [expr {(1 - $w) * [lindex $row $i] + $w * [lindex $row $i+1]}]
    }
    lassign $positions i j
    lassign $weights u v
    set low [lindex $values $i]
    set high [lindex $values $i+1]
    return [expr {(1 - $u) * ((1 - $v) * [lindex $low $j] + $v * [lindex $low $j+1])
        + $u * ((1 - $v) * [lindex $high $j] + $v * [lindex $high $j+1])}]
}

# Grid segment and weight for a point on an axis
proc liberty::bracket {axis x} {
    set last [expr {[llength $axis] - 1}]
    if {$last < 1} {
        error "table axis with a single point"
    }
    set position 0
    while {$position < $last - 1 && $x > [lindex $axis $position+1]} {
        incr position
    }
    set low [lindex $axis $position]
    set high [lindex $axis $position+1]
    return [list $position [expr {($x - $low) / double($high - $low)}]]
}

proc liberty::numbers {text} {
    set result {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            error "'$item' in a Liberty table is not a number"
        }
        lappend result $item
    }
    return $result
}

# Tree access
proc liberty::children {group name} {
    return [lmap node [dict get $group body] {
        if {[dict get $node name] eq $name && [dict exists $node body]} {set node} else continue
    }]
}

proc liberty::child {group name argument} {
    foreach node [children $group $name] {
        if {[dict get $node args] eq [list $argument]} {
            return $node
        }
    }
    error "no $name $argument in [dict get $group name] [dict get $group args]"
}

proc liberty::simple {group name} {
    foreach node [dict get $group body] {
        if {[dict get $node name] eq $name && [dict exists $node value]} {
            return [dict get $node value]
        }
    }
    return ""
}

proc liberty::complex {group name} {
    foreach node [dict get $group body] {
        if {[dict get $node name] eq $name && ![dict exists $node value] && ![dict exists $node body]} {
            return [dict get $node args]
        }
    }
    return ""
}

# Parse Liberty text into nodes
# A node holds name and args, plus value for a simple attribute or body for
# a group. Parsing stops at the end of the text or at an unmatched closing
# brace, such as the one that ends the library after its last cell.
proc liberty::parse {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[{}();:,]|[^\s{}();:,"]+} $text]
    set position 0
    return [statements $tokens position]
}

proc liberty::statements {tokens position_name} {
    upvar 1 $position_name position
    set nodes {}
    set count [llength $tokens]
    while {$position < $count && [lindex $tokens $position] ne "\}"} {
        set name [lindex $tokens $position]
        set mark [lindex $tokens $position+1]
        incr position 2
        if {$mark eq ":"} {
            set words {}
            while {$position < $count && [lindex $tokens $position] ni {; \}}} {
                lappend words [string trim [lindex $tokens $position] \"]
                incr position
            }
            if {[lindex $tokens $position] eq ";"} {
                incr position
            }
            lappend nodes [dict create name $name args {} value [join $words " "]]
        } elseif {$mark eq "("} {
            set args {}
            while {$position < $count && [lindex $tokens $position] ne ")"} {
                set word [lindex $tokens $position]
                if {$word ne ","} {
                    lappend args [string trim $word \"]
                }
                incr position
            }
            incr position
            set node [dict create name $name args $args]
            if {[lindex $tokens $position] eq "\{"} {
                incr position
                dict set node body [statements $tokens position]
                if {[lindex $tokens $position] ne "\}"} {
                    error "group $name $args is not closed"
                }
                incr position
                lappend nodes $node
                continue
            }
            if {[lindex $tokens $position] eq ";"} {
                incr position
            }
            lappend nodes $node
        } else {
            error "unexpected '$mark' after '$name' in Liberty text"
        }
    }
    return $nodes
}
