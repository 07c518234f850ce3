# Start-up settling time

source [file join [file dirname [info script]] trace.tcl]

proc measure {arguments} {
    set path [dict get [trace::arguments powerup $arguments] path]
    trace::say "powerup: reading $path"
    set columns [trace::read $path {time vout vref rstn}]
    set times [dict get $columns time]
    set end [lindex $times end]
    set width 1.2e-6

    # Find the reset release
    set rstn [dict get $columns rstn]
    set level [expr {[trace::maximum $rstn] / 2.0}]
    set release [lindex [trace::crossings $times $rstn $level rise] 0]
    if {$release eq ""} {
        error "rstn never rises"
    }
    set first [expr {$release + $width}]
    if {$first >= $end} {
        error "less than 1.2 us of data after the reset release"
    }
    set reference [trace::mean_between $columns vref $release $end]

    # Compare the trailing mean with vref
    set instants [trace::instants $times $first $end $width]
    set starts [lmap instant $instants {expr {$instant - $width}}]
    set averages [trace::running_mean $times [dict get $columns vout] $starts $width]
    set settled [trace::settle_time $instants $averages $reference 0.08]
    if {$settled eq ""} {
        error "vout is not within 80 mV of vref at the end of the data"
    }
    if {$end - $settled < $width} {
        error "vout settles only [format %.3g [expr {1e6 * ($end - $settled)}]] us before the end of the data"
    }
    trace::say "powerup: reset released at [format %.4g [expr {1e6 * $release}]] us"
    return [list settle_us [expr {1e6 * ($settled - $release)}]]
}

trace::run powerup {measure $argv}
