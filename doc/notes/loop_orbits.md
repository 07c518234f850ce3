# Slow-mode orbits and the auxiliary unit

The first cut held six-clock orbits at ss_hot and ff_cold at 1 mA (design review finding D10), with a half-strength auxiliary unit. The auxiliary unit was resized with a discrete-time calculation of the loop, scripts/loop_orbits.tcl (`make orbits`).

## The calculation

Between two decisions VOUT follows the exact exponential of the output capacitor, charged by the units that are on and discharged by the resistive load. A unit is a conductance that carries its measured current at 1.3 V, so a corner reduces to VIN, C, the unit current and the auxiliary ratio. The auxiliary unit switches 0.5 ns after the clock edge and the register 3.5 ns after it. Every load point is started from 96 states (0 to 10 units on, VOUT from 0.9 to 1.6 V, the auxiliary unit on or off), and the worst orbit that holds over 96 clocks is kept. Those clocks start 144 clocks after the first change of decision. The period is read as the steady bench reads it.

With the first cut's unit currents the calculation gives the orbits that the transistors showed:

| Corner | Unit at 1.3 V | Transistors (D10) | Calculation at 1 mA |
|---|---|---|---|
| tt | 0.30 mA | 4 clocks, 125 mV, 15 mV error | 4 clocks, 120 mV, 12 mV error |
| ss_hot | about 0.165 mA | 6 clocks, 71 mV, 3 mV error | 6 clocks, 59 mV, 0 mV error |
| ff_cold | 0.494 mA | 6 clocks, 249 mV, 11 mV error | 6 clocks, 236 mV, 6 mV error |

## Why the half unit is too small

The plant forgets only part of each step within one slow clock, because T times the loop's conductance over C is 0.6 to 0.9, so a share rho of 0.41 to 0.55 of the last sample carries into the next. A mode-1 orbit (up, down) holds only while VREF lies between its two samples, and with an auxiliary unit of ratio k those samples lie (1 + k)(1 - rho)/(1 + rho) unit steps apart. Mode-2 windows fill part of the rest, and between the windows the loop slips into longer orbits, as a first-order sigma-delta loop does. Mode-1 windows cover every load once k reaches about 2 rho / (1 - rho), which is 1.4 at ss_hot and 2.4 at ff_cold. The auxiliary unit then cancels the plant's memory, and each sample lies one unit step from the last.

This has a price. Both samples of the mode-1 orbit lie one step apart, so the ripple is about one step of VOUT (the unit current over the loop conductance), and the mean error can reach half a step, depending on where the load falls between two unit counts. No other control law from the last two decisions did better in a search of the calculation: each that closed every gap left a sample swing of at least one step.

## Chosen ratio

The auxiliary unit is 2.6 times a unit, with the same range legs, so its ratio holds over the supply ranges. Unit currents are those of the compensated array at each corner's VIN and range code (0 at 1.62 V, 3 at 1.80 V, 4 at 1.98 V), from a unit_current operating point on the schematic. The table is the resistor rows over 0.9 to 1.1 mA of `make orbits`.

| Corner | VIN | C | Unit at 1.3 V | Aux ratio | Loads | Worst period | Ripple | Error |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 1.62 V | 444 pF | 0.179 mA | 2.67 | 0.9 to 1.1 mA | 2 clocks | 77 mV | 35 mV |
| ss_cold | 1.62 V | 444 pF | 0.171 mA | 2.65 | 0.9 to 1.1 mA | 2 clocks | 73 mV | 33 mV |
| tt | 1.80 V | 400 pF | 0.214 mA | 2.62 | 0.9 to 1.1 mA | 2 clocks | 102 mV | 46 mV |
| ff_cold | 1.98 V | 356 pF | 0.287 mA | 2.58 | 0.9 to 1.1 mA | 2 clocks | 154 mV | 71 mV |

The same units with the half-strength auxiliary unit still hold orbits of 6 to 10 clocks at every corner (0.90 to 1.09 mA at ss_hot, 0.98 to 1.01 mA at ff_cold). A ratio of 2.2 leaves an eight-clock orbit at ff_cold near 0.9 mA, and 2.4 leaves a mode-2 orbit of 267 mV there. Above 2.6 the ripple grows by about 5 mV for each 0.1.

