# Simulation time of the whole circuit

The whole-circuit benches set the length of CI. The regulator has 2,845 transistors (2,594 of them in the controller), 174 kit resistors and 274 capacitors, and every one is evaluated at each Newton iteration unless device bypass skips it. The kit's MOSFET models carry a body resistor network (rbodymod 1), so the matrix has 15,500 equations. Every run below used one ngspice thread on this 8-core machine, with other ngspice runs beside it as stated, and every one is on the schematic. Counts come from `rusage all` after `run`.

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

trtol 7 moves the sixth decision at tt, as the default did before (doc/notes/timestep.md). trtol 5 with vntol 100 uV moves the eleventh, while trtol 5 with vntol 1 mV gives every decision of trtol 3. The orbit in this slice sits between modes 1 and 2 (runs of 10 and 100), where a decision can fall either way with a small overdrive, so the match is evidence for these settings over this slice and no proof for every run.

The decks then ran at trtol 5, vntol 1 mV and abstol 1 nA, which took 0.71 of the time of trtol 3 at tt and 0.67 at ff_cold. Matching decisions proved too weak a test, because a register can still capture the wrong state after a right decision (next section). trtol 3 with vntol 1 mV and abstol 1 nA avoids that, but both decks stay at trtol 5, because at trtol 3 a 20 us steady run takes longer than the 75 minutes that CI can give it, and the step runs 22% longer (Whole runs, below). These slices ran with about ten ngspice runs on the machine, so their wall times are longer than the ones above.

| Corner | Settings | Iterations | Points | Wall time | Decisions |
|---|---|---|---|---|---|
| tt | trtol 3, vntol 1 mV, abstol 1 nA | 53,183 | 11,761 | 638 s | 11110010101010101 |
| tt | trtol 5, vntol 1 mV, abstol 1 nA, gear | 56,514 | 12,647 | 640 s | 11110010101010101 |
| ff_cold | trtol 3, vntol 1 mV, abstol 1 nA | 82,472 | 12,474 | 775 s | 11100100110011010 |
| ff_cold | trtol 5, vntol 1 mV, abstol 1 nA, gear | 84,075 | 13,478 | 769 s | 11100100110011010 |

At tt both give the reference's decisions. At ff_cold they agree with each other but not with the earlier ff_cold rows from the eighth decision on, because the start-up orbit there also sits between modes, so a small difference early in the slice moves every later decision.

## Register errors at trtol 5

At ss_cold the ring lost a unit at a decision. In a 2.9 us slice of the steady deck at trtol 5 (the same deck with the unit gates and controller registers saved), UP rose 2.9 ns before CLKR and the next state of the unit at the tail pointer was high from then on, yet its register cleared at the clock edge. ngspice had stepped 0.53 ns across the CLKR edge, and the register resolved within that one step. Three of the 20 decisions in the slice changed the ring by other than one unit. The loop then took a double up decision to restore the unit, which is the level step seen at ss_cold in CI (doc/notes/loop_orbits.md).

| Settings | Corner | Slice | Decisions | Ring steps not by one unit | Iterations |
|---|---|---|---|---|---|
| trtol 5, vntol 1 mV, abstol 1 nA | ss_cold | 2.9 us | 20 | 3 | 61,696 |
| trtol 3, vntol 1 mV, abstol 1 nA | ss_cold | 2.9 us | 20 | 0 | 69,535 |
| trtol 5, vntol 1 mV, abstol 1 nA | tt | 6.0 us | 52 | 0 | |
| trtol 5, vntol 1 mV, abstol 1 nA, 50 ps step limit | ss_cold | 2.9 us | 20 | 0 | 194,489 |

The ring count was read from the 32 unit gates 1 ns before and 5 ns after each rising CLKR edge. At trtol 3 the ss_cold orbit is a clean two-clock orbit with its samples 32 mV above and 33 mV below VREF. The run with a 50 ps step limit took the same 20 decisions as trtol 3, with every sample of VOUT from 1.5 us on within 2.5 mV of it.

## Device bypass and stray toggles

The decks first moved to ngspice's default vntol and abstol with device bypass kept on, after a pointer register of the first cut toggled with its clock still at vntol 1 mV and abstol 1 nA (design review D23). With the fine count, the marker and every register on the clock tree (commit 48ba96a), a 2 us slice of the steady bench at tt at those settings still showed one stray toggle: fine[1] fell between two time points 0.35 ns apart, about 0.5 ns before CLKR rose, while its clock read 0.00 V at both. The ring clock gate then saw a borrow that the decision had not made, and the ring lost a unit. The same slice was rerun with each of three option sets, and every controller register was checked against its own clock edge and the ring count read 8 ns after every CLKR edge.

