# Slow-mode orbits and the auxiliary unit

The first cut held six-clock orbits at ss_hot and ff_cold at 1 mA (design review finding D10), with a half-strength auxiliary unit. The auxiliary unit was resized with a discrete-time calculation of the loop, scripts/loop_orbits.tcl (`make orbits`).

## The calculation

Between two decisions VOUT follows the exact exponential of the output capacitor, charged by the units that are on and discharged by the resistive load. A unit is a conductance that carries its measured current at 1.3 V, so a corner reduces to VIN, C, the unit current and the auxiliary ratio. The auxiliary unit switches 0.5 ns after the clock edge and the register 3.5 ns after it. Every load point is started from 96 states (0 to 10 units on, VOUT from 0.9 to 1.6 V, the auxiliary unit on or off), and the worst orbit that holds after 144 clocks is kept. The period is read as the steady bench reads it.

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

The auxiliary unit is 2.6 times a unit, with the same range legs, so its ratio holds over the supply ranges. Unit currents are those of the compensated array at each corner's VIN and range code (0 at 1.62 V, 3 at 1.80 V, 4 at 1.98 V), from a unit_current operating point on the schematic.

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