The calculation puts ff_cold at the ripple limit and its error near the specification's 80 mV. Both follow from the unit current at 1.98 V (0.287 mA), which the 0.165 mA floor at the low supply and the spread over process and temperature set. A sixth supply range would lower it to about 0.26 mA, for 32 more legs and two more taps. The transistor runs at every corner are the test (doc/results and the README).

## What the tt sweep showed beyond the calculation

`make sweep CORNER=tt` (schematic, two mismatch samples at each load) ran the steady bench at 0.2, 1 and 5 mA, first at commit 9b5627e and again at commit 6156132, whose steady script also prints the output figures of an orbit without a period. Both runs gave the same figures; the table is from the second (doc/results/sweep.md).

| Load | Sample | Orbit | Ripple | Error |
|---|---|---|---|---|
| 0.2 mA | 1 | mode 3, 6 clocks | 154.5 mV | 37.8 mV |
| 0.2 mA | 2 | mode 3, 7 clocks | 155.5 mV | 43.1 mV |
| 1 mA | 1 | no repeat within 75 clocks | 197.5 mV | 30.5 mV |
| 1 mA | 2 | 2 clocks | 208.9 mV | 6.9 mV |
| 5 mA | 1 | 2 clocks | 77.7 mV | 36.1 mV |
| 5 mA | 2 | 2 clocks | 114.6 mV | 0.5 mV |

Two design failures show here. At 0.2 mA the loop holds mode 3. The calculation only covered 0.9 to 1.1 mA, the range of the locked lco_period row, and at 0.2 mA the auxiliary unit's 2.6 units, about 0.56 mA at tt, are nearly three times the load, so its step alone carries the output far past VREF. The light-load limit cycle is the specification's reason for the short clock pulse, so the auxiliary step must be checked, and probably scaled with the load, over 0.2 to 5 mA in the same calculation.

At 1 mA with mismatch, sample 2 kept a two-clock orbit, but its mean sat at 1.313 V from 5 to 10 us, at 1.264 V from 11 to 17 us and at 1.35 V after 18 us, each step about 50 mV, and the ripple over the window reached 208.9 mV. Within each stretch the ripple was 95 to 130 mV. Sample 1 never settled into a repeating orbit. CI's nominal runs (commit 9edc3f8, no mismatch) then showed the same steps: at tt a single double up decision near 5.9 us lifted the level by about 50 mV, after which the orbit held 91.6 mV for the rest of the run, and at ss_cold the level stepped up and down several times, each at a single double decision, giving 194.9 mV over the window. So mismatch is not needed for it. At ss_cold VIN sits 55 mV below the lowest range threshold, so the range code is an unlikely cause there. Reading VOUT from CI's saved traces at the sampling instants, taken as tc (2.7 ns at tt, 3.0 ns at ss_cold) before each rising CLKR edge, shows why the decisions are marginal. The two samples of the orbit do not sit symmetrically about VREF: at ss_cold they alternate at about +7.5 and -82 mV, and at tt at about +25 and -85 mV. At ss_cold one sample of the pair then came within 2.9 mV of VREF, and every double decision followed a pair whose upper sample had fallen through VREF (-20.5, -10.7, -4.1 mV); at tt the sample just before the double decision near 5.9 us was 0.4 mV below VREF. A sample that close to VREF is decided by the comparator's offset and noise on silicon, and by the solver's tolerances here (vntol is 1 mV), so which decision falls which way is not to be trusted in either, but the orbit's placement is what makes such samples occur. The rows stand in signoff/pending.

## What moved the level

Two causes were found by rerunning slices of the same deck with the unit gates, the range code and the controller registers saved.

At ss_cold the first level step was a solver error. At trtol 5 a ring register cleared although its next state had been high for 2.9 ns before CLKR, because ngspice took one 0.53 ns step across the clock edge. Each lost unit pulled the next sample down through VREF, and the loop answered with a double up decision. At trtol 3 the same 2.9 us slice kept every ring step at one unit, and its orbit settled with samples 32 mV above and 33 mV below VREF. So the asymmetric samples at ss_cold came from the lost units, not from the orbit. Only the slice's first 2.9 us were rerun, so the later double decisions of CI's 20 us run were not examined. The steady deck still runs at trtol 5, because at trtol 3 it takes longer than CI's 75 minutes (doc/notes/cpu_time.md), so CI's ss_cold figures keep these errors and stand open.