| Settings | Time points | Stray toggles | Ring count from the turn | Wall time |
|---|---|---|---|---|
| trtol 3, default tolerances, bypass on | 7,886 | 1 | 16 15 14 9 10 11 12 | 372 s, nearly alone |
| trtol 3, default tolerances, bypass off | 7,927 | 0 | 16 15 14 13 14 13 14 13 | 496 s, three runs side by side |
| trtol 3, vntol 1 mV, abstol 1 nA, bypass off | 7,950 | 0 | 16 15 14 13 14 13 14 | 472 s, three side by side |
| trtol 3, default tolerances, bypass on, 200 ps step limit | 14,208 | 0 | 16 15 14 13 14 13 14 | 546 s, three side by side |

The ring count is in quarter units. The three runs without the stray toggle agree at every CLKR edge, and the bypass run leaves them at the stray toggle. The steady and step decks therefore run with bypass off at the default tolerances (commit ddf4bbf), the settings that D23 names as kept right. The other two sets would need the 20 ps reference comparison first, and neither is clearly faster. Bypass skips a device whose terminal voltages moved less than the tolerances, so a register's internal nodes can be left at a state that the full solution would not reach, which is consistent with a flip that no clock edge explains.

## Device bypass back on

The full run of commit ddf4bbf showed that bypass off costs more than CI can give and still lets registers flip (doc/notes/register_upsets.md). Slices of the steady deck at tt (2.5 us) and of the step deck at tt (0.8 us, fast mode before the first step) then ran eight side by side on the 8 cores, all from the schematic netlist of commit ddf4bbf at trtol 3 and the default vntol and abstol. Times are ngspice's own transient analysis time.

| Deck | Settings | Iterations | Points | Time | Stray toggles |
|---|---|---|---|---|---|
| steady | bypass off (commit ddf4bbf) | 55,953 | 11,574 | 823 s | 0 |
| steady | bypass on | 55,807 | 11,537 | 691 s | 0 |
| steady | bypass on, 500 ps step limit | 59,433 | 13,378 | 734 s | 0 |
| steady | bypass off, 500 ps step limit | 59,410 | 13,402 | 856 s | 0 |
| steady | bypass on, chgtol 1e-15 | | | stopped at 1.08 us after 11 minutes, about 2.2 times bypass on | |
| step | bypass off | 69,148 | 14,773 | 947 s | 0 |
| step | bypass on | 68,719 | 14,671 | 844 s | 0 |
| step | bypass on, chgtol 1e-15 | | | stopped at 0.21 us after 11 minutes, about 3.5 times bypass on | |

Bypass saves 16 % in slow mode and 11 % in fast mode at the same points and iterations. The decisions sampled before each rising CLKR edge from 0.5 us on agree between bypass on and both runs with a 500 ps step limit (111111000010101101 at tt), while bypass off without a limit leaves them from the sixth decision, inside the start-up orbit that sits between modes. In the fast-mode slice bypass on and off take the same 50 decisions. A chgtol of 1e-15, which would let the truncation error see the few femtocoulombs of a flip-flop's internal node, costs two to four times the run time and is out of reach.

The steady and step decks therefore run with bypass on again (commit 0d6a2f8), the setting that design review D23 names beside bypass off, and the stray-toggle rows count every register flip that the solver still makes.

## Why ff_cold is slow

ff_cold takes about 1.6 times the Newton iterations of tt for a similar number of time points. Steady slices of 1.8 us, seven side by side, split the cause:

| Run | Process | VIN | Temperature | Iterations | Points |
|---|---|---|---|---|---|
| ff_cold | ff | 1.98 V | -40 C | 56,838 | 7,593 |
| tt | tt | 1.80 V | 27 C | 32,117 | 6,917 |
| ff, warm | ff | 1.98 V | 27 C | 33,301 | 7,020 |
| ff, cold, 1.8 V | ff | 1.80 V | -40 C | 51,562 | 7,368 |
| tt, cold, 1.98 V | tt | 1.98 V | -40 C | 38,281 | 7,005 |

