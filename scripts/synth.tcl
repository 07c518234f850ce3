# Controller synthesis to sky130_fd_sc_hd
yosys -import

set liberty $::env(LIBERTY)
set cell_spice [file join [file dirname [file dirname $liberty]] spice sky130_fd_sc_hd.spice]

# Count the transistors of every kit cell
proc cell_transistors {path} {
    set counts [dict create]
    set handle [open $path]
    set cell ""
    while {[gets $handle line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set cell $name
            dict set counts $cell 0
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set cell ""
        } elseif {$cell ne "" && [regexp -nocase {^x\S*\s.*\ssky130_fd_pr__\S*fet\S*} $line]} {
            dict incr counts $cell
        }
    }
    close $handle
    return $counts
}

# Write a Liberty whose cell areas are transistor counts
# abc and dfflibmap then minimise transistors, which set the simulation
# time, instead of silicon area. Cells with no transistors are kept out.
set counts [cell_transistors $cell_spice]
set handle [open $liberty]
set text [read $handle]
close $handle
set lines {}
set cell ""
set unused {}
foreach line [split $text "\n"] {
    if {[regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> name]} {
        set cell $name
        if {![dict exists $counts $cell] || [dict get $counts $cell] == 0} {
            lappend unused $cell
        }
    } elseif {$cell ne "" && [regexp {^(\s*)area\s*:\s*[0-9.eE+-]+\s*;} $line -> indent]} {
        if {[dict exists $counts $cell] && [dict get $counts $cell] > 0} {
            set line "${indent}area : [dict get $counts $cell].0;"
        }
        set cell ""
    }
    lappend lines $line
}
set counted build/synth/transistor_area.lib
set handle [open $counted w]
puts -nonewline $handle [join $lines "\n"]
close $handle

# Read kit cells and the design
read_liberty -lib $liberty
read_slang rtl/dldo_logic.sv --top dldo_logic

# Map to kit cells for the fewest transistors
# Clock and delay cells, low-power cells and probes are kept out, because
# only plain logic gates belong in the logic cones.
synth -top dldo_logic -flatten
dfflibmap -liberty $counted -dont_use sky130_fd_sc_hd__lpflow_*
set dont_use {}
foreach pattern [concat {lpflow_* probe_* clk* dly* dlygate* dlymetal* buf_* bufbuf_* bufinv_*} $unused] {
    lappend dont_use -dont_use [expr {[string match sky130_fd_sc_hd__* $pattern] ? $pattern : "sky130_fd_sc_hd__$pattern"}]
}
abc -liberty $counted -script "+strash;ifraig;dc2;dc2;strash;dch,-f;map,-a;topo" {*}$dont_use
opt_clean -purge
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Split buses into bits, report and write
splitnets
tee -o build/synth/stat.txt stat -liberty $counted
write_verilog -noattr build/synth/dldo_logic.v