At tt the level step is a change of supply range late in the run. VIN is 1.80 V, 10 mV above the rising threshold of range 2 (1.790 V). The range code reached 2 at 2.1 us, but the up-check on the rising tap of threshold 2 then decided VHI low at every other check, with the tap at the same 1.3451 V before each, so the filter's two consecutive votes came only at 4.87 us in the rerun. CI saved no range code, and its controller current and VOUT slope put the step near 5.75 us. The step to code 3 drops range leg 3 from every unit, the unit conductance falls by one range step (a factor between 1.12 and 1.17 at tt, doc/notes/supply_compensation.md), and the orbit moves from samples at +29 and -82 mV to +57 and -32 mV. Where it falls inside the 5 to 20 us window, the window holds both levels. This is a real effect, and any supply near a threshold gives it. The range search must finish well inside the start-up instead, which needs a check that decides at 10 mV from its threshold, and tap settling that the controller gives time for (range_tap_settling in signoff/pending).

## Quarter-unit steps

The next design moves the array by a quarter unit at each slow-mode decision (shared/architecture.md, The uDSR). A two-bit fine count below the ring switches a half and a quarter unit, and its carry (up from 3) and borrow (down from 0) step the ring by one unit. From reset until the first down decision the ring steps a whole unit at every decision, with the fine count held. The auxiliary unit on GAUX shrinks to about 1.25 units and still follows the decision. The calculation takes this law with `--law quarter`. `--fine HALF/QUARTER` sets the ratios of the two fine units, so that their mismatch can be followed, and `--aux` sets one auxiliary ratio at every corner.

Where the design leaves a detail open, the calculation takes it as follows:

- The first down decision is still a whole step, because the turn is registered on the same clock edge as the step.
- The ring stops at 0 and 32 units. On a full ring the fine count stops at 3 (32.75 units), and on an empty ring at 0.
- The auxiliary ratio of 1.25 applies at every corner, without the spread of its range legs.

A current sink (`--load sink`) draws a constant current from VOUT, so the load adds no damping (design review finding D15). VOUT is held at 0 V where a sink pulls it there. The start states are the 96 above, with the fine count at 0 and the turn behind them. The kept clocks start 144 clocks after the first change of decision, because quarter steps need up to 131 clocks to ramp from no unit to the full array. A run ends early once its ring, fine count, auxiliary unit and VOUT (to 1 nV) repeat, and the kept clocks are read from the repeating part. On 84 points of both laws and both loads this gave the same figures as the full run within 0.001 mV.

With `--samples` the load tables gain a column, the smallest distance of a decision sample from VREF over the kept clocks of every start state and every load of the band. The Comparator noise note sets it beside the comparator's noise.

A start from reset (`--reset`) begins at VOUT = 0 with every unit off. Its settle time is the end of the first clock from which the mean of VOUT over the last 12 clocks (1.2 us) stays within 80 mV of 1.3 V to the end of the 40 us run. The mean is read at the clock edges, so the settle time is known to one clock (0.1 us).

| Corner | VIN | C | Unit at 1.3 V | Aux ratio, whole-unit steps | Aux ratio, quarter-unit steps |
|---|---|---|---|---|---|
| ss_hot | 1.62 V | 444 pF | 0.179 mA | 2.67 | 1.25 |
| ss_cold | 1.62 V | 444 pF | 0.171 mA | 2.65 | 1.25 |
| tt | 1.80 V | 400 pF | 0.214 mA | 2.62 | 1.25 |
| ff_cold | 1.98 V | 356 pF | 0.287 mA | 2.58 | 1.25 |
| ff_res_high | 1.98 V | 444 pF | 0.249 mA | 2.58 | 1.25 |

ff_res_high is corner C3 of finding D14 (ff, 1.98 V, -40 C, high res and cap). doc/results/crossings.md holds no unit current at 1.98 V alone there, so the calculation takes the greatest that `make crossings` found at that corner over every range code and its VIN span (unit_current_high, 0.249 mA). The unit at 1.98 V can be a little smaller. Its auxiliary ratio for whole-unit steps is that of ff_cold, at the same VIN and range code.

### Figures of the calculation

