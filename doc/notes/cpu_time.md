# Simulation time of the whole circuit

The steady bench dominates CI, so a 2 us slice of the whole circuit at tt in slow mode was timed before the benches were finished, and the first whole runs were timed after. Every run below used one ngspice thread on this 8-core machine, with between two and seven other ngspice runs on the machine at the same time, and every one is on the schematic.

## Measured runs

| Run | Circuit | Solver and options | Simulated | Wall time | Per 20 us |
|---|---|---|---|---|---|
| controller slice | dldo_logic (2,723 transistors then) with kit-cell stand-ins for the comparator and pulse generator | SPARSE, no bypass, tstep 1 ns | 2 us | 10.7 min | 107 min, projected |
| controller slice | same | KLU, device bypass | 300 ns | 27 s | 30 min, projected |
| whole-circuit slice | every block on transistors, steady bench at tt, 1 mA | KLU, device bypass | 2 us | 5.9 min | 59 min, projected |
| steady, first whole run | same, through `signoff sim` | KLU, device bypass | 20 us | stopped by its 60 minute time-out | over 60 min |
| steady, second whole run | same, ngspice on the signoff deck with no time-out | KLU, device bypass | 20 us | stopped unfinished after 64 min to free the machine for CI | over 64 min |
| steady, short run | same, ngspice on the signoff deck | KLU, device bypass | 7 us | 19.8 min | 57 min, projected |
| step and power-up, tt | same | KLU, device bypass | 16.3 and 22 us | stopped unfinished after 43 min | over 43 min |

These runs used the earlier two-gate clock and the default trtol. The 2.5 us slice with the single clock gate and trtol 3 took 12,107 time points and 60,190 iterations, about 1.2 times the points a nanosecond of the earlier slice, so a 20 us run now takes over an hour. The 7 us run took 25,429 time points and 135,044 Newton iterations, about 8.7 ms an iteration, of which device evaluation is about two thirds and factorisation most of the rest.

## Where the time goes

The breakpoints of the 100 MHz bench clock set the time step. With the controller held static and only the clock source running, the deck still takes 3.1 time points a nanosecond, because ngspice restarts its step at a tenth of the last step after every pulse corner. Switching adds few points but raises the iterations a point from about 3 to 5. Every point evaluates all of the roughly 2,900 devices, and the controller is most of them (2,503 transistors now).

A clock without breakpoints is no way out, because ngspice then steps over whole edges (doc/notes/timestep.md). Looser tolerances (reltol 2e-3, trtol 10) cut the iterations by about a quarter but move edges, a 200 ps clock edge cuts the points by about a tenth, and area-oriented mapping saved about 8% of the controller. The ring alone needs 32 dfrtp_1 and 32 maj3 cells (1,344 transistors), and the full and empty pointer that the ring needs costs about 700 more.

## The CI run

The whole .ci/run, on a clean clone with an empty HOME, took 3,756 s (63 minutes) and ended SIGNOFF OPEN. The 32 runs of 20 us benches spent 12 minutes each before their time-out, about 48 minutes of the machine's 8 cores, and the spec check took 57 minutes in all.

## Consequence

A 20 us whole-circuit run takes about an hour here, against the plan's budget of 12 minutes and its ceiling of 20. The lock asks for 24 steady runs and 8 step and power-up runs, about 32 hours of CPU, so CI cannot judge those rows inside its 120 minutes even on 8 cores. The 20 us benches keep a 12 minute time-out, the plan's budget, and their rows stand open in signoff/pending. A machine with 2 cores makes this worse by four times.
