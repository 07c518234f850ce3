# Simulation time of the whole circuit

The steady bench dominates CI, so a 2 us slice of the whole circuit at tt in slow mode was timed before the benches were finished. Every run below used one ngspice thread on this 8-core machine, with up to three other ngspice runs on the machine at the same time.

## Measured runs

| Run | Circuit | Solver and options | Simulated | Wall time | Projected for 20 us |
|---|---|---|---|---|---|
| controller slice | dldo_logic (2,723 transistors) with kit-cell stand-ins for the comparator and pulse generator | SPARSE, no bypass, tstep 1 ns | 2 us | 10.7 min | 107 min |
| controller slice | same | KLU, device bypass | 300 ns | 27 s | 30 min |
| whole-circuit slice | every block on transistors, steady bench at tt, 1 mA | KLU, device bypass | 2 us | 5.9 min | 59 min |

The whole-circuit slice took 7,972 time points and 42,490 Newton iterations, at about 8.1 ms an iteration (5.6 ms of device evaluation, 1.3 ms of factorisation).

## Where the time goes

The breakpoints of the 100 MHz bench clock set the time step. With the controller held static and only the clock source running, the same deck still takes 3.1 time points a nanosecond, because ngspice restarts its step at a tenth of the last step after every pulse corner. Switching activity adds little to the point count but raises the iterations a point from about 3 to 5. Every point evaluates all of the roughly 2,900 devices, and the controller is 2,723 of them.

A clock without breakpoints (a sine or a tanh-shaped source into a kit buffer) is not a way out. ngspice then steps at tmax and jumps over whole clock edges, because its truncation-error control does not see a digital edge that falls inside one step. The pulse source's breakpoints are what resolve the edges.

Looser tolerances (reltol 2e-3, trtol 10) cut the iterations by about a quarter, a 200 ps clock edge cuts the points by about a tenth, and area-oriented mapping of the controller saves about 5% of its transistors. None of these closes the gap to the 12 minute budget.

## Consequence

A 20 us whole-circuit run takes close to an hour here, against the plan's budget of 12 minutes and ceiling of 20. The controller cannot fall far below its present size, because the 32 ring bits alone (a dfrtp_1 and a maj3_1 each) are 1,344 transistors and the full/empty pointer that the ring needs costs about 800 more. The finding stays open in signoff/pending and in the design review table.
