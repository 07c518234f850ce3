# Steady-state script tests

# In steady_six.dat the decisions run down, up, up, down, up, down at
# 10 MHz. vout is a 20 mV triangle about 1.312 V against a 1.3 V vref, and
# ictrl averages 25 uA. up is low at every falling clkr edge.
#
# Before that, rstn rises at 1 us and vout ramps from 0 to 1.3 V over the
# next 2 us, with the triangle on top. Its 600 ns period fits twice into
# the 1.2 us averaging window, so the trailing mean is the ramp's mean plus
# 12 mV. With a the start of the window after the release, that mean is
# 1.22 V where 0.325 a^2 - 1.3 a + 1.1896 = 0, so a = 1.417169 us and the
# settling time is a + 1.2 = 2.617169 us.
set settle_time 2.617169

proc check_six {result} {
    check {[figure $result decisions] == 150} "decisions [figure $result decisions]"
    check {[figure $result mode] == 2} "mode [figure $result mode]"
    check {[figure $result repeat_clocks] == 6} "repeat_clocks [figure $result repeat_clocks]"
    check {[figure $result period_clocks] == 6} "period_clocks [figure $result period_clocks]"
    near [figure $result ripple_mv] 20 0.01 ripple_mv
    near [figure $result error_mv] 12 0.01 error_mv
    near [figure $result ctrl_ua] 25 0.01 ctrl_ua
    near [figure $result settle_us] $::settle_time 0.002 settle_us
}

case steady.six_clock_sequence {
    check_six [measure steady [case_file steady_six.dat]]
}

case steady.run_folder {
    # The run folder holds registers.dat too
    file copy -force [case_file steady_six.dat] [scratch_file steady.dat]
    file copy -force [case_file registers_clean.dat] [scratch_file registers.dat]
    check_six [measure steady -env [list SIGNOFF_DIR [file dirname [scratch_file steady.dat]]]]
}

case steady.constant_sequence {
    set result [measure steady [case_file steady_stuck.dat] --from 3e-6 --to 6e-6]
    check {[figure $result decisions] == 30} "decisions [figure $result decisions]"
    check {[figure $result mode] == 30} "mode [figure $result mode]"
    check {[figure $result repeat_clocks] == 1} "repeat_clocks [figure $result repeat_clocks]"
    check {[figure $result period_clocks] == 60} "period_clocks [figure $result period_clocks]"
    near [figure $result error_mv] 12 0.01 error_mv
}

case steady.falling_clkr_edge {
    # Sampling at the falling edges reads a constant low sequence
    set path [derive steady_six.dat steady_inverted.dat {clkr {1.8 - $clkr}}]
    set result [measure steady $path]
    check {[figure $result period_clocks] == 300} "period_clocks [figure $result period_clocks]"
}

case steady.vout_below_vref {
    # The mirrored trace comes down from 2.6 V and settles at the same time
    set path [derive steady_six.dat steady_below.dat {vout {2.6 - $vout}}]
    set result [measure steady $path]
    near [figure $result error_mv] 12 0.01 error_mv
    near [figure $result ripple_mv] 20 0.01 ripple_mv
    near [figure $result settle_us] $settle_time 0.002 settle_us
}

case steady.release_after_reset_pulse {
    # rstn falls at 0.5 us and rises at 1 us, only the rise is the release
    set result [measure steady [case_file steady_pulse.dat] --from 3e-6 --to 6e-6]
    near [figure $result settle_us] $settle_time 0.002 settle_us
    check {[figure $result period_clocks] == 6} "period_clocks [figure $result period_clocks]"
}

case steady.inverted_rstn {
    failed [measure steady [derive steady_six.dat steady_rstn_low.dat {rstn {1.8 - $rstn}}]] "*never rises*"
}

case steady.never_settles {
    # A mean 89 mV below vref never enters the 80 mV band
    set path [derive steady_six.dat steady_low.dat {vout {$vout * 1.2 / 1.3}}]
    failed [measure steady $path] "*not within 80 mV*"
}

case steady.settles_at_the_end {
    # Settling 0.54 us before the end leaves too little data to trust
    set path [truncate steady_six.dat steady_short.dat 4.2e-6]
    failed [measure steady $path --from 1e-6 --to 4.1e-6] "*before the end*"
}

case steady.negative_ictrl {
    failed [measure steady [derive steady_six.dat steady_negative.dat {ictrl {-$ictrl}}]] "*wrong sign*"
}

case steady.no_repeat {
    # 30 random decisions have no period, so the period figures are left
    # out and the output figures are still printed
    set result [measure steady [case_file steady_random.dat] --from 3e-6 --to 6e-6]
    check {[string match "*no period, the 30 decisions do not repeat within 15 clocks*" [dict get $result output]]} "log: [dict get $result output]"
    check {![dict exists $result figures period_clocks]} "period_clocks printed"
    check {![dict exists $result figures repeat_clocks]} "repeat_clocks printed"
    foreach name {ripple_mv error_mv ctrl_ua settle_us} {
        check {[string is double -strict [figure $result $name]]} "$name missing"
    }
}

case steady.too_few_decisions {
    failed [measure steady [case_file steady_six.dat] --from 5e-6 --to 6.5e-6] "*only 15 decisions*"
}

case steady.window_past_data {
    failed [measure steady [case_file steady_six.dat] --to 25e-6] "*outside the data*"
}

case steady.bad_option {
    failed [measure steady [case_file steady_six.dat] --from soon] "*number*"
}

case steady.missing_column {
    failed [measure steady [drop_column steady_six.dat steady_no_up.dat up]] "*no column 'up'*"
}

case steady.missing_rstn {
    failed [measure steady [drop_column steady_six.dat steady_no_rstn.dat rstn]] "*no column 'rstn'*"
}

case steady.garbled_line {
    failed [measure steady [replace_line steady_six.dat steady_garbled.dat 400 " 3.99e-06  1.3e+00 1.3e+00"]] "*line 401 *"
}

case steady.missing_file {
    failed [measure steady [scratch_file steady_absent.dat]] "*does not exist*"
}

case steady.no_file_or_folder {
    failed [measure steady] "*SIGNOFF_DIR*"
}
