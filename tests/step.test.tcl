# Load step script tests

# step_three.dat has three 1 to 3 mA steps at 1.2, 4.6 and 8.0 us. vout
# carries a 10 mV triangle with a 200 ns period (four clocks) and drops by
# 100, 150 and 60 mV. It stays down 100 ns, then ramps over 1 us to 1.28 V.
# Droop is the drop plus the triangle. The one-cycle mean follows the ramp
# 100 ns ahead, so recovery is where the ramp is 30 mV below 1.28 V, less
# 100 ns, which gives 0.725, 0.869231 and 0.35 us.

proc check_steps {result droops recoveries} {
    check {[figure $result steps] == [llength $droops]} "steps [figure $result steps]"
    foreach value [figures $result droop_mv] expected $droops {
        near $value $expected 0.01 droop_mv
    }
    foreach value [figures $result recovery_us] expected $recoveries {
        near $value $expected 0.002 recovery_us
    }
}

case step.triangle_and_steps {
    check_steps [measure step [case_file step_three.dat]] {110 160 70} {0.725 0.869231 0.35}
}

case step.flat_trace {
    set result [measure step [case_file step_flat.dat]]
    check_steps $result {0} {0}
    check {[figure $result droop_mv] eq "0"} "droop_mv printed as [figure $result droop_mv]"
}

case step.falling_clkr_edge {
    # The falling edges read an eight-clock cycle, whose mean follows the
    # ramp 200 ns ahead
    set path [derive step_three.dat step_inverted.dat {clkr {1.8 - $clkr}}]
    check_steps [measure step $path] {110 160 70} {0.625 0.769231 0.25}
}

case step.overshoot {
    # vout mirrored about 1.3 V rises at each step, so only the triangle
    # peak counts as droop and the recovery is unchanged
    set path [derive step_three.dat step_overshoot.dat {vout {2.6 - $vout}}]
    check_steps [measure step $path] {10 10 10} {0.725 0.869231 0.35}
}

case step.late_dip {
    # step_dip.dat recovers to 1.28 V by 2 us, then dips by 0.2 V from 2.9
    # to 3.0 us, inside the last microsecond before the load falls at
    # 3.4 us. The final mean is 1.26 V. The one-cycle mean leaves the 30 mV
    # band while the window holds more than 50 ns of the dip, the last time
    # with its start at 2.95 us, so the recovery is 1.75 us. The lowest
    # point is the dip's bottom at 2.9005 us on the triangle's -9.9 mV.
    check_steps [measure step [case_file step_dip.dat]] {229.9} {1.75}
}

case step.close_after_release {
    # The second step of step_close.dat comes 0.6 us after the first one's
    # load falls, so its pre-step mean would hold the first recovery
    failed [measure step [case_file step_close.dat]] "*step 2 comes less than 1 us after the load last fell*"
}

case step.never_settles {
    failed [measure step [case_file step_slow.dat]] "*does not settle*load changes again*"
}

case step.no_step {
    failed [measure step [derive step_flat.dat step_none.dat {iload {1e-3}}]] "*no rising load step*"
}

case step.noise_on_flat_load {
    # A few nA of solver noise on a 1 mA load is no step
    failed [measure step [derive step_flat.dat step_noise.dat {iload {1e-3 + ($time > 2e-6 ? 4e-9 : 0)}}]] "*no rising load step*"
}

case step.missing_column {
    failed [measure step [drop_column step_three.dat step_no_clkr.dat clkr]] "*no column 'clkr'*"
}

case step.garbled_line {
    failed [measure step [replace_line step_three.dat step_garbled.dat 20 " 1.0e-07 1.3e+00 x 0 0"]] "*line 21 *"
}

case step.missing_file {
    failed [measure step [scratch_file step_absent.dat]] "*does not exist*"
}
