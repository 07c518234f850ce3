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

proc unmeasured_copy {name status} {
    set folder [scratch_file $name]
    file mkdir $folder
    set channel [open [file join $folder table.md] w]
    puts $channel "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    puts $channel "|---|---|---|---|---|---|---|---|"
    puts $channel "| Output ripple at 1 mA | at most 150 |  | mV |  |  |  | not measured |"
    puts $channel "| Mean output error | at most 80 |  | mV |  |  |  | $status |"
    puts $channel "| Stretch: ripple of 80 mV | at most 80 |  | mV |  |  |  | not measured (stretch) |"
    close $channel
    set channel [open [file join $folder values.csv] w]
    puts $channel "row,where,value,unit,netlist"
    close $channel
    return $folder
}

case results.no_point_page {
    # Every row has a run without a value, so signoff wrote no point, and
    # the page lists the rows and says why it has no points
    set output [scratch_file results/unmeasured.md]
    lassign [run_results [unmeasured_copy unmeasured "not measured"] $output] status errors
    check {$status == 0} "failed: $errors"
    set channel [open $output r]
    set text [read $channel]
    close $channel
    check {[string match "*signoff wrote no point*no corner is covered*" $text]} "note in: $text"
    check {[regexp -all {\n\| [A-Z][a-z]+[^\n]*\| not measured[^|]*\|} $text] == 3} "three rows"
    check {![string match "*## Points*" $text]} "an empty point table"
}

case results.no_point_with_measured_row_fails {
    # A measured row must have its points
    set output [scratch_file results/measured.md]
    lassign [run_results [unmeasured_copy measured "met on the schematic"] $output] status errors
    check {$status != 0} "passed without the points of a measured row"
    check {[string match "*holds no point, but the table has the row*Mean output error*" $errors]} "message $errors"
    check {![file exists $output]} "a page was written"
}
