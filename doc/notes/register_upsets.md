# Register upsets

A controller register that takes a wrong state must cost the loop a few decisions at most. The ring, the fine count and the marker are built so that one flip of any register is repaired by the decisions that follow, and the long benches count every register transition that no clock edge explains.

## The split ring

In the 20 us current-sink run at tt of the first cut (trtol 3, vntol 1 mV, abstol 1 nA, device bypass, schematic), the tail pointer's second bit, a negative-edge register clocked by the first bit, rose near 5.95 us while its clock stood low. The pointer then sat inside the run of on units, and because its override acted at every decision, every down decision turned off two units and every up decision turned on two until the end of the run (design review D23).

The cause was a solver error on a register clocked by another register's output, made permanent by a pointer that overrode its unit at every decision. The fix has three parts:

- The pointer gave way to a four-position marker that acts only on a full or an empty ring, so a wrong marker state moves only where the run restarts.
- Every register is clocked from the clock tree: the divider, `running` and slow_half moved from ripple stages onto div_clock, a clock gate on CLK.
- The steady and step benches save every register output and their post scripts print stray_toggles, an own row at zero (scripts/measure/registers.tcl).

The upset test of tests/logic/run.tcl flips each of the 50 registers once from orbits at 0, 1, 5, 31 and 32 units on and every fine count. Every flip recovered within 40 decisions on the RTL and on the gate netlist.

## A stray toggle with bypass at the default tolerances

With the fine count in place, a 2 us steady slice at tt at the default vntol and abstol, but with device bypass on, showed fine[1] falling about 0.5 ns before its CLKR edge, with the clock at 0 V. The ring clock gate then saw a borrow, and the ring lost a unit. The same slice with bypass off kept every register right and matched a run with a 200 ps step limit at every CLKR edge, so the decks ran with bypass off for commit ddf4bbf.

## Stray toggles with bypass off

The full signoff run of commit ddf4bbf (bypass off, default tolerances) still counted one stray toggle in each of two runs. At ss_cold fine[0] fell at 2.374 us inside one 0.86 ns solver step that ended just before its CLKR edge, and at ff_cold marker[0] rose at 0.725 us, on the supply ramp at 1.44 V, inside one 1.2 ns step with the ring clock at 0 V, to be cleared by the next ring clock edge. Both flips fall in the longest steps of the run, in the quiet stretch before a register clock edge, and no kit flip-flop can change state without a clock edge, so both are solver errors. tt, ss_hot and the four step runs gave none.

The same decks with a 500 ps step limit (`.tran 2n {tstop} 0 500p`) ran 2.5 us at ss_cold and 1 us at ff_cold without a stray toggle, with 18 % more time points at ss_cold. These slices cover the two failing instants but follow a different trajectory, so they show no more than that the limit removed these two cases. The decks do not carry the limit, because it adds time that CI does not have and cannot stop the flips in short steps described below. Bypass off cost more than CI's time-outs hold, so the decks run with bypass on again (doc/notes/cpu_time.md).

## What the flips are

The saved registers and clocks of those runs, read point by point, show two kinds of flip.

| Run | Register | Solver step | Its clock at the end of the step | Next |
|---|---|---|---|---|
| steady, ss_cold, commit ddf4bbf | fine[0] falls at 2.374 us | 0.86 ns | CLKR at 0.15 V and rising | CLKR at 1.32 V one point later |
| 8 us current sink at tt, commit bcf4f58 | units[1] falls at 2.073 us | 0.32 ns | CLKR at 65 uV, its edge starting | ring clock rises 0.4 ns later |
| the same run | fine[0] falls at 3.773 us | 0.35 ns | CLKR at 11 uV, its edge starting | CLKR at 0.86 V one point later |
| steady_short, ff_cold, commit ddf4bbf | marker[0] rises at 0.725 us | 0.76 ns | ring clock and CLKR at 0 V | ring clock rises 1.2 ns later |

In the first three the register takes its next value inside the step that ends where its clock edge starts. Early is still wrong, because the value reaches the D pins of its neighbours before the edge. After units[1] fell early, units[2], whose next state takes units[1], fell at the same ring clock edge, so the ring lost two units at one decision. The fourth moves in a quiet step, with no clock edge within a nanosecond, and is a wrong state until the next edge of its clock.

Both kinds fit one cause. A flip-flop's internal nodes hold a few femtocoulombs, below ngspice's default chgtol of 10 fC, so the truncation-error check never sees them switch, and within a long step Newton can settle a latch in its other stable state. A chgtol of 1e-15 made slices two to four times slower (doc/notes/cpu_time.md), and a 500 ps step limit cannot stop flips inside 0.32 ns steps. The stray-toggle rows count both kinds.
