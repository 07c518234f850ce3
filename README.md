# Crold

Crold is a 32-unit digital LDO for an always-on logic domain on SKY130. It regulates VOUT to a 1.3 V reference from a 1.62 to 1.98 V supply, from -40 to 125 C, at 0.2 to 5 mA, with its 400 pF output capacitor inside the IP.

A StrongARM comparator samples VOUT against VREF on the rising edge of the loop clock. The loop clock is CLK itself in fast mode and one CLK pulse in ten in slow mode, passed by a single clock gate, so the comparator and the register see the same 5 ns pulse at both speeds. A current-starved one-shot starts on the same edge, and the end of its pulse, tc later, clocks a ring of 32 register bits that turn pass units on and off one at a time. Waiting tc rather than half a clock period shortens the loop delay, which lowers the highest limit-cycle mode that the loop can hold at light load (Aging-aware digital LDO regulators, Reduced Clock Pulse Width, section 4.3). An auxiliary half unit follows the comparator's latch directly and adds a proportional path.

```
 CLK 100 MHz -->+--------------+ CLKC  +-----------+ CLKR
 SLOW --------->| /2, /5, one  |------>| pulsegen  |--------+
 RST_N -------->| clock gate   |       | (tc)      |        |
                +--------------+       +-----------+        v
                          CLKC  +------------+  UP   +---------------+ G[31:0] +------------+
 VREF ------------------------->| comparator |--+--->| ring of 32    |-------->| pass_array |--> VOUT
 VOUT --+---------------------->| + SR latch |  |    | units (logic) |         | 32 + aux   |     |
        |                       +------------+  +---------- GAUX ------------->|            |     |
        +-- out_cap 400 pF -- VSS                                              +------------+     |
                                                                               VIN --+       load +
```

## Results

Every figure below is from the schematic, with junction areas and estimated wire loads, at the corner named. None comes from an extracted layout or from the model yet. The rows of the specification that rest on 20 us runs (regulation, limit cycle, ripple, controller current, load step and start-up) are not measured yet, because such a run takes about an hour here (doc/notes/cpu_time.md). They stand open in signoff/pending.

| Figure | Value | Corner | Run |
|---|---|---|---|
| tc_margin, fast and slow mode | 1.49 and 1.55 | ss_hot | `signoff run signoff/dldo.toml` in the last .ci/run on a clean clone, with the circuits and benches of this version |
| tc_margin, fast and slow mode | 1.64 and 1.65 | ss_cold | same run |
| tc, largest over the corners | 3.29 ns | ss_cold, slow mode | same run |
| Comparator delay at 5 mV overdrive | 0.56 ns | ss_hot | same run |
| Comparator offset, mean plus 3 sigma of 30 samples | 12.9 mV | tt | same run |
| CLKR high width in fast mode, smallest | 2.19 ns | ss_cold | same run |
| Unit current at 1.3 V | 0.178 and 0.494 mA | ss_cold, ff_cold | same run |
| Controller transistors | 2,503 | none | same run |

The whole sign-off table, with every row of the specification, is written by `signoff run signoff/dldo.toml` to build/signoff/dldo/spec/table.md.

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

You need the tools of the machine image: ngspice, xschem, Yosys with read_slang, tclsh with tcllib, the SKY130 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. On a fresh machine these two commands do the set-up and run the work:

```
make steady          # builds every netlist and runs the 20 us steady-state bench at tt, about an hour
make test            # runs the measurement scripts' tests
```

`make step` and `make powerup` run the other full-length benches, and CORNER=ss_hot (or any corner of the configuration) moves them to another corner. These targets use long/dldo_long.toml, which gives each run room to finish and repeats the specification's limits at 1 mA. In CI the same benches hold a 12 minute time-out in signoff/dldo.toml, so their rows stay open there until a run fits.

`.ci/run` builds everything from source, runs `make test`, and runs `signoff run` on every configuration in signoff/. Only a last line of SIGNOFF PASS from `signoff run` means that the design is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematics of the leaf blocks (comparator, pulsegen, pass_array, out_cap) |
| rtl/ | the controller in SystemVerilog |
| spice/ | the hand-written top level with its estimated wire loads |
| benches/ | ngspice testbenches |
| scripts/ | synthesis, the gate netlist converter and the measurement scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement scripts, their cases and the planted faults |
| doc/ | the design review table and the design notes |