The low temperature with fast devices is the cause, and the supply is not. The res and cap corner changed no count. The controller alone (CLK, UP from a source, CLKR from the pulse generator, 800 ns) shows the same, with 36,034 iterations at ff_cold against 16,432 at ff and 27 C. Counting between stops on the clock's own corners puts the extra iterations in the first nanosecond after each rising CLK edge, at 12.7 to 14.4 iterations a point against 5.5 to 6.5 at 27 C, when clk_half and the two clock gates switch. Eight copies of one kit cell on CLK give the same picture per cell: a dfrtn_1 takes 60% more iterations at ff_cold than at 27 C, a dlclkp_4 34%, a dlclkp_1 27%, a dfrtp_1 16%, and an inv_1 none. Every cell that showed it holds special_nfet_01v8 devices, and the inverter holds none.

No option removed it. These are iterations of the controller alone at ff_cold over 800 ns:

| Settings | Iterations | Points |
|---|---|---|
| trtol 5, vntol 1 mV, abstol 1 nA (the earlier decks) | 36,034 | 3,765 |
| bypass off | 35,694 | 3,767 |
| default vntol and abstol | 37,120 | 3,781 |
| itl4 30 | 36,034 | 3,765 |
| xmu 0.4 | 35,897 | 3,615 |
| reltol 2e-3 | 30,964 | 3,121 |
| trtol 4 | 30,619 | 3,788 |
| trtol 3 | 29,897 | 4,055 |
| trtol 2 | 29,062 | 4,579 |
| gear | 28,890 | 4,318 |
| step limit 0.25 ns | 39,939 | 5,716 |
| step limit 0.1 ns | 48,102 | 9,880 |
| CLK edges of 500 ps instead of 200 ps | 28,200 | 2,925 |

The slower CLK edge helped the controller alone, but a 2.5 us whole-circuit slice at ff_cold with trtol 3 and 500 ps edges took 89,284 iterations against 82,472 with 200 ps edges, so the bench keeps its 200 ps edges. A 2.5 us slice varies by about 10% in iterations with the decisions it happens to take, so the 9% that trtol 3 saves at ff_cold is no firm figure.

### Which registers carry the extra iterations

A diagnostic, not a design: copies of the kit's register cells with their special_nfet_01v8 and special_pfet_01v8_hvt devices replaced by nfet_01v8 and pfet_01v8_hvt (W 0.36 and 0.39 um raised to 0.42 um, because nfet_01v8 has no model bin at 0.36 um and L 0.15 um) were given to chosen controller registers in a 1.8 us steady slice at ff_cold (the deck of the table above; the five runs of this table side by side, the later runs three at a time). Each row's saving is its difference to the unchanged slice; the savings do not add, as the end of this section shows.

| Registers given plain devices | Iterations | Points |
|---|---|---|
| none | 56,838 | 7,593 |
| all 53 registers and clock gates | 39,753 | 7,127 |
| the three on CLK (clk_half and both clock gates) | 55,437 | 7,635 |
| the three of the twisted ring on clk_half | 48,408 | 7,350 |
| the 33 on the register clock (ring and pointer bit 0) | 54,084 | 7,532 |

The special devices account for 17,085 iterations, 30% of the slice. The three twisted-ring registers together saved 8,430, three times what the 33 ring registers saved, although in slow mode those see a fifth as many clock edges each (10 MHz against 50 MHz). Buffering clk_half with a clkbuf_2 or a clkbuf_4 before the twisted ring, or clk_half, clk_slow and slow_half each with a kit clock buffer, changed the count by less than 1% (56,242, 57,090 and 56,465), so the edge rate at the register clocks is not the cause. Given plain devices one at a time, the three twisted-ring registers saved only 822, 462 and 1,056 iterations, against 8,430 together, so the counts do not add: Newton iterates at a time point until every device has converged, and any register with special devices that switches in the same nanosecond keeps the count up. A saving therefore needs every register event near a CLK edge gone, not one cell type, and the kit cells cannot be changed; the plain-device copies are in no product netlist. The lever left is the cost of each iteration, 64% of it device evaluation: a controller within its own row of 2,000 transistors, against 2,594 now, would take 594 of the 2,845 transistors, about a fifth, out of every iteration (a count, not a timed run).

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
| steady at ss_hot, 1 mA | trtol 3, vntol 1 mV, abstol 1 nA | six to eight | 20 us | 68.5 min |
| step at ss_cold | trtol 3, vntol 1 mV, abstol 1 nA | six to eight | 3.65 us | 57.5 min |

