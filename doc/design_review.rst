Design review
=============

The plan was reviewed against the specification before any circuit was
drawn, and again by reading the cases that a second review raised. Each
row below is a failing case that the review could show, its severity, the
fix that the design carries, and the run or test that covers it. Findings
R1 to R9 come from the first review, C1 to C3 from the second, and A1
from the review of the clock-gate change. A row
that says "not covered yet" is open and stands in signoff/pending.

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
       circuit deck. Still open: the timed slice projects a 20 us run far
       above the 20 minute ceiling, because the breakpoints of the
       100 MHz bench clock set about four time points a nanosecond and the
       2,503-transistor controller is evaluated at each of them.
     - Timed slice and whole-run wall times in doc/notes/cpu_time.md.
       Open in signoff/pending.
   * - R2
     - A fixed unit spreads 2.7 times in current from ss_hot to ff_cold,
       so mode-2 ripple at ff_cold exceeds 150 mV.
     - blocker
     - Auxiliary half unit now. The supply-compensated unit is reviewed
       and built with the corners.
     - Own rows unit_current_low and unit_current_high. The ff_cold ripple
       and unit-current rows are open in signoff/pending.
   * - R3
     - Mode 3 can be sustained at tt and ff_cold at 1 mA, and two samples
       started from reset can miss it.
     - major
     - Auxiliary half unit on GAUX, switched from the SR latch. The steady
       bench removes the load for 300 ns at 3 us, before its window.
     - Locked lco_period row at every corner.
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
     - tests/powerup.test.tcl (known settling trace, never-settling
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
     - Not fixed yet. The auxiliary unit is sized in the loop model at
       1.98 V with the high capacitor, which comes with the model.
     - Listed in signoff/pending with the crossing run.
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
