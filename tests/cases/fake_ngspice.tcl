# Stand-in for ngspice in the setup tests
#
# It reads the offset, edge and data file of a jig deck and writes the
# trace of a model flip-flop or clock gate. The clock crosses half the
# supply rising at 1 and 5 ns, and D at the pins trails the deck's offset
# by 0.1 ns. The flip-flop takes the new value above a pin offset m with a
# clock-to-Q of 0.3 ns (1 + a / (offset - m)): m 0.1 ns, a 0.02 ns for a
# rising D and m 0.2 ns, a 0.05 ns for a falling one. The gate passes a
# rising enable from 0.13 ns on with a delay of 0.3 ns, and blocks a
# falling one from 0.21 ns on. FAKE_NGSPICE picks a fault instead: fail,
# error, silent, never (no capture), always (capture at every offset) or
# garbled (a bad line in the trace of the third run).

set high 1.8
set mode [expr {[info exists env(FAKE_NGSPICE)] ? $env(FAKE_NGSPICE) : "model"}]
set channel [open [lindex $argv end] r]
set text [read $channel]
close $channel

# Faults of the simulator itself
switch -- $mode {
    fail {
        puts "fake ngspice: no convergence"
        exit 1
    }
    error {
        puts "Error: fake ngspice could not read the deck"
        exit 0
    }
    silent {
        exit 0
    }
}

# Read the deck
set gate [string match -nocase "*gate*" [lindex [split $text \n] 0]]
set parameters [regexp -all -line -inline {^\.param offset=(\S+) rise=(\S+)$} $text]
lassign [lrange $parameters end-1 end] offset rise
regexp -line {^wrdata (\S+) } $text -> data_file
set pin [expr {$offset + 0.1e-9}]

# Signal corners in seconds and volts
proc edge {from time to} {
    return [list [expr {$time - 0.05e-9}] $from [expr {$time + 0.05e-9}] $to]
}
set clock [list 0 0 {*}[edge 0 1e-9 $high] {*}[edge $high 3e-9 0] {*}[edge 0 5e-9 $high] 8e-9 $high]
set old [expr {$rise ? 0 : $high}]
set new [expr {$rise ? $high : 0}]
set data [list 0 $old {*}[edge $old [expr {5e-9 - $pin}] $new] 8e-9 $new]
if {$gate} {
    set output {0 0}
    if {!$rise} {
        lappend output {*}[edge 0 1.3e-9 $high] {*}[edge $high 3.3e-9 0]
    }
    set passed [expr {$rise ? $pin >= 0.13e-9 : $pin < 0.21e-9}]
    if {$mode eq "never"} {
        set passed [expr {!$rise}]
    } elseif {$mode eq "always"} {
        set passed $rise
    }
    if {$passed} {
        lappend output {*}[edge 0 5.3e-9 $high]
    }
    lappend output 8e-9 [lindex $output end]
} else {
    lassign [expr {$rise ? {0.1e-9 0.02e-9} : {0.2e-9 0.05e-9}}] m a
    set captured [expr {$pin > $m}]
    if {$mode eq "never"} {
        set captured 0
    } elseif {$mode eq "always"} {
        set captured 1
        set m -1e-9
    }
    set output [list 0 $old]
    if {$captured} {
        lappend output {*}[edge $old [expr {5e-9 + 0.3e-9 * (1 + $a / ($pin - $m))}] $new]
    }
    lappend output 8e-9 [lindex $output end]
}

# Value of a corner list at a time
proc value {corners time} {
    foreach {t0 v0} [lrange $corners 0 end-2] {t1 v1} [lrange $corners 2 end] {
        if {$time >= $t0 && $time <= $t1} {
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $corners end]
}

# Write the trace
set times {}
foreach corners [list $clock $data $output] {
    foreach {time level} $corners {
        lappend times $time
    }
}
set channel [open $data_file w]
puts $channel " time clock data output"
set row 0
foreach time [lsort -real -unique $times] {
    incr row
    if {$mode eq "garbled" && $row == 4 && [string match *_3.dat $data_file]} {
        puts $channel " $time 1.8e+00 abc"
        continue
    }
    puts $channel [format " %.9e %.7e %.7e %.7e" $time [value $clock $time] [value $data $time] [value $output $time]]
}
close $channel