These figures come from `make orbits LAW=quarter` and `make orbits LAW=whole` at commit cd82fee, which took 554 s and 161 s with two jobs on this machine. They are calculation figures and leave out the comparator's offset and noise, the spread of tc and of the comparator delay, and any unit mismatch beyond the fine ratios given. Each cell gives the worst period, ripple and mean error over the loads of the band, in 0.01 mA steps, from every start state. The fine units are nominal (0.5 and 0.25), or 5 % off in the same direction (0.525 and 0.2625, or 0.475 and 0.2375), and the 5 % column gives the worse of the two. Periods are read as the steady bench reads them, and "no repeat" is an orbit that does not repeat within a third of its 96 kept clocks.

The period and ripple rows bind from 0.9 to 1.1 mA (at most 4 clocks and 150 mV):

| Corner | Load | Quarter, nominal fine units | Quarter, 5 % off | Whole, aux 2.6 |
|---|---|---|---|---|
| ss_hot | resistor | 2 clocks, 30 mV, 14 mV | 2 clocks, 30 mV, 15 mV | 2 clocks, 77 mV, 35 mV |
| ss_hot | sink | 2 clocks, 30 mV, 14 mV | 2 clocks, 31 mV, 14 mV | 2 clocks, 79 mV, 36 mV |
| ss_cold | resistor | 2 clocks, 29 mV, 14 mV | 2 clocks, 29 mV, 14 mV | 2 clocks, 73 mV, 33 mV |
| ss_cold | sink | 2 clocks, 29 mV, 14 mV | 2 clocks, 29 mV, 14 mV | 2 clocks, 75 mV, 35 mV |
| tt | resistor | 2 clocks, 40 mV, 19 mV | 2 clocks, 41 mV, 19 mV | 2 clocks, 102 mV, 46 mV |
| tt | sink | 2 clocks, 41 mV, 19 mV | 2 clocks, 41 mV, 19 mV | 6 clocks, 196 mV, 42 mV |
| ff_cold | resistor | 2 clocks, 61 mV, 29 mV | 2 clocks, 62 mV, 28 mV | 2 clocks, 154 mV, 71 mV |
| ff_cold | sink | 2 clocks, 62 mV, 28 mV | 2 clocks, 63 mV, 28 mV | 14 clocks, 308 mV, 59 mV |
| ff_res_high | resistor | 2 clocks, 42 mV, 20 mV | 2 clocks, 43 mV, 19 mV | 6 clocks, 197 mV, 50 mV |
| ff_res_high | sink | 6 clocks, 84 mV, 21 mV | 8 clocks, 84 mV, 21 mV | 10 clocks, 213 mV, 49 mV |

At the four corners of ORBIT_CORNERS quarter steps hold two clocks with either load and either fine offset, with 29 to 63 mV of ripple and at most 29 mV of mean error, where whole steps give 73 to 308 mV and up to 71 mV. At ff_res_high the resistor holds two clocks, but the current sink holds 6 clocks at 0.90 mA with nominal fine units and 8 clocks at 0.97 mA with both 5 % high (84 mV each, 4 clocks at most with both 5 % low). By the calculation the period row therefore misses at C3 with a current sink, while its ripple row holds. Whole steps miss there too, at more loads and at 197 to 213 mV.


From 0.2 to 5 mA the target is a mean error of at most 40 mV:

| Corner | Load | Quarter, nominal fine units | Quarter, 5 % off | Whole, aux 2.6 |
|---|---|---|---|---|
| ss_hot | resistor | 12 clocks, 64 mV, 15 mV | 16 clocks, 63 mV, 15 mV | 19 clocks, 158 mV, 37 mV |
| ss_hot | sink | 26 clocks, 66 mV, 14 mV | 26 clocks, 66 mV, 15 mV | 18 clocks, 164 mV, 37 mV |
| ss_cold | resistor | 10 clocks, 61 mV, 14 mV | 14 clocks, 62 mV, 14 mV | 25 clocks, 151 mV, 36 mV |
| ss_cold | sink | 10 clocks, 61 mV, 14 mV | 20 clocks, 62 mV, 14 mV | 31 clocks, 157 mV, 35 mV |
| tt | resistor | 28 clocks, 86 mV, 20 mV | 18 clocks, 86 mV, 20 mV | 27 clocks, 207 mV, 53 mV |
| tt | sink | no repeat, 89 mV, 19 mV | no repeat, 89 mV, 20 mV | no repeat, 220 mV, 52 mV |
| ff_cold | resistor | 23 clocks, 129 mV, 30 mV | no repeat, 130 mV, 30 mV | 16 clocks, 303 mV, 83 mV |
| ff_cold | sink | no repeat, 132 mV, 29 mV | no repeat, 135 mV, 30 mV | no repeat, 327 mV, 93 mV |
| ff_res_high | resistor | 20 clocks, 90 mV, 20 mV | no repeat, 93 mV, 20 mV | no repeat, 222 mV, 56 mV |
| ff_res_high | sink | no repeat, 94 mV, 21 mV | no repeat, 95 mV, 21 mV | 29 clocks, 235 mV, 67 mV |

