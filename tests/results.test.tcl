# Results page tests

# results_spec holds a signoff table of two rows, each at tt and ff_cold.

proc run_results {folder output} {
    set error_file [scratch_file results_stderr.txt]
    set status [catch {exec [info nameofexecutable] [repository scripts results.tcl] "Unit current" "signoff sim" $folder $output 2> $error_file} message]
    set channel [open $error_file r]
    set errors [read $channel]
    close $channel
    return [list $status $errors]
}

proc spec_copy {name} {
    set folder [scratch_file $name]
    file mkdir $folder
    foreach file {table.md values.csv} {
        file copy -force [case_file results_spec/$file] [file join $folder $file]
    }
    return $folder
}

case results.page {
    set output [scratch_file results/page.md]
    lassign [run_results [case_file results_spec] $output] status errors
    check {$status == 0} "failed: $errors"
    set channel [open $output r]
    set text [read $channel]
    close $channel
    check {[string match "# Unit current*" $text]} "title"
    check {[string match "*corners tt, ff_cold.*" $text]} "corners in: $text"
    check {[string match "*on the schematic netlists*" $text]} "netlist"
    check {[regexp {at commit [0-9a-f]{12}} $text]} "commit"
    check {[string match "*| unit_current_high | ff_cold | 0.494303 | mA | schematic |*" $text]} "point"
    check {[string match "*| at most 0.3 | 0.4943 | mA | ff_cold |*missed on the schematic |*" $text]} "row"
    check {[regexp -all {\n\| unit_current_} $text] == 4} "four points"
}

case results.missing_points_fail {
    set folder [spec_copy missing]
    file delete [file join $folder values.csv]
    lassign [run_results $folder [scratch_file missing.md]] status errors
    check {$status != 0} "passed without values.csv"
    check {[string match "*values.csv does not exist*" $errors]} "message $errors"
    check {![file exists [scratch_file missing.md]]} "a page was written"
}

case results.garbled_points_fail {
    set folder [spec_copy garbled]
    set channel [open [file join $folder values.csv] a]
    puts $channel "unit_current_low,tt,0.3x,mA,schematic"
    close $channel
    lassign [run_results $folder [scratch_file garbled.md]] status errors
    check {$status != 0} "passed with a garbled value"
    check {[string match "*0.3x*" $errors]} "message $errors"
}

case results.garbled_rows_fail {
    set folder [spec_copy rows]
    set channel [open [file join $folder table.md] w]
    puts $channel "no table here"
    close $channel
    lassign [run_results $folder [scratch_file rows.md]] status errors
    check {$status != 0} "passed without a row table"
}
