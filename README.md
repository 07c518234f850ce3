# Crold

Crold is a 32-unit digital LDO for an always-on logic domain on SKY130. It regulates VOUT to a 1.3 V reference from a 1.62 to 1.98 V supply, from -40 to 125 C, at 0.2 to 5 mA, with its 400 pF output capacitor inside the IP.

A StrongARM comparator samples VOUT against VREF on the rising edge of the loop clock. The loop clock is CLK itself in fast mode and one CLK pulse in ten in slow mode, passed by a single clock gate, so the comparator and the register see the same 5 ns pulse at both speeds. A current-starved one-shot starts on the same edge, and the end of its pulse, tc later, clocks a ring of 32 register bits that turn pass units on and off one at a time. Waiting tc rather than half a clock period shortens the loop delay, which lowers the highest limit-cycle mode that the loop can hold at light load (Aging-aware digital LDO regulators, Reduced Clock Pulse Width, section 4.3). In slow mode, once the loop has turned, each decision moves the output by a quarter unit: a two-bit fine count drives a half and a quarter unit, and only its carry and borrow step the ring. An auxiliary unit of 1.25 unit currents follows the comparator's latch directly and adds a proportional path, and a second part of 1.35 units joins it in fast mode. Both were sized by a discrete-time calculation of the loop, which holds a two-clock orbit over 0.9 to 1.1 mA at every corner with a resistive load and with a current sink (doc/notes/loop_orbits.md). Each unit's current is held between 0.165 and 0.30 mA over the whole supply range by five supply ranges: a second instance of the comparator, clocked at a fraction of the slow clock, compares a resistor divider of VIN against VREF, and the controller filters its decisions into a range code that switches range legs in every unit (doc/notes/supply_compensation.md).

```
 CLK 100 MHz -->+--------------+ CLKC  +-----------+ CLKR
 SLOW --------->| /2, /5, clock|------>| pulsegen  |--------+
 RST_N -------->| gates        |       | (tc)      |        |
                +--------------+       +-----------+        v
                          CLKC  +------------+  UP   +---------------+ G, GF   +------------+
 VREF ------------------------->| comparator |--+--->| ring of 32    |-------->| pass_array |--> VOUT
 VOUT --+---------------------->| + SR latch |  |    | units (logic) |         | 32.75+aux  |     |
        |                       +------------+  +-------- GAUX, GAUXF -------->|            |     |
        +-- out_cap 400 pF -- VSS                                              +------------+     |
                                                                               VIN --+       load +
```

## Results

Every figure below is from the schematic, with junction areas and estimated wire loads, at the corner named, from the run named. None comes from an extracted layout or from the model yet. The layout of the comparator and pulse generator is the next step of the work.

The first table comes from the CI runs of commits 9edc3f8 and 2bda81f on a clean clone (`signoff run signoff/dldo.toml`), which gave the same figures, the second from `make sweep CORNER=tt` at commit 6156132 and `make crossings` at commit 9edc3f8. The commits hold the same circuits and the same steady and step decks; from 9edc3f8 on, the steady script also prints the output figures of an orbit that does not repeat. The level steps have two causes found so far (doc/notes/loop_orbits.md): at ss_cold the steady deck's trtol 5 let ngspice step across a register clock edge and lose a ring unit at the first double decision (the later ones were not examined), and at tt the supply-range code steps late because VIN sits 10 mV above a range threshold.

| Figure | Value | Corner | Specification's limit |
|---|---|---|---|
| Mean output error, slow mode, 1 mA | 7.4 mV (function_tt met) | tt | 80 mV |
| Mean output error, slow mode, 1 mA | 11.1, 13.4 mV; ff_cold stopped by its 75 minute time-out | ss_hot, ss_cold | 80 mV |
| Limit-cycle period, slow mode, 1 mA | 2 clocks; no period at tt and ss_cold, whose two-clock orbits step in level by about 50 mV (at tt a late supply-range step, at ss_cold ring units lost to solver errors) | ss_hot | 4 clocks |
| Ripple, slow mode, 1 mA | 179.9, 66.7, 194.9 mV (91.6 mV at tt over 6 to 20 us) | tt, ss_hot, ss_cold | 150 mV |
| Controller current, slow mode, 1 mA | 29.5 uA | tt | 50 uA |
| Start-up from reset release | 1.54, 1.65, 1.83 us | tt, ss_hot, ss_cold | 10 us |
| Droop, 1 to 3 mA in 10 ns, two step phases | 113.3 and 143.8, 103.5 and 127.9, 129.7 and 127.1, 77.3 and 137.6 mV | tt, ss_hot, ss_cold, ff_cold | 350 mV |
| Recovery after the step | 0.132 us at most | ss_cold | 2 us |
| tc over the loop delay sum, both speeds | 2.28 and 2.31 | ss_hot | at least 1.2 |
| Comparator delay at 5 mV overdrive | 0.575 ns | ss_hot | own row, 0.6 ns |
| Comparator offset, mean - 3 sigma of 30 samples | -20.9 mV | ff_cold | own row, 15 mV |
| Unit current over every range code and VIN | 0.171 to 0.287 mA | all four | own rows, 0.165 to 0.30 mA |
| Controller transistors | 2,594 | none | own row, 2,000 |