Loads from 0.2 to 5 mA whose period exceeds four clocks, as a count and the highest such load:

| Corner | Load | Quarter, nominal | Quarter, +5 % | Quarter, -5 % | Whole, aux 2.6 |
|---|---|---|---|---|---|
| ss_hot | resistor | 3, to 0.25 mA | 4, to 0.34 mA | 1, to 0.20 mA | 12, to 0.44 mA |
| ss_hot | sink | 5, to 0.34 mA | 7, to 0.43 mA | 5, to 0.33 mA | 18, to 0.61 mA |
| ss_cold | resistor | 4, to 0.28 mA | 2, to 0.32 mA | 3, to 0.32 mA | 13, to 0.57 mA |
| ss_cold | sink | 6, to 0.36 mA | 5, to 0.37 mA | 6, to 0.36 mA | 19, to 0.74 mA |
| tt | resistor | 7, to 0.35 mA | 5, to 0.40 mA | 6, to 0.40 mA | 17, to 0.69 mA |
| tt | sink | 13, to 0.51 mA | 15, to 0.62 mA | 11, to 0.39 mA | 30, to 0.93 mA |
| ff_cold | resistor | 8, to 0.47 mA | 8, to 0.47 mA | 9, to 0.46 mA | 23, to 0.68 mA |
| ff_cold | sink | 20, to 0.75 mA | 19, to 0.69 mA | 18, to 0.68 mA | 43, to 1.24 mA |
| ff_res_high | resistor | 11, to 0.47 mA | 15, to 0.54 mA | 17, to 0.58 mA | 31, to 1.07 mA |
| ff_res_high | sink | 31, to 0.90 mA | 30, to 0.97 mA | 30, to 0.84 mA | 53, to 1.57 mA |

Quarter steps keep the mean error at or below 30 mV at every corner, load and fine offset, against up to 83 mV (resistor) and 93 mV (sink) with whole steps at ff_cold, so the 40 mV target holds before the comparator's offset. Both laws still hold orbits longer than four clocks at light load, where no row binds the period, and many of them do not repeat. With quarter steps they end by 0.43 mA at the slow corners, 0.62 mA at tt and 0.75 mA at ff_cold, but reach 0.90 to 0.97 mA at ff_res_high with a current sink, and their ripple stays at or below 135 mV. With whole steps they reach up to 1.57 mA, with up to 327 mV.

Starting from reset, VOUT settles within 2.9 us with quarter steps at every corner and load, well inside the 10 us start-up row. The table gives the settle times at 0.2, 1 and 5 mA with nominal fine units. The 5 % offsets move them by at most 0.1 us.

| Corner | Load | Quarter steps | Whole steps |
|---|---|---|---|
| ss_hot | resistor | 1.8, 1.4, 2.6 us | 1.2, 1.3, 2.5 us |
| ss_hot | sink | 1.9, 1.5, 2.8 us | 1.2, 1.4, 2.7 us |
| ss_cold | resistor | 2.4, 1.4, 2.7 us | 1.3, 1.4, 2.6 us |
| ss_cold | sink | 2.5, 1.5, 2.9 us | 1.3, 1.4, 2.8 us |
| tt | resistor | 2.3, 1.4, 2.5 us | 1.3, 1.3, 2.3 us |
| tt | sink | 2.4, 1.5, 2.7 us | 1.3, 1.4, 2.5 us |
| ff_cold | resistor | 2.6, 1.4, 2.1 us | 1.8, 1.3, 2.0 us |
| ff_cold | sink | 2.8, 1.4, 2.3 us | none at 0.2 mA, 1.3, 2.2 us |
| ff_res_high | resistor | 2.5, 1.4, 2.3 us | 2.0, 1.4, 2.2 us |
| ff_res_high | sink | 2.6, 1.5, 2.5 us | 2.1, 1.4, 2.4 us |

