# Crold

Crold is a 32-unit digital LDO for an always-on logic domain on SKY130. It regulates VOUT to a 1.3 V reference from a 1.62 to 1.98 V supply, from -40 to 125 C, at 0.2 to 5 mA, with its 400 pF output capacitor inside the IP.

A StrongARM comparator samples VOUT against VREF on the rising edge of the loop clock. The loop clock is CLK itself in fast mode and one CLK pulse in ten in slow mode, passed by a single clock gate, so the comparator and the register see the same 5 ns pulse at both speeds. A current-starved one-shot starts on the same edge, and the end of its pulse, tc later, clocks a ring of 32 register bits that turn pass units on and off one at a time. Waiting tc rather than half a clock period shortens the loop delay, which lowers the highest limit-cycle mode that the loop can hold at light load (Aging-aware digital LDO regulators, Reduced Clock Pulse Width, section 4.3). In slow mode, once the loop has turned, each decision moves the output by a quarter unit: a two-bit fine count drives a half and a quarter unit, and only its carry and borrow step the ring. An auxiliary unit of 1.25 unit currents follows the comparator's latch directly and adds a proportional path, and a second part of 1.35 units joins it in fast mode. Both were sized by a discrete-time calculation of the loop, which holds a two-clock orbit over 0.9 to 1.1 mA at every corner with a resistive load. With a current sink at ff_cold the loop passes between neighbouring two-clock orbits at some loads near 1 mA, 6 to 10 clocks with up to 126 mV of ripple, in the calculation and on transistors, and this stands open (doc/notes/loop_orbits.md). Each unit's current is held between 0.165 and 0.30 mA over the whole supply range by five supply ranges: a second instance of the comparator, clocked at a fraction of the slow clock, compares a resistor divider of VIN against VREF, and the controller filters its decisions into a range code that switches range legs in every unit (doc/notes/supply_compensation.md).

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

Every figure below is from the schematic, with junction areas and estimated wire loads, at the corner named, from the run named. None comes from an extracted layout or from the model yet.

The table comes from a whole `.ci/run` on a clean clone of commit 84587f0 with an empty HOME (doc/notes/cpu_time.md).

| Figure | Value | Corner | Specification's limit |
|---|---|---|---|
| Mean output error, slow mode, 1 mA | 16.6 mV (function_tt met) | tt | 80 mV |
| Mean output error, slow mode, 1 mA | 8.3, 7.6 mV | ss_hot, ss_cold | 80 mV |
| Mean output error, slow mode, 1 mA, 5 to 8 us of an 8 us run | 1.9 mV | ff_cold | own row, 60 mV |
| Limit-cycle period, slow mode, 1 mA | 2 clocks | tt, ss_hot, ss_cold, ff_cold (8 us) | 4 clocks |
| Ripple, slow mode, 1 mA | 39.9, 27.7, 26.9 mV; 59.1 mV over 5 to 8 us | tt, ss_hot, ss_cold; ff_cold | 150 mV |
| Controller current, slow mode, 1 mA | 33.4 uA | tt | 50 uA |
| Start-up from reset release | 1.68, 1.77, 1.89 us | tt, ss_hot, ss_cold | 10 us |
| Last supply-range step from the start of the supply ramp | 2.04 us | tt | own row, 3 us |
| Droop, 1 to 3 mA in 10 ns, two step phases | 107.8 and 145.4, 104.8 and 129.0, 128.2 and 159.4, 108.1 and 126.0 mV | tt, ss_hot, ss_cold, ff_cold | 350 mV |
| Recovery after the step | 0.134 us at most | ss_cold | 2 us |
| tc over the loop delay sum, fast and slow mode | 2.81 and 2.08; 3.31 and 2.32 | ss_hot; ss_cold | 1.2 |
| Pulse width tc | 1.24 to 3.36 ns | ff_cold to ss_cold | own row, 4.5 ns |
| Shortest tc of the pulse generator bench | 2.75, 3.33 ns | ss_hot, ss_cold | own row, at least 1.75 ns |
| Stray register toggles | 2 at tt, 1 at ss_cold; 0 at ss_hot, in the 8 us ff_cold run and in every step run (solver flips, signoff/pending) | all four | own rows, 0 |
| Comparator delay at 5 mV overdrive | 0.575 ns | ss_hot | own row, 0.6 ns |
| Comparator offset, mean - 3 sigma and mean + 3 sigma of 30 samples | -11.8 and 8.8 mV | ff_cold | own row, 15 mV |
| Unit current over every range code and VIN | 0.171 to 0.287 mA | all four | own rows, 0.165 to 0.30 mA |
| Half and quarter unit against their share | 0.31 and 0.47 % at most | ff_cold | own rows, 5 % |
| Range tap settling at the first check after a change | 1.20 mV | ss_hot | own row, 1 mV |
| Controller transistors | 2,430 | none | own row, 2,000 |

In slow mode the fine count's D pin sets the delay sum.

Outside CI, two 20 us steady runs at ff_cold of commit b23c663 (schematic, no mismatch) held a two-clock orbit at 1 mA with 59.1 mV of ripple and 1.9 mV of error, and a ten-clock orbit with a 0.97 mA current sink, 122.9 mV and 3.3 mV, which misses the period row (doc/results/ff_cold_20us.md).

The whole sign-off table, with every row of the specification, is written by `signoff run signoff/dldo.toml` to build/signoff/dldo/spec/table.md. Rows that are not met, and parts that are not built yet, are listed with their figures in signoff/pending, which CI prints.

## Run time of CI

The whole `.ci/run` on a clean clone of commit 84587f0 with an empty HOME took 5,819 s (97 minutes) on this 8-core machine and ended SIGNOFF OPEN: build and tests under a minute, the spec check 5,769 s and the planted fault 24 s. CI runs one wave of long runs side by side. The 20 us steady runs at ss_hot, tt and ss_cold need about 75 to 88 minutes of a core each, the step runs 49 to 70 minutes, the 8 us ff_cold run about 44 minutes, and each timing job 10 to 25 minutes, while the block benches fill the cores that the step runs free (doc/notes/cpu_time.md). Each whole-circuit run holds about 1.75 GB, so the wave needs about 14 GB. A machine with fewer than 8 cores cannot run CI within 120 minutes.

CI cannot reach the aim of 30 minutes. A 20 us run of this circuit in ngspice takes 73 to 89 minutes of one core, because the 100 MHz bench clock and the register switching set about 4.7 time points a nanosecond, each of several Newton iterations over about 2,800 transistors. The steady and step decks run at trtol 3 with device bypass at ngspice's default tolerances, because looser settings let the comparator and the registers resolve wrongly (doc/notes/cpu_time.md, doc/notes/register_upsets.md).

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
make steady          # builds every netlist and runs the 20 us steady bench at tt, 1 mA, about 100 minutes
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

`make sweep` runs sweep/dldo_sweep.toml, which includes the locked signoff/dldo_sweep.limits.toml and adds the own supply rows at the unit current's peak and trough and the current-sink rows at the orbit calculation's worst load near 1 mA (sink = 1 in the steady deck). `make crossings` runs crossings/dldo_crossings.toml. Each writes its page, doc/results/sweep.md or doc/results/crossings.md, with scripts/results.tcl from signoff's table, naming the commit that ran, the corners covered and every row and point, met or not. The pages in the repository are generated files from the runs they name. Keep at most about eight whole-circuit runs on a 24 GB machine, because each holds about 1.75 GB.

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
