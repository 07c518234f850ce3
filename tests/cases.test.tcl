# Generated case tests

case cases.match_generator {
    set folder [scratch_file generated]
    exec [info nameofexecutable] [repository tests cases make_cases.tcl] $folder
    set committed [lsort [lmap path [glob -directory [repository tests cases] *.dat] {file tail $path}]]
    set generated [lsort [lmap path [glob -directory $folder *.dat] {file tail $path}]]
    check {$committed eq $generated} "committed cases $committed, generated $generated"
    foreach name $generated {
        set channel [open [file join $folder $name] r]
        set fresh [read $channel]
        close $channel
        set channel [open [case_file $name] r]
        set stored [read $channel]
        close $channel
        check {$fresh eq $stored} "$name differs from the generator's output, run tests/cases/make_cases.tcl"
    }
}
