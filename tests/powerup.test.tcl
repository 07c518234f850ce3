# Power-up script tests

# In powerup_settle.dat rstn rises at 1 us, vout ramps from 0 to 1.3 V over
# the next 2 us and holds, vref is 1.3 V. With a the start of the 1.2 us
# averaging window after the release, the mean is 1.22 V where
# 0.325 a^2 - 1.3 a + 1.204 = 0, so a = 1.456508 us and the settling time
# is a + 1.2 = 2.656508 us.
set settle_time 2.656508

case powerup.known_settling {
    near [figure [measure powerup [case_file powerup_settle.dat]] settle_us] $settle_time 0.002 settle_us
}

case powerup.release_after_reset_pulse {
    # rstn falls at 0.5 us and rises at 1 us, only the rise is the release
    near [figure [measure powerup [case_file powerup_pulse.dat]] settle_us] $settle_time 0.002 settle_us
}

case powerup.inverted_rstn {
    failed [measure powerup [derive powerup_settle.dat powerup_inverted.dat {rstn {1.8 - $rstn}}]] "*never rises*"
}

case powerup.from_above {
    set path [derive powerup_settle.dat powerup_above.dat {vout {2.6 - $vout}}]
    near [figure [measure powerup $path] settle_us] $settle_time 0.002 settle_us
}

case powerup.never_settles {
    set path [derive powerup_settle.dat powerup_low.dat {vout {$vout * 1.2 / 1.3}}]
    failed [measure powerup $path] "*not within 80 mV*"
}

case powerup.settles_at_the_end {
    # Settling 0.54 us before the end leaves too little data to trust
    failed [measure powerup [truncate powerup_settle.dat powerup_short.dat 4.2e-6]] "*before the end*"
}

case powerup.missing_column {
    failed [measure powerup [drop_column powerup_settle.dat powerup_no_rstn.dat rstn]] "*no column 'rstn'*"
}

case powerup.garbled_line {
    failed [measure powerup [replace_line powerup_settle.dat powerup_garbled.dat 300 " 2.99e-06 1.0e+00 1.3e+00 1.8e+00 7"]] "*line 301 *"
}

case powerup.missing_file {
    failed [measure powerup [scratch_file powerup_absent.dat]] "*does not exist*"
}
