# Simulation time of the whole circuit

The whole-circuit benches set the length of CI. The regulator has 2,845 transistors (2,594 of them in the controller), 174 kit resistors and 274 capacitors, and every one is evaluated at each Newton iteration unless device bypass skips it. Every run below used one ngspice thread on this 8-core machine, with other ngspice runs beside it as stated, and every one is on the schematic. Counts come from `rusage all` after `run`.

## Why a run is long

The 100 MHz bench clock sets the time step. ngspice restarts its step at a tenth of the last one after every corner of the pulse source, so the clock alone sets about three time points a nanosecond, whatever the circuit does. Each decision of the StrongARM then needs a run of short steps, so fast mode, with ten decisions for each one in slow mode, costs about three times as much wall time for each microsecond. A clock without corners is no way out (doc/notes/timestep.md).

An iteration took 8.3 ms with the deck alone on the machine (a 0.6 us slice at tt) and 8.2 ms with eight runs side by side (1.2 us slices), so running the long benches side by side costs each of them little. Of that time, device evaluation was 64%, factorisation 16% and the solve 4%.

## Tolerances

The decks first ran at trtol 3 with the default vntol (1 uV) and abstol (1 pA). Eight variants of the steady bench ran side by side as 1.2 us slices, at tt and then at ff_cold, where a run takes about 1.6 times as many iterations.

| Settings | tt iterations | tt time | ff_cold iterations | ff_cold time |
|---|---|---|---|---|
| trtol 3 | 20,708 | 169 s | 29,366 | 238 s |
| trtol 3, repeated | 20,708 | 175 s | | |
| trtol 5 | 18,822 | 156 s | | |
| trtol 3, vntol 10 uV | 20,566 | 162 s | | |
| trtol 3, vntol 100 uV | 20,014 | 159 s | | |
| trtol 3, abstol 100 pA | 20,754 | 152 s | | |
| trtol 5, vntol 100 uV, abstol 100 pA | 18,126 | 136 s | 28,463 | 191 s |
| trtol 4, vntol 100 uV, abstol 100 pA | | | 27,625 | 187 s |
| trtol 5, vntol 100 uV, abstol 1 nA | | | 29,009 | 174 s |
| trtol 5, vntol 1 mV, abstol 1 nA | | | 27,948 | 167 s |
| trtol 7, vntol 100 uV, abstol 100 pA | | | 28,333 | 172 s |
| trtol 7, vntol 1 mV, abstol 1 nA | | | 27,534 | 151 s |

The looser vntol and abstol save little in iterations. They save device evaluations, because bypass compares each terminal voltage and current change against reltol times the value plus vntol or abstol, and a settled logic node sits near 0 V or a rail where vntol and abstol dominate.

## Decisions against the reference

A change of options must leave the comparator's decisions as a reference run with a 20 ps step limit decides them (D2). Each slice below is the steady bench, 1 mA, stopped at 2.5 us (`--at tstop=2.5u`), with about eight ngspice runs on the machine; the reference ran beside twelve others for most of its time. The decisions are UP sampled just before each rising CLKR edge from 0.5 to 2.5 us.

| Corner | Settings | Iterations | Points | Wall time | Decisions |
|---|---|---|---|---|---|
| tt | reference: trtol 3, 20 ps step limit | 386,248 | 128,122 | 5,566 s | 11110010101010101 |
| tt | trtol 3 | 56,725 | 11,751 | 484 s | 11110010101010101 |
| tt | trtol 5, vntol 100 uV, abstol 1 nA | 50,594 | 10,190 | 342 s | 11110010100101100 |
| tt | trtol 5, vntol 1 mV, abstol 1 nA | 49,272 | 10,216 | 346 s | 11110010101010101 |
| tt | trtol 7, vntol 1 mV, abstol 1 nA | 44,281 | 9,007 | 311 s | 11110101010100110 |
| ff_cold | trtol 3 | 87,512 | 12,558 | 803 s | 11100101001101010 |
| ff_cold | trtol 5, vntol 1 mV, abstol 1 nA | 90,277 | 11,395 | 539 s | 11100101001101010 |
| ff_cold | trtol 7, vntol 1 mV, abstol 1 nA | 82,973 | 10,376 | 498 s | 11100101001101010 |

