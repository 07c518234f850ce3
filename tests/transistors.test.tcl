# Transistor counter tests

case transistors.known_count {
    set result [measure transistors top [case_file transistors_netlist.spice] [case_file transistors_cells.spice]]
    check {[figure $result logic_transistors] == 14} "logic_transistors [figure $result logic_transistors]"
}

case transistors.one_file {
    set path [scratch_file transistors_joined.spice]
    set channel [open $path w]
    foreach name {transistors_cells.spice transistors_netlist.spice} {
        set source [open [case_file $name]]
        puts $channel [read $source]
        close $source
    }
    close $channel
    set result [measure transistors top $path]
    check {[figure $result logic_transistors] == 14} "logic_transistors [figure $result logic_transistors]"
}

# Write a one-cell top level holding the given body lines
proc small_top {name body} {
    set path [scratch_file $name]
    set channel [open $path w]
    puts $channel ".subckt top A Y\n$body\n.ends top"
    close $channel
    return $path
}

case transistors.unknown_cell {
    set path [small_top transistors_unknown.spice "X1 A 0 0 1 1 Y nokit_inv_1"]
    failed [measure transistors top $path [case_file transistors_cells.spice]] "*nokit_inv_1*"
}

case transistors.garbled_line {
    set path [small_top transistors_garbled.spice "X1 A 0 0 1 1 Y tiny_inv\n%%% A Y"]
    failed [measure transistors top $path [case_file transistors_cells.spice]] "*not understood*"
}

case transistors.missing_top {
    failed [measure transistors nosuch [case_file transistors_netlist.spice] [case_file transistors_cells.spice]] "*nosuch*"
}

case transistors.missing_file {
    failed [measure transistors top [scratch_file none.spice] [case_file transistors_cells.spice]] "*cannot read*"
}