| Figure | Value | Corner | Run |
|---|---|---|---|
| Mean output error at 0.2 mA, two mismatch samples | 37.8 and 43.1 mV, mode 3 (6 and 7 clocks), ripple 155 mV | tt | `make sweep CORNER=tt` |
| Mean output error at 1 mA, two mismatch samples | 30.5 and 6.9 mV, ripple 197.5 and 208.9 mV; sample 1 never repeated, sample 2 held two clocks | tt | same |
| Mean output error at 5 mA, two mismatch samples | 36.1 and 0.5 mV, two-clock orbit, ripple 77.7 and 114.6 mV | tt | same |
| Auxiliary unit's worst case, 1 mA | 4 clocks, ripple 186.0 mV, error 5.5 mV | ff, 1.98 V, -40 C, high res and cap | `make crossings` |
| Unit current at the crossings | 0.171 to 0.290 mA | four crossings | same |

The whole sign-off table, with every row of the specification, is written by `signoff run signoff/dldo.toml` to build/signoff/dldo/spec/table.md. Rows that are not met, and parts that are not built yet, are listed with their figures in signoff/pending, which CI prints.

## Run time of CI

CI took 83 minutes (4,987 s) on this 8-core machine, on a clean clone of commit 2bda81f with an empty HOME and nothing else running: under a minute to build and test, 75 minutes for the specification rows and 8 minutes for the planted fault. Its steady runs took 47.5, 53.7 and 54.5 minutes at ss_hot, tt and ss_cold, and the ff_cold run was stopped by its 75 minute time-out, because the kit's registers and clock gates need about twice the Newton iterations at ff and -40 C; the four step runs took 36 to 49 minutes (doc/notes/cpu_time.md). Each whole-circuit run holds about 1.75 GB, so the wave of eight needs about 14 GB.

The aim of 30 minutes for CI is out of reach for this circuit in ngspice. A 20 us run of the whole regulator on transistors evaluates about 2,850 transistors at every Newton iteration, and the 100 MHz bench clock alone sets about three time points a nanosecond, so one steady run takes most of an hour on one core (doc/notes/cpu_time.md). CI holds one wave of long runs, four steady runs and four step runs side by side, each with a 75 minute time-out. A machine with fewer than 8 cores cannot run CI within 120 minutes.

## Ports

| Port | Direction | Description |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V, feeds the pass array |
| VDDC | supply | controller supply, tied to VIN on chip |
| VSS | ground | |
| VOUT | output | regulated 1.3 V |
| VREF | input | 1.3 V reference, from a source behind about 1 kOhm |
| CLK | input | 100 MHz clock, high for at least 4.2 ns, because its high time is the width of the loop clock pulse at both speeds |
| SLOW | input | 1 selects the 10 MHz loop clock (CLK divided by 10), 0 selects 100 MHz |
| RST_N | input | low turns every unit off and clears the divider |

## Set-up

You need the tools of the machine image: ngspice, xschem, Yosys with read_slang, tclsh with tcllib, the SKY130 kit under $PDK_ROOT, and `signoff`, the project's sign-off command, which the project needs and does not carry. On a fresh machine these two commands do the set-up, one running the main job and one the tests:

```
make steady          # builds every netlist and runs the 20 us steady bench at tt, 1 mA, about an hour
make test            # runs the tests of the measurement scripts
```

`make step` runs the load-step bench, and CORNER=ss_hot (or any corner of signoff/dldo.toml) moves either bench to another corner. `make slice` times a 2.5 us slice of the steady bench at tt. `make orbits` prints the loop orbit tables of doc/notes/loop_orbits.md for whole-unit steps, and `make orbits LAW=quarter` for quarter-unit steps.

## Sign-off

`.ci/run` installs what it needs, builds everything from source, runs `make test`, and runs `signoff run` on every configuration in signoff/. The last line of `signoff run` is its verdict, and only SIGNOFF PASS means that the design is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and the design is not signed off.

## Release sweep and crossings

Two more configurations run outside CI, because their runs take hours:

```
make sweep                   # the locked release sweep with mismatch, every corner, four to six hours on 8 cores
make sweep CORNER=tt JOBS=6  # the same at one corner, six runs side by side; the own supply rows then run there too
make crossings JOBS=4        # each block's shortest bench at the crossings of the corners, and one steady run
```

`make sweep` runs sweep/dldo_sweep.toml, which includes the locked signoff/dldo_sweep.limits.toml and adds the own supply rows at the unit current's peak and trough. `make crossings` runs crossings/dldo_crossings.toml. Each writes its page, doc/results/sweep.md or doc/results/crossings.md, with scripts/results.tcl from signoff's table, naming the commit that ran, the corners covered and every row and point, met or not. The pages in the repository are generated files from the runs they name. Keep at most about eight whole-circuit runs on a 24 GB machine, because each holds about 1.75 GB.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematics of the leaf blocks (comparator, pulsegen, pass_array, range_divider, out_cap) |
| rtl/ | the controller in SystemVerilog |
| spice/ | the hand-written top level with its estimated wire loads |
| benches/ | ngspice testbenches |
| scripts/ | synthesis, the gate netlist converter and the measurement scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| sweep/ | the release sweep's configuration, outside CI |
| crossings/ | the crossings' configuration, outside CI |
| tests/ | tests of the measurement scripts, their cases and the planted faults |
| doc/ | the design review table, the design notes and the results pages |