trtol 7 moves the sixth decision at tt, as the default did before (doc/notes/timestep.md). trtol 5 with vntol 100 uV moves the eleventh, while trtol 5 with vntol 1 mV gives every decision of trtol 3. The orbit in this slice sits between modes 1 and 2 (runs of 10 and 100), where a decision can fall either way with a small overdrive, so the match is evidence for these settings over this slice and no proof for every run. The steady and step decks now set trtol 5, vntol 1 mV and abstol 1 nA, which took 0.71 of the time of trtol 3 at tt and 0.67 at ff_cold.

## Whole runs

| Run | Settings | Runs beside it | Simulated | Wall time |
|---|---|---|---|---|
| steady at ss_hot, 1 mA, dlclkp_2 netlist | trtol 3 | six | 20 us | 69.4 min |
| steady at tt, 1 mA, dlclkp_2 netlist | trtol 3 | about seven | 20 us | 84 min |
| steady at tt, 1 mA, in CI | trtol 3 | seven | 20 us | stopped by the 75 minute time-out |
| step at tt, the 8 us deck | trtol 3 | four | 8 us | 95.5 min |
| step at tt, the 5.9 us deck | trtol 3 | seven | 5.9 us | 90 min |
| steady at tt, 1 mA, in CI | trtol 5, vntol 1 mV, abstol 1 nA | eight | 20 us | 56.7 min |
| steady at ss_hot, 1 mA, in CI | same | eight | 20 us | 50.2 min |
| steady at ss_cold, 1 mA, in CI | same | eight | 20 us | 58.9 min |
| steady at ff_cold, 1 mA, in CI | same | eight | 20 us | stopped by the 75 minute time-out |
| steady at ff_res_high, 1 mA, crossings | same | eight, and up to eleven for its first 15 minutes | 20 us | about 83 min |
| step at tt, ss_hot, ss_cold and ff_cold, in CI | same | eight | 3.65 us | 42.4, 40.4, 47.0 and 51.5 min |

The 75 minute time-outs of the long benches are the ceiling that CI can give them, because CI runs its four steady and four step runs side by side and must finish within 120 minutes.

## Memory

Each whole-circuit run holds about 1.75 GB (resident size of ngspice on the steady, step and timing decks), and each setup jig of the timing bench about 0.75 GB. While the tt sweep, the crossings, a step run and the option slices ran side by side, thirteen whole-circuit runs and two jigs ran this 24 GB machine out of memory, and the kernel killed two ngspice runs, one of them the first run of the 3.65 us step deck. CI's wave of eight whole-circuit runs needs about 14 GB.

## CI

### The CI run that timed out

The CI run of the previous version, with trtol 3 in the decks and the 5.9 us step deck at a 40 minute time-out, failed after 5,508 s. The steady run at tt had not finished after its 75 minutes, so function_tt and every steady row at every corner gave no value, every step run stopped at 40 minutes, and the spec check alone took 4,851 s. The own comparator_offset row also missed at ff_cold (doc/notes/comparator.md). The cause was the run time of a 20 us deck at trtol 3, about 80 minutes or more with the long runs side by side, which the 2.5 us slice at 9.5 minutes had already put at the ceiling. The fix is the tolerance change above and the shorter step deck with its 0.6 us windows (doc/notes/benches.md), with both long benches at the 75 minute ceiling.

### This version

The whole .ci/run on a clean clone of commit 9edc3f8 with an empty HOME took 5,038 s (84 minutes): the build and tests under a minute, the spec check 4,500 s and the fault run 530 s. The crossings' steady run shared the machine with it for its whole length, so eight CI runs and one other whole-circuit run ran side by side. It ended SIGNOFF FAIL, because the rows that it missed were not yet in signoff/pending; they are now. The ff_cold steady run stopped at its 75 minute ceiling: the 2.5 us slices put ff_cold at 1.56 times the time of tt, and tt took 56.7 minutes, so ff_cold needs about 80 to 90 minutes with the other runs beside it. Its rows stand open with that reason. A shorter ff_cold run needs fewer Newton iterations a point there (7.9 against 4.8 at tt, from about 1.2 us on, not yet explained; gmin 1e-10, rshunt 1e10 and itl4 20 changed nothing in a 1.8 us slice).