Quarter steps settle up to 1.1 us later than whole steps at 0.2 mA. With whole steps at ff_cold and 0.2 mA with a sink, the mean stays about 80 mV from 1.3 V, so it never stays inside the band. The full tables, with the orbit that each start from reset settles into, are printed by the commands above.

### Calculation against the transistors

The table sets the quarter-step calculation at exactly 1 mA (`tclsh scripts/loop_orbits.tcl --law quarter --aux 1.25 --fine 0.5/0.25 --load resistor --loads 1.0,1.0,0.01` with each corner of ORBIT_CORNERS) beside the steady runs of a full `signoff run signoff/dldo.toml` at commit ddf4bbf (schematic, no mismatch, trtol 3, bypass off). The ff_cold transistor figures come from the 8 us run read over 5 to 8 us.

| Corner | Calculation: period, ripple, error | Transistors: period, ripple, error |
|---|---|---|
| tt | 2 clocks, 39 mV, 14 mV | 2 clocks, 39.9 mV, 16.6 mV |
| ss_hot | 2 clocks, 29 mV, 7 mV | 2 clocks, 27.7 mV, 8.3 mV |
| ss_cold | 2 clocks, 27 mV, 6 mV | 2 clocks, 26.9 mV, 7.6 mV |
| ff_cold | 2 clocks, 58 mV, 2 mV | 2 clocks, 59.1 mV, 1.9 mV |

Every ripple agrees within 5 % and every error within 2.6 mV, so the margins of the quarter-step table rest on a calculation that the transistors follow at all four corners. The whole-unit gap at ss_cold (66 mV in the calculation against 101.4 mV on transistors, design review D24) did not return with quarter steps, and its cause was not found, because the waveforms of that run were not kept. That table took fixed delays of 0.5 and 3.5 ns and each unit as a conductance from VIN. With each corner's delays and the unit's slope (below) the calculation gives 40, 29, 28 and 59 mV of ripple at tt, ss_hot, ss_cold and ff_cold at 1 mA, two clocks each, and 12, 11, 0 and 8 mV of error.

### Current-sink runs on transistors

8 us steady runs with a current sink (`signoff sim signoff/dldo.toml steady_short --corner CORNER --at iload=LOAD --at sink=1`, commit bcf4f58, schematic, read over 5 to 8 us) stand in for the 20 us sweep rows until `make sweep` runs them.

| Corner | Load | Calculation: period, ripple, error | Transistors: period, ripple, error |
|---|---|---|---|
| tt | 1.00 mA sink | 2 clocks, 41 mV, 19 mV | 2 clocks, 39.2 mV, 9.9 mV |
| ff_cold | 0.97 mA sink | 2 clocks, 62 mV, 28 mV | 10 clocks, 122.9 mV, 3.3 mV |

The tt run also counted two stray toggles (units[1] at 2.07 us and fine[0] at 3.77 us), the solver errors of doc/notes/register_upsets.md, so its orbit was reached after two wrong ring steps.

At ff_cold the transistors held a 10-clock orbit with 122.9 mV of ripple where the calculation of that commit gave two clocks and 62 mV, with no stray toggle in that run. The ripple still meets 150 mV, but the period misses four clocks.

### The unit's slope

The ring count read at every CLKR edge of that run shows the cause. The loop moves between two two-clock orbits, one between levels 11 and 12 (ring 2 with fine count 3, ring 3 with fine count 0), and one between levels 10 and 11, and the calculation holds each of them alone. On transistors the first sits about 5 mV higher and the second about 6 mV lower than in the calculation, so the lower sample of the first lands within 1 mV of VREF and the upper sample of the second below it, and the loop passes from one orbit to the other every five clocks.

The calculation took each unit as a conductance from VIN. A DC sweep of one unit from 1.2 to 1.4 V at each corner's VIN and range code (netlist of commit ddf4bbf, schematic) gives a slope well below that conductance.

