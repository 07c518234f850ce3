Design review
=============

The plan was reviewed against the specification before any circuit was
drawn, and again by reading the cases that a second review raised. Each
row below is a failing case that the review could show, its severity, the
fix that the design carries, and the run or test that covers it. Findings
R1 to R9 come from the first review, C1 to C3 from the second, A1 to A5
from the review of the clock-gate change, D1 to D10 from the review
of the plan after the first cut, with K1 to K7 found while the changes
were built and run, and D11 to D24 from the review of the whole-circuit
runs and the waveforms of the current-sink runs. A row that says "not covered yet" is open and stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - 33 whole-circuit runs of about 20 us put CI past its 120 minute
       limit.
     - blocker
     - One register on CLK (divide by 2, then by 5), saved nodes only,
       explicit bench time-outs, KLU and device bypass in every whole
       circuit deck. A 20 us run still takes about an hour, because the
       breakpoints of the 100 MHz bench clock set several time points a
       nanosecond and the controller is evaluated at each of them, so the
       lock was changed (D1).
     - Timed slice and whole-run wall times in doc/notes/cpu_time.md.
   * - R2
     - A fixed unit spreads 2.7 times in current from ss_hot to ff_cold,
       so mode-2 ripple at ff_cold exceeds 150 mV.
     - blocker
     - Supply-compensated units in five ranges (D4).
     - Own rows unit_current_low and unit_current_high at every corner,
       locked ripple row at every corner.
   * - R3
     - Mode 3 can be sustained at tt and ff_cold at 1 mA, and two samples
       started from reset can miss it.
     - major
     - Auxiliary unit on GAUX, switched from the SR latch, sized at 2.6
       units by the orbit calculation (D10). The steady bench has no load
       kick any more (D1), and the calculation starts every load point from
       96 states.
     - Locked lco_period row at every corner, doc/notes/loop_orbits.md.
   * - R4
     - With all 32 units on (or none) the maj3 ring has no boundary and
       locks.
     - blocker
     - A five-bit tail pointer names the oldest on unit. On a full or
       empty ring the unit at the pointer follows UP directly, so the ring
       always leaves either state. The count saturates at 0 and 32.
     - Logic bench (not built yet, listed in signoff/pending). The 2 us
       controller slice of doc/notes/cpu_time.md showed the tail advancing
       on transistors, which is no test of the full or empty ring.
   * - R5
     - Loop delay from the kit's Liberty is about twice the first budget,
       and a resistor-biased tc does not track it.
     - major
     - Starving bias from a long pfet into a diode nfet, no resistor.
       tc targets from the kit's Liberty.
     - Locked tc_margin row at ss_hot, own rows tc_margin_cold and tc_max.
       The low-res crossing is not run yet.
   * - R6
     - settle_us read on raw VOUT never settles for the ripple.
     - major
     - Trailing 1.2 us average, and a trace that never settles fails.
     - tests/steady.test.tcl (known settling trace, never-settling
       trace). Locked startup row.
   * - R7
     - The droop of one fixed step depends on its phase in the fast limit
       cycle.
     - major
     - Four steps 53 ns apart in one run, each judged. Recovery is averaged
       over one measured limit-cycle period.
     - tests/step.test.tcl, locked droop and recovery rows.
   * - R8
     - A model run from reset shows one orbit where the predictor gives
       the highest mode.
     - major
     - The model's mode is the highest over a fixed set of kicks and
       start states.
     - Not built yet (model and predictor), listed in signoff/pending.
   * - R9
     - Nine flip-flops on the 100 MHz clock use the whole controller
       current budget.
     - major
     - One flip-flop and one clock gate on CLK.
     - Locked controller_current row.
   * - C1
     - A late decision splits between the ring and its marker and locks the
       regulator off or fully on.
     - major
     - The pointer only chooses which unit moves when the ring is full or
       empty, and any pointer value names a valid unit, so a split leaves
       at worst a restart one unit away and never a lock.
     - Logic bench with every mix of old and new UP on ring and pointer
       (not built yet, listed in signoff/pending).
   * - C2
     - A six-clock orbit (down, up, up, down, up, down) has a longest run of
       two, so a period read from runs passes at four clocks.
     - major
     - period_clocks is the larger of the repeat distance of the decisions
       and twice the longest run, and a window with no repeat fails.
     - tests/steady.test.tcl (six-clock sequence, constant sequence).
   * - C3
     - At 1.98 V with the high capacitor, a half-size auxiliary unit still
       allows mode 3.
     - major
     - The auxiliary unit at 2.6 units (D10) holds mode 1 in the orbit
       calculation. The transistors are run at that crossing.
     - Steady run at ff, 1.98 V, -40 C with high res and cap in
       doc/results/crossings.md.
   * - A1
     - The slow loop clock, made by a second clock gate and an OR gate from
       the divider, rose 1.2 ns after the CLK edge, where the simulator's
       step had grown enough to resolve the StrongARM wrongly. The two-gate
       switch also needed break-before-make enables.
     - major
     - One clock gate on CLK passes every pulse in fast mode and one pulse
       in ten in slow mode, so both speeds give the comparator and the
       pulse generator the same 5 ns pulse, aligned to a CLK edge. The
       change was read against the plan by a reviewer who had no part in
       it.
     - doc/notes/timestep.md. Locked tc_margin row in both speeds and the
       steady rows.
   * - A2
     - With the single gate, the CLKR pulse in slow mode is the CLK high
       time less tc, so a CLK below 42% duty at ss_cold leaves less than
       1 ns to clock the ring.
     - minor
     - The minimum CLK high time of 4.2 ns is given in the port table.
     - Own register_clock_pulse row at every corner. The 45% duty run at
       ss_cold is not run yet, listed in signoff/pending.
   * - A3
     - The pulse generator's starving current flows through its reset
       device while CLKC is low, now 95% of a slow period, which raises its
       current to an estimated 7.2 uA at tt against its 8 uA line.
     - minor
     - None yet. The block bench drives the new waveform.
     - Locked controller_current row (open with the 20 us rows).
   * - A4
     - During power-up the register is not clocked until tc falls below the
       5 ns pulse, near 1.4 V at tt.
     - minor
     - None needed while the start-up row holds. The register holds its
       reset state until then.
     - Locked startup row (open with the 20 us rows).
   * - A5
     - The synchronised reset drove 40 loads from one dfrtp_1, with a
       1.68 ns slew against the 1.5 ns Liberty limit at ss_100C_1v60.
     - minor
     - A buf_4 drives the ring and pointer resets and the auxiliary gate.
     - OpenROAD flow (not built yet).
   * - D1
     - The first lock asked for 32 whole-circuit runs of about an hour,
       far past CI's 120 minutes.
     - blocker
     - CI holds one wave of long runs: four 20 us steady runs at 1 mA, one a
       corner, and four step runs. Start-up is read from the steady run.
       The regulation row over 0.2 to 5 mA with mismatch is run by
       ``make sweep`` outside CI.
     - CI's wall time in the README and doc/notes/cpu_time.md.
       doc/results/sweep.md from the sweep at tt.
   * - D2
     - Cheaper simulator settings resolved the StrongARM wrongly or let the
       divider miscount.
     - blocker
     - Every whole-circuit deck keeps the pulse clock's breakpoints, KLU
       and bypass. The steady and step decks set trtol 3, vntol 1 mV and
       abstol 1 nA, which gave the reference's decisions and kept the ring
       right at ss_cold. trtol 5 with the same vntol and abstol gave the
       reference's decisions at tt but let a ring register capture the
       wrong state at ss_cold (K7).
     - The comparison of decision sequences against a 20 ps step limit over
       a 2.5 us slice at tt, and the ring count at every decision of a
       2.9 us slice at ss_cold, in doc/notes/cpu_time.md.
   * - D3
     - The controller budget does not hold, and two waves of long runs
       overrun CI.
     - blocker
     - One wave of long runs. The controller was rebuilt as lean as its
       function allows (doc/notes/controller.md) and still counts 2,594
       transistors against 2,000, with a floor near 2,460 from the kit's
       registers. Long bench time-outs set from the timed slice.
     - Own logic_transistors row, open in signoff/pending. The timed slice
       in doc/notes/cpu_time.md.
   * - D4
     - Two or three supply ranges cannot hold the unit current between
       0.165 and 0.30 mA.
     - major
     - Five ranges (four thresholds with 10 mV of hysteresis), each unit
       with four range legs behind their own series pfets, and one range
       comparator stepped over eight divider taps
       (doc/notes/supply_compensation.md).
     - unit_current bench over every code and the full width of its range,
       20 mV offset included, own rows unit_current_low and
       unit_current_high at every corner.
   * - D5
     - Fixed supply points in a sweep miss the unit-current peaks.
     - major
     - Own steady rows of the release sweep at the peak below the top
       rising threshold (ff_cold, 1.86 V) and at the trough above the top
       falling threshold (ss_hot, 5 mA, 1.86 V reached from 1.98 V). The
       overall peak lies at 1.98 V, which CI's ff_cold run covers.
     - sweep/dldo_sweep.toml, not run at ff_cold and ss_hot yet (listed).
   * - D6
     - Two step instants at a fixed spacing sample the droop at random
       phases.
     - major
     - Each step is started by a bench-side trigger on UP, the first on a
       rising and the second on a falling edge, half an orbit apart.
       The model's phase sweep comes with the model.
     - Locked droop and recovery rows at every corner,
       tests/step.test.tcl.
   * - D7
     - A 65 mV nominal row and a 15 mV offset leave nothing for the
       estimate of a 30-sample sigma.
     - minor
     - Own nominal_error row of 60 mV at every corner. The offset bench ran
       at all four corners, and CI samples it at ff_cold, where it reaches
       furthest from zero.
     - doc/notes/comparator.md, doc/results/crossings.md, own
       comparator_offset row.
   * - D8
     - The flip-flop setup came from a Liberty table at the wrong
       temperature and supply.
     - major
     - The timing bench finds tsu by simulating the ring's own flip-flop,
       with its clock buffer and D drivers, over the data-to-clock offset.
     - Locked tc_margin row, own tc_margin_cold row, tests/setup.test.tcl.
   * - D9
     - The block benches clocked the comparator from the wrong driver.
     - minor
     - Every comparator and pulse generator bench drives CLKC from the
       controller's clock gate cell.
     - comparator_delay and pulsegen rows beside the timing bench.
   * - D10
     - Six-clock orbits held at ss_hot and ff_cold with the half-strength
       auxiliary unit.
     - major
     - A discrete-time calculation of the loop sized the auxiliary unit at
       2.6 units (doc/notes/loop_orbits.md). It cancels the plant's memory,
       so a mode-1 orbit holds at every load, at the cost of a ripple of
       about one unit step.
     - Locked lco_period row at every corner, loop_orbits tests, the orbit
       table in doc/notes/loop_orbits.md.
   * - K1
     - The range comparator pulls about 15 fC from its tap at each
       decision, so a tap fed from the divider trips far from its design
       VIN.
     - major
     - 150 fF on TAP and taps placed where the comparator trips at tt
       (doc/notes/range_kickback.md). The filter now moves TAP_N 5 ns
       after each decision, which leaves about 195 ns, and the tap is
       still more than 1 mV away at ss_hot after a change onto T[7].
     - Own range_trip and range_tap_settling rows at every corner, on a
       bench that alternates the taps as the filter does. The settling
       miss at ss_hot is listed.
   * - K2
     - Clocked from the controller's dlclkp_2, the comparator took 0.609 ns
       at ss_hot against 0.6 ns.
     - minor
     - CLKC comes from a dlclkp_4.
     - Own comparator_delay row.
   * - K3
     - signoff/dldo.toml's 30 offset samples at ff_cold give a mean of
       -4.87 mV and a sigma of 5.35 mV, so mean - 3 sigma is -20.9 mV
       against -15 mV.
     - major
     - Most of it came from the solver. At the default trtol of 7 one
       50 ps step held the regeneration, which resolved against up to
       11 mV of overdrive. The offset deck now runs at trtol 3, as the
       regulator decks do, and reads the ramp both ways. The same seeds
       give a mean of -1.51 mV and a sigma of 3.43 mV, -11.8 mV
       (doc/notes/comparator.md).
     - Own comparator_offset row.
   * - K4
     - At 0.2 mA the loop holds mode 3 (6 and 7 clocks, 155 mV) at tt,
       because the auxiliary unit was sized for 0.9 to 1.1 mA only.
     - major
     - None yet. The auxiliary step must be checked over 0.2 to 5 mA in
       the orbit calculation (doc/notes/loop_orbits.md).
     - The tt sweep (doc/notes/loop_orbits.md); listed in signoff/pending.
   * - K5
     - The two-clock orbit's mean steps by about 50 mV at single double
       decisions: with mismatch at tt (ripple 208.9 mV), and without it
       in CI at tt (179.9 mV) and ss_cold (194.9 mV), where the decisions
       then never repeat.
     - blocker
     - At ss_cold the first double decision came from a solver error
       (K7), which trtol 3 removes. At tt the range code stepped from 2
       to 3 late in the run, because VIN sits 10 mV above the rising
       threshold of range 2 and the up-check there decided low at every
       other check. The range filter now takes VHI on the falling edge of
       CLKV, so the tap settles for 195 ns before each check, and the own
       range_code_time row holds the last range step before 3 us (D13).
     - Locked lco_period and ripple rows in CI, and the release sweep's
       mismatch rows, open in signoff/pending.
   * - K6
     - The decks at trtol 3 with the default vntol and abstol ran over the
       75 minute ceiling in CI, and 13 whole-circuit runs side by side,
       about 1.75 GB each, ran this 24 GB machine out of memory.
     - blocker
     - vntol 1 mV and abstol 1 nA, checked against the 20 ps reference,
       first at trtol 5 and at trtol 3 once the 20 us rows at ff_cold left
       CI (D12); a 3.65 us step deck with 0.6 us windows. CI's wave of
       eight whole-circuit runs needs about 14 GB. ff_cold still needs
       about 1.6 times the iterations of tt, because the kit registers and
       clock gates that were tried take more Newton iterations at their
       clock edge at ff and -40 C, and no option removed that.
     - doc/notes/cpu_time.md, tests/step.test.tcl, CI's wall time.
   * - K7
     - At trtol 5 ngspice stepped 0.53 ns across a CLKR edge at ss_cold,
       and a ring register cleared although its next state had been high
       for 2.9 ns, so the ring lost a unit at three of 20 decisions.
     - blocker
     - The steady and step decks at trtol 3, which kept every ring step of
       the same slice at one unit, as did a 50 ps step limit. With the 20
       us rows at ff_cold in the release sweep (D12), CI's ceiling leaves
       room for it.
     - The ring count at every decision of the slice, in
       doc/notes/cpu_time.md. Locked ss_cold rows in CI.
   * - D11
     - At trtol 5 ngspice stepped across a CLKR edge at ss_cold and a ring
       register captured the wrong state, although every decision matched
       the 20 ps reference.
     - blocker
     - The steady and step decks run at trtol 3, which kept every ring step
       of the ss_cold slice at one unit (K7), with device bypass off at the
       default tolerances (D23).
     - Locked ss_cold rows in CI at trtol 3; the own stray_toggles rows on
       every long run; the option comparison in doc/notes/cpu_time.md.
   * - D12
     - A 20 us steady run at ff_cold does not finish inside CI's ceiling.
     - blocker
     - Lock v3 holds the 20 us rows at ff_cold in the release sweep at
       the same limits. The long benches' time-outs come from the timed
       whole runs of the CI rehearsal (doc/notes/cpu_time.md).
     - CI's wall time in the README and doc/notes/cpu_time.md. Two 20 us
       ff_cold runs outside CI, about 104 minutes each, held two clocks
       at 1 mA and ten with a 0.97 mA current sink
       (doc/results/ff_cold_20us.md).
   * - D13
     - The supply-range search can end inside the 5 to 20 us reading
       window, where a range step moves the orbit by about 50 mV.
     - minor
     - The range filter moved to the falling edge of CLKV, so the tap has
       195 ns to settle, and a vote for a step is repeated at once at the
       same tap. From code 0 the code reaches 4 in eight checks, 1.68 us
       after the release when every check decides right.
     - The start-up test of tests/logic/run.tcl; the own range_code_time
       row on the steady runs (3 us); range_trip and range_tap_settling
       on the range_sense bench.
   * - D14
     - Whole-unit steps put about 150 mV between the two samples of the
       orbit at ff_cold, so the error reaches 71 to 84 mV near 1 mA in
       the calculation.
     - major
     - Quarter-unit steps in slow mode under a two-bit fine count, a half
       and a quarter unit in the pass array, and the auxiliary unit split
       into 1.25 units on GAUX and 1.35 on GAUXF for fast mode.
     - The calculation's table in doc/notes/loop_orbits.md; the locked
       rows in CI at three corners and the short ff_cold rows; the fine
       units' own rows on unit_current.
   * - D15
     - A resistive load hides six- to fourteen-clock orbits that a current
       sink near 1 mA shows.
     - major
     - Quarter steps hold two clocks with either load over 0.9 to 1.1 mA
       at tt, ss_hot and ss_cold. At ff_cold an 8 us sink run held 10
       clocks, and so did a 20 us run, which the calculation reproduces
       once each unit is taken
       as its current and slope, and the control law there is still
       open. The steady deck takes sink = 1 for a current
       sink, and the release sweep carries own rows at the calculation's
       worst sink load near 1 mA, 1.00 mA at tt and 0.97 mA at ff_cold.
     - The sweep's sink rows (not run yet); 8 us current-sink runs at tt
       and ff_cold (doc/notes/loop_orbits.md); the 20 us sink run at
       ff_cold (doc/results/ff_cold_20us.md).
   * - D16
     - .ci/run passed over any configuration named signoff/scratch_*.
     - minor
     - .ci/run skips only the included limits files.
     - Reading .ci/run.
   * - D17
     - The controller is 30 % over its own 2,000 transistor row.
     - minor
     - The tail pointer gave way to a four-position marker, and the ring
       is clocked only on carry and borrow in slow mode. 2,430
       transistors against a floor of about 2,300 for the function
       (doc/notes/controller.md).
     - Own logic_transistors row, open in signoff/pending.
   * - D18
     - The own nominal_error row kept a 20 us run at ff_cold in CI.
     - major
     - The row lists tt, ss_hot and ss_cold in signoff/dldo.toml, and its
       ff_cold row is in sweep/dldo_sweep.toml.
     - signoff/dldo.toml, CI's wall time.
   * - D19
     - With the 20 us rows at ff_cold in the release sweep, no CI row
       runs slow mode at the fast corner.
     - major
     - An 8 us steady run at ff_cold, 1 mA, read over its last 3 us, with
       own rows short_period, short_ripple and short_error at 4 clocks,
       150 mV and 60 mV.
     - Those own rows in CI.
   * - D20
     - A timing bench that only alternates its decisions never fires a
       ring clock gated on carry and borrow.
     - major
     - The timing bench drives a 16-decision sequence from a Johnson
       counter that carries and borrows through the fine count on a
       changing decision, and every D pin on the ring clock and on CLKR
       and the ring clock gate's enable are endpoints, the gate's setup
       found by simulation (doc/notes/benches.md).
     - The locked tc_margin row and the own tc_margin_cold row.
   * - D21
     - Beat patterns between unit counts read as a repeat period give a
       mode far above the predictor's.
     - major
     - The model sweep compares the orbit's longest run of equal
       decisions with the predictor, and lco_period keeps the repeat
       period.
     - Locked model_modes row, with the model (not built yet).
   * - D22
     - The ring, divider, synchronisers and range filter alone exceed
       2,000 transistors before any marker or fine count.
     - minor
     - The row stays at 2,000. doc/notes/controller.md counts the floor
       of the function, about 2,300, and records three attempts.
     - Own logic_transistors row, open in signoff/pending.
   * - D23
     - The tail pointer overrides its unit at every decision, so one wrong
       pointer state splits the ring until reset. In a current-sink run a
       pointer register clocked by another register toggled with its
       clock still, at vntol 1 mV and abstol 1 nA with bypass.
     - major
     - The marker acts only on a full or an empty ring, every register is
       clocked from the clock tree (the divider from a clock gate on CLK),
       and the decks run with bypass at the default tolerances. Bypass
       off took 1.1 to 1.2 times the run time and still let registers
       flip inside long solver steps, whose internal charge lies below
       ngspice's chgtol (doc/notes/register_upsets.md).
     - The upset test of tests/logic/run.tcl; the own stray_toggles rows
       on the steady, short ff_cold and step runs.
   * - D24
     - The orbit calculation gives 66 mV of ripple at ss_cold where the
       transistors gave 101.4 mV.
     - minor
     - The calculation takes each corner's delays from the steady runs
       and each unit as its current and slope from a DC sweep, which
       explains the 10-clock current-sink orbit at ff_cold. With quarter
       steps the ripple agrees within 5 % at all four corners at 1 mA.
       The whole-unit gap at ss_cold was not rerun, because whole steps
       are no longer the design.
     - The transistor column in doc/notes/loop_orbits.md; the
       current-sink orbit at ff_cold open in signoff/pending.
