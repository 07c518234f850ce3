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

With the fine count in place, a 2 us steady slice at tt at the default vntol and abstol, but with device bypass on, showed fine[1] falling about 0.5 ns before its CLKR edge, with the clock at 0 V. The ring clock gate then saw a borrow, and the ring lost a unit. The same slice with bypass off kept every register right and matched a run with a 200 ps step limit at every CLKR edge. The decks now run with bypass off (doc/notes/cpu_time.md).

## Stray toggles with bypass off

The full signoff run of commit ddf4bbf (bypass off, default tolerances) still counted one stray toggle in each of two runs. At ss_cold fine[0] fell at 2.374 us inside one 0.86 ns solver step that ended just before its CLKR edge, and at ff_cold marker[0] rose at 0.725 us, on the supply ramp at 1.44 V, inside one 1.2 ns step with the ring clock at 0 V, to be cleared by the next ring clock edge. Both flips fall in the longest steps of the run, in the quiet stretch before a register clock edge, and no kit flip-flop can change state without a clock edge, so both are solver errors. tt, ss_hot and the four step runs gave none.

The same decks with a 500 ps step limit (`.tran 2n {tstop} 0 500p`) ran 2.5 us at ss_cold and 1 us at ff_cold without a stray toggle, with 18 % more time points at ss_cold. These slices cover the two failing instants but follow a different trajectory, so they show no more than that the limit removed these two cases. The decks do not carry the limit yet, because a whole run with it was not made and the long runs already exceed CI's time-outs (doc/notes/cpu_time.md). Both rows stand open in signoff/pending.
