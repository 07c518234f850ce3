# Load step script tests

# step_three.dat has three 1 to 3 mA steps at 1.2, 4.6 and 8.0 us. vout
# carries a 10 mV triangle with a 100 ns period (four 25 ns clocks) and
# drops by 100, 150 and 60 mV. It stays down 100 ns, then ramps over 1 us
# to 1.28 V. Droop is the drop plus the triangle. The one-cycle mean
# follows the ramp 50 ns ahead, so recovery is where the ramp is 30 mV
# below 1.28 V, less 50 ns, which gives 0.775, 0.919231 and 0.40 us.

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
    check_steps [measure step [case_file step_three.dat]] {110 160 70} {0.775 0.919231 0.40}
}

case step.flat_trace {
    set result [measure step [case_file step_flat.dat]]
    check_steps $result {0} {0}
    check {[figure $result droop_mv] eq "0"} "droop_mv printed as [figure $result droop_mv]"
}

case step.falling_clkr_edge {
    # The falling edges read an eight-clock cycle, whose mean follows the
    # ramp 100 ns ahead
    set path [derive step_three.dat step_inverted.dat {clkr {1.8 - $clkr}}]
    check_steps [measure step $path] {110 160 70} {0.725 0.869231 0.35}
}

case step.overshoot {
    # vout mirrored about 1.3 V rises at each step, so only the triangle
    # peak counts as droop and the recovery is unchanged
    set path [derive step_three.dat step_overshoot.dat {vout {2.6 - $vout}}]
    check_steps [measure step $path] {10 10 10} {0.775 0.919231 0.40}
}

case step.late_dip {
    # step_dip.dat recovers to 1.28 V by 2 us, then dips by 0.1 V from 2.5
    # to 2.6 us, before the last 0.6 us ahead of the load's fall at 3.4 us,
    # whose mean is 1.28 V. The one-cycle mean over 100 ns leaves the 30 mV
    # band while the window holds more than 30 ns of the dip, the last time
    # with its start at 2.57 us, so the recovery is 1.37 us. The lowest
    # point is the dip's bottom on the triangle's trough at 2.55 us.
    check_steps [measure step [case_file step_dip.dat]] {130} {1.37}
}

case step.dip_in_final_window {
    # The same dip moved to 2.9 to 3.0 us lies in the last 0.6 us, so the
    # final mean would be read on a moving output
    set path [derive step_dip.dat step_dip_late.dat {vout {$time > 2.5e-6 && $time < 2.6e-6 ? $vout + 0.1 : ($time > 2.9e-6 && $time < 3.0e-6 ? $vout - 0.1 : $vout)}}]
    failed [measure step $path] "*does not settle within 30 mV before its last 0.6 us*"
}

case step.close_after_release {
    # The second step of step_close.dat comes 0.3 us after the first one's
    # load falls, so its pre-step mean would hold the first recovery
    failed [measure step [case_file step_close.dat]] "*step 2 comes less than 0.6 us after the load last fell*"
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
