# Range sense script tests

# range_ramps.dat checks T[1], then T[0] and T[3], T[3] and T[0], T[2] and
# T[5], T[5] and T[2], T[4] and T[7], T[7] and T[4], then T[6], every tap
# ramped over 1 mV steps against its design VIN. The trip errors of T[0]
# to T[7] are -1.5, 0.5, 2.5, -0.5, 1.5, -2.5, 0.5 and 1.5 mV. Check 3
# repeats T[1] 3 mV from its settled value, which is no change of tap.
# Checks 20 and 60 follow a change at 0.7 and 0.9 mV, and every other
# check lies at most 0.16 mV off. range_order.dat swaps those two.
set trip_errors {-1.5 0.5 2.5 -0.5 1.5 -2.5 0.5 1.5}

proc check_trips {result errors} {
    foreach value [figures $result trip_error_mv] expected $errors tap {0 1 2 3 4 5 6 7} {
        if {$expected eq "nan"} {
            check {$value eq "nan"} "trip_error_mv of T\[$tap\] is $value, expected nan"
            check {[figure $result trip_error_mv_tap$tap] eq "nan"} "trip_error_mv_tap$tap is not nan"
        } else {
            near $value $expected 0.01 "trip_error_mv of T\[$tap\]"
            near [figure $result trip_error_mv_tap$tap] $expected 0.01 trip_error_mv_tap$tap
        }
    }
}

case range_sense.trips_and_settling {
    set result [measure range_sense [case_file range_ramps.dat]]
    check_trips $result $trip_errors
    near [figure $result trip_vin_tap5] 1.7875 1e-6 trip_vin_tap5
    check {[figure $result trip_flips] == 8} "trip_flips [figure $result trip_flips]"
    foreach threshold {0 1 2 3} expected {12 7 6 11} {
        near [figure $result hysteresis_mv_threshold$threshold] $expected 0.01 hysteresis_mv_threshold$threshold
    }
    near [figure $result tap_settle_mv] 0.9 0.001 tap_settle_mv
    near [figure $result divider_ua] 2.0 0.001 divider_ua
}

case range_sense.worst_settling_first {
    near [figure [measure range_sense [case_file range_order.dat]] tap_settle_mv] 0.9 0.001 tap_settle_mv
}

case range_sense.run_folder {
    set folder [scratch_file range_run]
    file mkdir $folder
    file copy -force [case_file range_ramps.dat] [file join $folder range_sense.dat]
    near [figure [measure range_sense -env [list SIGNOFF_DIR $folder]] tap_settle_mv] 0.9 0.001 tap_settle_mv
}

case range_sense.trips_outside_ramp {
    # T[2] is already low at its first check and T[7] never rises
    set result [measure range_sense [case_file range_outside.dat]]
    check_trips $result {-1.5 0.5 nan -0.5 1.5 -2.5 0.5 nan}
    check {[figure $result trip_flips] == 7} "trip_flips [figure $result trip_flips]"
    check {[figure $result hysteresis_mv_threshold1] eq "nan"} "threshold 1 hysteresis is not nan"
    near [figure $result hysteresis_mv_threshold2] 6 0.01 hysteresis_mv_threshold2
}

case range_sense.inverted_vhi {
    set path [derive range_ramps.dat range_inverted.dat {vhi {$vin - $vhi}}]
    check_trips [measure range_sense $path] {nan nan nan nan nan nan nan nan}
}

case range_sense.undecided_vhi {
    set path [derive range_ramps.dat range_half.dat {vhi {$vin / 2.0}}]
    failed [measure range_sense $path] "*VHI is undecided*"
}

case range_sense.no_single_tap {
    set path [derive range_ramps.dat range_between.dat {selected {$selected + 0.5}}]
    failed [measure range_sense $path] "*no single tap*"
}

case range_sense.negative_current {
    set path [derive range_ramps.dat range_negative.dat {idiv {-$idiv}}]
    failed [measure range_sense $path] "*wrong sign*"
}

case range_sense.missing_file {
    failed [measure range_sense [scratch_file range_absent.dat]] "*does not exist*"
}

case range_sense.missing_column {
    failed [measure range_sense [drop_column range_ramps.dat range_no_tapref.dat tapref]] "*no column 'tapref'*"
}

case range_sense.garbled_line {
    failed [measure range_sense [replace_line range_ramps.dat range_garbled.dat 300 " 1.2e-06  1.7e+00"]] "*line 301 *"
}