The two runs at trtol 3 gave the figures of CI's runs at trtol 5 within 0.1 mV (ss_hot: period 2 clocks, ripple 66.6 mV, error 11.1 mV; ss_cold: droop 127.1 to 129.7 mV, recovery 0.132 us), at 1.36 and 1.22 times their wall time. The steady runs at tt, ss_cold and ff_cold at trtol 3 had not finished after 70 minutes and were stopped. The 75 minute time-outs of the long benches are the ceiling that CI can give them, because CI runs its four steady and four step runs side by side and must finish within 120 minutes.

## Memory

Each whole-circuit run holds about 1.75 GB (resident size of ngspice on the steady, step and timing decks), and each setup jig of the timing bench about 0.75 GB. While the tt sweep, the crossings, a step run and the option slices ran side by side, thirteen whole-circuit runs and two jigs ran this 24 GB machine out of memory, and the kernel killed two ngspice runs, one of them the first run of the 3.65 us step deck. CI's wave of eight whole-circuit runs needs about 14 GB.

## CI

### The CI run that timed out

The CI run of the previous version, with trtol 3 in the decks and the 5.9 us step deck at a 40 minute time-out, failed after 5,508 s. The steady run at tt had not finished after its 75 minutes, so function_tt and every steady row at every corner gave no value, every step run stopped at 40 minutes, and the spec check alone took 4,851 s. The own comparator_offset row also missed at ff_cold (doc/notes/comparator.md). The cause was the run time of a 20 us deck at trtol 3, about 80 minutes or more with the long runs side by side, which the 2.5 us slice at 9.5 minutes had already put at the ceiling. The fix is the tolerance change above and the shorter step deck with its 0.6 us windows (doc/notes/benches.md), with both long benches at the 75 minute ceiling.

### This version

The whole .ci/run on a clean clone of commit 9edc3f8 with an empty HOME took 5,038 s (84 minutes): the build and tests under a minute, the spec check 4,500 s and the fault run 530 s. The crossings' steady run shared the machine with it for its whole length, so eight CI runs and one other whole-circuit run ran side by side. It ended SIGNOFF FAIL, because the rows that it missed were not yet in signoff/pending; they are now. The ff_cold steady run stopped at its 75 minute ceiling: the 2.5 us slices put ff_cold at 1.56 times the time of tt, and tt took 56.7 minutes, so ff_cold needs about 80 to 90 minutes with the other runs beside it. Its rows stand open with that reason. Why ff_cold needs more iterations is explained above.

### The run of commit 2bda81f

The whole .ci/run on a clean clone of commit 2bda81f with an empty HOME, with nothing else running on the machine, took 4,987 s (83 minutes) and ended SIGNOFF OPEN: the spec check 4,500 s and the fault run 480 s. The steady and step decks were those of commit 9edc3f8, and every figure came out the same. The steady runs took 47.5 minutes at ss_hot, 53.7 at tt and 54.5 at ss_cold, and ff_cold was stopped at 75 minutes again. The step runs took 35.7 minutes at ss_hot, 39.8 at tt, 44.4 at ss_cold and 48.5 at ff_cold.

### The rehearsal of commit ddf4bbf

A full `signoff run signoff/dldo.toml` of commit ddf4bbf (quarter steps, bypass off, default tolerances) ran in a scratch clone whose long-bench time-outs were raised to 200 minutes, so that every run gave its figures. It was not a clean-clone CI run. For most of its length about eleven ngspice runs shared the 8 cores: its own eight long runs, the timing bench, two 20 us ff_cold runs outside CI (at nice 19 from their second minute) and one or two block runs of other work. The whole run took 8,203 s and ended SIGNOFF FAIL, because the timing script of that commit could not read the gated ring clock and the two stray-toggle rows were not yet listed.

| Run | Wall time |
|---|---|
| steady, tt, 20 us | 120.1 min |
| steady, ss_hot, 20 us | 112.2 min |
| steady, ss_cold, 20 us | 129.5 min |
| steady_short, ff_cold, 8 us | 70.3 min |
| step, tt, ss_hot, ss_cold, ff_cold | 82.8, 79.1, 93.4, 102.8 min |

