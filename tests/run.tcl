# Measurement script tests

package require Tcl 8.6

namespace eval harness {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable results {}
    variable scratch ""
}

# Locate project files
proc repository {args} {
    return [file join $harness::root {*}$args]
}

proc case_file {name} {
    return [repository tests cases $name]
}

# Give a path in the run's scratch folder
proc scratch_file {name} {
    if {$harness::scratch eq ""} {
        set harness::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] measure_tests_[pid]]
        file mkdir $harness::scratch
    }
    return [file join $harness::scratch $name]
}

# Write a scratch file
proc write_text {name text} {
    set path [scratch_file $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Define and run one case
proc case {name body} {
    if {[catch {uplevel 1 $body} message]} {
        lappend harness::results [list $name fail $message]
    } else {
        lappend harness::results [list $name pass ""]
    }
    report [lindex $harness::results end]
}

proc skip {name reason} {
    lappend harness::results [list $name skip $reason]
    report [lindex $harness::results end]
}

proc report {result} {
    lassign $result name outcome message
    switch -- $outcome {
        pass {puts "PASS $name"}
        skip {puts "SKIP $name ($message)"}
        fail {puts "FAIL $name: [string map {\n " "} $message]"}
    }
    flush stdout
}

# Check conditions and values
proc check {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

proc near {actual expected tolerance {what value}} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        error "$what is $actual, expected $expected within $tolerance"
    }
}

# Expect an error whose message matches a pattern
proc expect_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error, expected '$pattern'"
    }
    if {![string match $pattern $message]} {
        error "message '$message' does not match '$pattern'"
    }
}

# Run a measurement script and collect what it prints
proc measure {bench args} {
    set environment {}
    if {[lindex $args 0] eq "-env"} {
        set environment [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set saved {}
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    dict for {name value} $environment {
        set ::env($name) $value
    }
    set error_file [scratch_file stderr.txt]
    set code 0
    set status [catch {exec [info nameofexecutable] [repository scripts measure $bench.tcl] {*}$args 2> $error_file} output options]
    dict for {name value} $environment {
        unset ::env($name)
    }
    dict for {name value} $saved {
        set ::env($name) $value
    }
    if {$status} {
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] ne "CHILDSTATUS"} {
            error "could not run $bench.tcl: $output"
        }
        set code [lindex $reason 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }

    set channel [open $error_file r]
    set errors [read $channel]
    close $channel
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return [dict create code $code output $output errors $errors figures $figures]
}

# Single figure of a successful run
proc figure {result name} {
    if {[dict get $result code] != 0} {
        error "script failed: [string trim [dict get $result errors]]"
    }
    if {![dict exists $result figures $name]} {
        error "no figure $name in the output"
    }
    set values [dict get $result figures $name]
    if {[llength $values] != 1} {
        error "figure $name printed [llength $values] times"
    }
    return [lindex $values 0]
}

# Every value printed under a name, in order
proc figures {result name} {
    if {[dict get $result code] != 0} {
        error "script failed: [string trim [dict get $result errors]]"
    }
    if {![dict exists $result figures $name]} {
        error "no figure $name in the output"
    }
    return [dict get $result figures $name]
}

# A failed run exits non-zero, prints no figure and explains itself
proc failed {result {pattern *}} {
    if {[dict get $result code] == 0} {
        error "script passed with [dict get $result figures]"
    }
    if {[dict size [dict get $result figures]] > 0} {
        error "failed script still printed [dict get $result figures]"
    }
    set message [string trim [dict get $result errors]]
    if {$message eq ""} {
        error "failed script printed no message"
    }
    if {[string first = $message] >= 0} {
        error "error message holds an equals sign: $message"
    }
    if {![string match -nocase $pattern $message]} {
        error "message '$message' does not match '$pattern'"
    }
}

# Read a trace as header names and rows
proc load_trace {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return [list [regexp -all -inline {\S+} [lindex $lines 0]] [lrange $lines 1 end]]
}

proc save_trace {path names rows} {
    set channel [open $path w]
    puts $channel [join [lmap name $names {format " %-14s" $name}] ""]
    foreach row $rows {
        puts $channel [join [lmap value $row {format " %.7e " $value}] ""]
    }
    close $channel
    return $path
}

# Copy of a case with columns recomputed
# Each change is a column name and an expression over the row's columns,
# which are visible as variables of the same name.
proc derive {source target changes} {
    lassign [load_trace [case_file $source]] names rows
    set result {}
    foreach row $rows {
        foreach name $names value $row {
            set column($name) $value
        }
        foreach {name expression} $changes {
            set updated($name) [evaluate [array get column] $expression]
        }
        lappend result [lmap name $names {
            if {[info exists updated($name)]} {set updated($name)} else {set column($name)}
        }]
        array unset updated
    }
    return [save_trace [scratch_file $target] $names $result]
}

proc evaluate {values expression} {
    dict with values {}
    return [expr $expression]
}

# Copy of a case without one column
proc drop_column {source target column} {
    lassign [load_trace [case_file $source]] names rows
    set index [lsearch -exact $names $column]
    set rows [lmap row $rows {lreplace $row $index $index}]
    return [save_trace [scratch_file $target] [lreplace $names $index $index] $rows]
}

# Copy of a case with one line replaced by text
proc replace_line {source target number text} {
    set channel [open [case_file $source] r]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open [scratch_file $target] w]
    puts -nonewline $channel [join [lreplace $lines $number $number $text] \n]
    close $channel
    return [scratch_file $target]
}

# Copy of a case cut at a time
proc truncate {source target stop} {
    lassign [load_trace [case_file $source]] names rows
    set rows [lmap row $rows {if {[lindex $row 0] <= $stop} {set row} else break}]
    return [save_trace [scratch_file $target] $names $rows]
}

# Read the known misses, a test name and its reason a line
proc known_misses {} {
    set misses [dict create]
    set path [repository tests known_misses.txt]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

# Run every test file
foreach path [lsort [glob -nocomplain -directory [repository tests] *.test.tcl]] {
    puts "== [file tail $path]"
    if {[catch {source $path} message]} {
        lappend harness::results [list [file rootname [file rootname [file tail $path]]].load fail $message]
        report [lindex $harness::results end]
    }
}
if {$harness::scratch ne ""} {
    file delete -force $harness::scratch
}

# Count the results
set misses [known_misses]
set passed 0
set failed 0
set skipped 0
set blocking 0
foreach result $harness::results {
    lassign $result name outcome
    switch -- $outcome {
        pass {
            incr passed
            if {[dict exists $misses $name]} {
                puts "note: $name is listed as a known miss but passed"
            }
        }
        skip {incr skipped}
        fail {
            incr failed
            if {[dict exists $misses $name]} {
                puts "known miss: $name ([dict get $misses $name])"
            } else {
                incr blocking
            }
        }
    }
}
if {$skipped > 0} {
    puts "$passed passed, $failed failed, $skipped skipped"
} else {
    puts "$passed passed, $failed failed"
}
exit [expr {$blocking > 0}]