| Corner | VIN | Unit at 1.3 V | Slope dI/dVOUT | Slope over I/(VIN - 1.3 V) | Source behind the slope |
|---|---|---|---|---|---|
| tt | 1.80 V | 0.216 mA | 0.340 mA/V | 0.79 | 1.935 V |
| ss_hot | 1.62 V | 0.181 mA | 0.482 mA/V | 0.85 | 1.676 V |
| ss_cold | 1.62 V | 0.174 mA | 0.393 mA/V | 0.73 | 1.741 V |
| ff_cold | 1.98 V | 0.290 mA | 0.305 mA/V | 0.71 | 2.252 V |

With each unit as its current and slope, that is a conductance to the source in the last column, and with each corner's delays read from the steady runs of commit ddf4bbf (CLKC to UP 0.37, 0.56, 0.53 and 0.25 ns, CLKC to the fine count's output 2.15, 3.18, 3.81 and 1.43 ns at tt, ss_hot, ss_cold and ff_cold), the calculation gives 10 clocks, 123 mV and 5 mV of error with a 0.98 mA sink at ff_cold, against the transistors' 10 clocks, 122.9 mV and 3.3 mV at 0.97 mA. The delays alone changed no figure there. ORBIT_CORNERS now carries these sources and delays.

Over 0.9 to 1.1 mA with the three fine offsets (`tclsh scripts/loop_orbits.tcl --law quarter --aux 1.25 --fine 0.5/0.25,0.525/0.2625,0.475/0.2375 --load resistor,sink --loads 0.9,1.1,0.01` with ORBIT_CORNERS) tt, ss_hot and ss_cold hold two clocks with either load, at 29 to 42 mV of ripple. At ff_cold the resistor holds two clocks (61 to 63 mV), but the current sink holds 6 to 10 clocks at 0.90 to 0.92, 0.98 and 1.05 mA with 123 to 126 mV, and ff_res_high with a sink holds 14 to 26 clocks at up to 89 mV. No auxiliary ratio from 1.0 to 1.5 removes the long orbits at ff_cold with a sink. The ripple rows hold there, but the sweep's period row with a current sink at ff_cold misses, so the control law needs another change at the fast corner. The 0.2 to 5 mA tables above were made with the conductance from VIN. `make orbits LAW=quarter` with the new ORBIT_CORNERS (commit 1b64303 or later) gives, over 0.2 to 5 mA with both loads and the three fine offsets, a mean error of at most 31 mV at every corner (40 mV target), a start from reset settled within 3.0 us at 5 mA and 3.7 us at 0.2 mA, and orbits longer than four clocks up to 0.63 mA at the slow corners, 0.84 mA at tt, 1.05 mA at ff_cold and 1.33 mA at ff_res_high with a sink, with at most 139 mV of ripple (ff_cold, sink). Many of them do not repeat within the kept clocks (shown as Inf clocks by the script).

The cause is the quantisation of a two-clock orbit. Between levels n and n + 1 (in quarter units) the up clock carries n + 1 quarters plus the auxiliary 1.25 units and the down clock n quarters, so the orbit's mean current is n/4 + 0.75 units and steps by a quarter unit from one orbit to the next. A load between two of them leaves up to an eighth of a unit to be taken up by VOUT itself. A resistor does that by moving its own current. A sink does not, so only the units' slope can, and at ff_cold about four units on (the auxiliary unit included) at 0.305 mA/V each need about 30 mV of shift in VOUT to absorb an eighth of a 0.29 mA unit, where the conductance from VIN needed 21 mV. A two-clock orbit of 60 mV can only move its mean by less than half its ripple before a sample stops straddling VREF, so the loop passes between neighbouring orbits instead of settling in one. Finer steps, units with more slope (a larger share of the drop across their resistor), or an auxiliary step that scales with the load would each shrink the mismatch or the shift that absorbs it. In the calculation alone, a unit whose slope is 0.9 of its conductance from VIN at ff_cold (0.71 now) holds two clocks with a sink over 0.9 to 1.1 mA there with all three fine offsets, and 0.8 still leaves 6 clocks at 0.90 to 0.91 mA. At ff_res_high, with its higher capacitance, a slope of 0.9 still leaves 10 to 16 clocks at 0.90 to 1.09 mA, so the slope alone does not close the release sweep's C3 case.