Each long run had roughly three quarters of a core for its first 75 minutes, so alone on a core the 20 us steady run needs about 95 to 110 minutes. That is over the 100 minute ceiling that the steady bench keeps, and CI's wave of eight cannot end within 120 minutes at these settings. Bypass off (D23) costs more than the 1.4 times that the default tolerances cost with bypass (D11), and the ring clocked only on carry and borrow did not win it back. The time-outs stay at 100, 75 and 90 minutes, and the gap stands open in signoff/pending (ci_wall_time).

The two 20 us ff_cold runs beside it (sweep/dldo_sweep.toml, commit ddf4bbf, 1 mA nominal and a 0.97 mA current sink) had taken about 93 minutes of a core each when the sweep bench's 200 minute time-out stopped them, because they had run at nice 19 while the rehearsal held the cores. A 20 us run at ff_cold therefore needs more than 93 minutes of one core at these settings, and should be started alone or at normal priority.

### The clean-clone run of commit 0d6a2f8

The whole .ci/run on a clean clone of commit 0d6a2f8 (bypass on, the decks of the section Device bypass back on) with an empty HOME ran with nothing else on the machine but a few calculations of one core for seconds. The build and tests took under a minute and the spec check 6,020 s. Its verdict was FAIL only for a row of signoff/pending under which nothing failed any more (short_stray_toggles), which was then removed.

| Run | Start | Wall time |
|---|---|---|
| steady, ss_hot, tt, ss_cold, 20 us | 0 min | 73, 80, 89 min |
| step, ss_hot, tt, ss_cold, ff_cold | 0 min | 48, 54, 58, 68 min |
| timing, ss_hot, fast then slow mode | 0 min | 13 and 20 min |
| steady_short, ff_cold, 8 us | 34 min | 44 min |
| timing, tt, ss_cold, ff_cold, both modes | 69 to 79 min | 9 to 25 min each |
| block benches | 49 to 69 min | under a minute to 7 min each |

Every steady figure agrees with the run with bypass off (commit ddf4bbf) within 0.1 mV, apart from start-up at tt (1.68 against 1.59 us) and the stray toggles, and the droops of the step runs within 0.9 mV. The fault run then reran the timing bench at ss_hot for the planted pulse generator fault, which takes about 20 minutes after the spec check, so the whole run would have ended near 122 minutes, and it was stopped. The timing rows gave the reason: each timing job runs a whole-circuit sequence of 5 to 15 minutes and nine flip-flop jig runs of about 50 s each. Two changes followed (commit 1b64303). The fault stands on a tc floor of the pulse generator bench, whose runs take under a minute, and the timing rows come before the block rows in signoff/dldo.toml, so that the timing jobs take the cores that the step runs free first, where in this run they waited behind about 45 block runs.

### The clean-clone run of commit ec207ef

The whole .ci/run on a clean clone of commit ec207ef (the changes above) with an empty HOME took 5,688 s and ended SIGNOFF OPEN: the spec check 5,639 s and the fault run 27 s. Two 20 us ngspice runs and the orbit calculation shared the machine at nice 19. The two ngspice runs got about 4 % of a core each while CI's runs were busy. Every steady, step and timing figure equals that of the run of commit 0d6a2f8. The steady runs ended at 72, 79 and 86 minutes. The timing jobs at tt, ss_cold and ff_cold started at 48 to 69 minutes, as the step runs ended, and the last of them ended at 93 minutes.

### The clean-clone run of commit 84587f0

The whole .ci/run on a clean clone of commit 84587f0 with an empty HOME took 5,819 s and ended SIGNOFF OPEN: the spec check 5,769 s and the fault run 24 s. Three changes since the run of commit ec207ef add work: the offset deck ramps both ways at trtol 3 (about 1.5 minutes a sample against about one), the setup time comes from two short jigs with a bisection (56 runs of about 7 s at each corner), and the comparator noise bench runs at tt and ss_hot (about 7 s each). Short single-core runs of layout work (Magic, KLayout, one ngspice block run at a time) shared the machine. The steady runs ended at 75, 82 and 88 minutes, about two minutes later than before, the step runs at 49 to 70 minutes and the 8 us ff_cold run at 77 minutes. The timing job at ss_hot ran first, as the locked row's, and ended at 11 and 32 minutes; the last timing job, ff_cold in slow mode, ended at 96 minutes and closed the spec check. Every steady, step and block figure equals that of the earlier runs, apart from the offset (now -11.8 mV, met) and tc_margin, 2.805 and 2.081 at ss_hot and 3.309 and 2.320 at ss_cold.
