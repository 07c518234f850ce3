#!/usr/bin/env tclsh
# Controller logic tests in Icarus Verilog
#
# Usage: tclsh tests/logic/run.tcl [TEST ...]
# Runs the reset, function, start-up and upset tests of the testbench on
# the RTL and on the synthesised gate netlist, build/synth/dldo_logic.v,
# which `make logic` writes. The seed is fixed, so every run is the same.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root

set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdk sky130A libs.ref sky130_fd_sc_hd verilog]
set tests [expr {[llength $argv] ? $argv : {reset function startup upset}}]
set build build/logic
set options {-g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s dldo_logic_tb}
set kit [list [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v]]

proc fail {message} {
    puts stderr "logic tests: $message"
    exit 1
}

foreach path [concat $kit rtl/dldo_logic.sv build/synth/dldo_logic.v] {
    if {![file readable $path]} {
        fail "cannot read $path (run make logic first)"
    }
}
file mkdir $build

# Compile the RTL and the instrumented gate netlist
puts "== compiling the RTL and the gate netlist"
if {[catch {exec tclsh tests/logic/instrument.tcl build/synth/dldo_logic.v \
        $build/dldo_logic_upset.v $build/upset_registers.svh} message]} {
    fail $message
}
puts $message
set images [dict create \
    rtl [list $build/rtl.vvp [list rtl/dldo_logic.sv]] \
    gates [list $build/gates.vvp [list -DGATES -I $build $build/dldo_logic_upset.v]]]
dict for {name image} $images {
    lassign $image output sources
    if {[catch {exec iverilog {*}$options -o $output {*}$kit {*}$sources tests/logic/dldo_logic_tb.sv 2>@1} message]} {
        fail "iverilog ($name): $message"
    }
}

# Run every test on both netlists and count the cases
set passed 0
set failed 0
foreach test $tests {
    dict for {name image} $images {
        puts "== $test test on the [expr {$name eq "rtl" ? "RTL" : "gate netlist"}]"
        flush stdout
        set output ""
        if {[catch {exec vvp -n [lindex $image 0] +test=$test} output]} {
            puts $output
            puts "FAIL $name.$test: the simulation did not finish"
            incr failed
            continue
        }
        set counted 0
        foreach line [split $output \n] {
            if {[regexp {^(PASS|FAIL) (\S+)(.*)$} $line -> outcome case rest]} {
                puts "$outcome $name.$case$rest"
                if {$outcome eq "PASS"} { incr passed } else { incr failed }
                incr counted
            } elseif {[string match "  *" $line]} {
                puts $line
            }
        }
        if {$counted == 0} {
            puts "FAIL $name.$test: no case reported"
            incr failed
        }
        flush stdout
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
