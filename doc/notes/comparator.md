# Comparator

The comparator is a StrongARM latch with an nfet_01v8 input pair, followed by a NAND SR latch. It evaluates while CLKC is high and precharges while CLKC is low. UP is high when INN (VOUT) is below INP (VREF), and UPB is its complement.

While CLKC is low, MPCS, MPCR, MPIS and MPIR hold the latch outputs (`latch_s`, `latch_r`) and the integration nodes (`int_s`, `int_r`) at VDDC. When CLKC rises, MTAIL pulls the tail down and the input pair discharges `int_s` and `int_r` at rates set by INP and INN. Once these nodes have fallen by about a threshold, the cross-coupled MLNS/MLNR and MLPS/MLPR regenerate, and the side whose input is higher pulls its latch output to VSS. MTAIL is small, so the pair integrates at a low overdrive and the latch nfets' own mismatch is divided by a larger gain. A second tail device, MBOOST, is driven by CLKC through two inverters (MDL1N/P, MDL2N/P). It turns on after the integration and speeds up the regeneration without spoiling the gain.

Each latch output drives one small inverter (MISN/P, MIRN/P) and then a second inverter (MDSN/P, MDRN/P), whose outputs `set_n` and `reset_n` are the active-low inputs of the NAND SR latch. The first inverters are in the same state during every precharge, so both latch outputs see the same load whatever decision is stored. While CLKC is low both `set_n` and `reset_n` are high and the SR latch holds the last decision. If the StrongARM has not resolved when CLKC falls, both stay high and the previous decision is kept.

Four 1 pF cap_mim_m3_1 capacitors (C1 to C4) on INP are part of the cell. At each rising edge the input pair draws its channel charge from INP, and VREF is delivered through 1 kOhm. Without the capacitors INP dipped by about 90 mV during the decision. INN needs no filter, because VOUT carries the 400 pF output capacitor.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDC | supply | controller supply, 1.62 to 1.98 V |
| VSS | ground | |
| CLKC | input | loop clock from the controller's clock gate, evaluate while high |
| INP | input | VREF, 1.3 V behind 1 kOhm, carries the 4 pF filter |
| INN | input | VOUT |
| UP | output | high when INN is below INP, drives a buf_8 and 20 fF of wire |
| UPB | output | complement of UP, drives a buf_2 and 10 fF of wire |

The gate load on CLKC is estimated at about 11 fF from the gate areas of MTAIL, the four precharge pfets and MDL1N/P.

## Sizes

Every transistor is a single instance with nf=1, and drain and source areas are given as numbers (W times 0.29 um). The kit's Vt mismatch for nfet_01v8 grows with 0.064/L on top of the usual 1/sqrt(WL) term, so short devices match much worse than their area suggests.

| Device | Type | W / L (um) | Reason |
|---|---|---|---|
| MTAIL | nfet_01v8 | 1.5 / 0.15 | clocked tail, small for a low overdrive on the pair |
| MBOOST | nfet_01v8 | 3 / 0.15 | boost tail, on after the integration |
| MINP, MINN | nfet_01v8 | 12 / 0.3 | input pair, about 3 mV of offset sigma from the pair |
| MLNS, MLNR | nfet_01v8 | 3 / 0.25 | latch nfets, L = 0.25 halves their Vt mismatch against 2 / 0.15 |
| MLPS, MLPR | pfet_01v8 | 2 / 0.15 | latch pfets, 50 mV on one of them moves the offset by only 0.2 mV |
| MPCS, MPCR | pfet_01v8 | 0.5 / 0.15 | output precharge |
| MPIS, MPIR | pfet_01v8 | 0.5 / 0.15 | integration node precharge |
| MDL1N, MDL1P | nfet, pfet_01v8 | 0.42 / 0.5, 0.84 / 0.5 | boost delay, long L holds MBOOST off through the integration |
| MDL2N, MDL2P | nfet, pfet_01v8 | 0.42 / 0.15, 0.84 / 0.15 | MBOOST gate driver |
| MISN, MIRN | nfet_01v8 | 0.42 / 0.15 | isolation inverters |
| MISP, MIRP | pfet_01v8 | 2 / 0.15 | strong pfet, so the inverter trips early on the falling output |
| MDSN, MDRN | nfet_01v8 | 2 / 0.15 | drive `set_n` and `reset_n` low, the timed edge |
| MDSP, MDRP | pfet_01v8 | 1 / 0.15 | precharge edge, not timed |
| MUPS | pfet_01v8 | 4 / 0.15 | raises UP into about 27 fF |
| MUNH, MUNS | nfet_01v8 | 5 / 0.15 | lower UP, two in series |
| MBPR | pfet_01v8 | 4 / 0.15 | raises UPB, the first gate of the falling UP path |
| MUPH, MBPH | pfet_01v8 | 1 / 0.15 | hold UP and UPB, off the timed path |
| MBNH, MBNR | nfet_01v8 | 2 / 0.15 | lower UPB, off the timed path |
| C1 to C4 | cap_mim_m3_1 | 22 / 22 | 4 pF VREF filter, about 2000 um2 |

In both NANDs the transistor gated by `set_n` or `reset_n` is the one at VSS. Its source and drain then sit at VSS in either stored state, so its gate load does not depend on the decision.

## Testbenches

Every deck drives CLKC as the controller does, from a sky130_fd_sc_hd__dlclkp_4 clock gate on a 100 MHz CLK that comes through 50 Ohm from a pulse with 200 ps edges. The gate's GATE input comes from a bench source, which is high throughout at `tper=10n` and passes one CLK pulse in ten at `tper=100n`, so CLKC carries the same 5 ns pulse at both speeds. GATE moves 1 ns after a CLK rising edge, while the gate's latch is shut. CLKC is loaded as in the regulator, with the pulse generator (its CLKR driving a clkbuf_8 and 10 fF) and 15 fF of wire. UP and UPB are loaded as in the port table. The kit cells and the pulse generator have their own supply, so VDDC carries only the comparator's current. INP is a 1.3 V source behind 1 kOhm. INN is driven through 50 Ohm into 10 pF, which stands in for the stiff VOUT node and settles within 0.5 ns.

| Deck | What it does | Figures |
|---|---|---|
| benches/comparator_delay.sp | 100 MHz, INN steps to 5 mV below and 5 mV above VREF on alternate cycles, 1 ns after CLK falls | tdc_rise_ns and tdc_fall_ns (CLKC 50% to UP 50%, cycles 5 and 6), tdc_ns (the larger), kick_peak_mv (largest deviation of INP from 1.3 V) |
| benches/comparator_current.sp | 10 MHz, 5 ns high and 95 ns low as the clock gate makes it, INN alternating as above so that UP toggles every cycle | ivddc_ua, the mean VDDC current over four whole cycles |
| benches/comparator_offset.sp | 100 MHz, INN ramps from 25 mV below to 25 mV above VREF in 250 cycles (0.2 mV a cycle) and back down, at trtol 3 | offset_mv, the mean of the two trips (INN at the first falling edge of UP on the way up and at the first rising edge on the way down) minus VREF, and hysteresis_mv, the upward trip minus the downward one |

Each delay target is searched only from the start of its own cycle, so a missed decision reads as 10 ns or more rather than as a plausible delay. In the offset bench, an offset outside the ramp leaves UP with no edge, the measure fails and the run is void. The offset deck has parameters for the loop clock period (`tper`), the ramp (`span`, `ncycles`) and the VREF source resistance (`rref`), which `--at` can set.

To run the benches, list comparator as a cell with the schematic netlist `build/spice/{cell}.spice` and add these entries to the configuration:

```toml
[[bench]]
name = "comparator_delay"
deck = "benches/comparator_delay.sp"

[[bench]]
name = "comparator_current"
deck = "benches/comparator_current.sp"

[[bench]]
name = "comparator_offset"
deck = "benches/comparator_offset.sp"
```

Then build the netlist and run a corner:

```sh
make build/spice/comparator.spice
signoff sim -j 1 CONFIG comparator_delay comparator_current --corner ss_hot
```

## Results

Every figure in this section comes from the schematic netlist, through `signoff sim -j 2 CONFIG comparator_delay comparator_current comparator_offset --corner tt,ss_hot` with a scratch configuration that holds the entries above. The earlier figures, from the same schematic with CLKC driven by an or2_2 from a 150 ps pulse and loaded by the comparator alone, were taken in the same way with copies of the earlier decks.

| Corner | Driver | CLKC rise, 20 to 80% (ps) | tdc rise (ns) | tdc fall (ns) | tdc (ns) | ivddc at 10 MHz (uA) | kick peak (mV) | offset, no mismatch (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | or2_2 | 50 | 0.357 | 0.368 | 0.368 | 2.72 | 3.8 | -0.59 |
| tt | dlclkp_2 | 141 | 0.390 | 0.400 | 0.400 | 2.71 | 3.9 | -0.62 |
| ss_hot | or2_2 | 66 | 0.532 | 0.560 | 0.560 | 2.69 | 3.3 | 0.01 |
| ss_hot | dlclkp_2 | 187 | 0.583 | 0.609 | 0.609 | 2.69 | 3.3 | -0.10 |
| ss_hot | dlclkp_4 | | 0.550 | 0.575 | 0.575 | | 3.3 | |

The CLKC rise time was measured at the fifth clock edge of the delay deck. The clock gate drives the full CLKC load with an edge about three times slower, and the comparator resolves 30 to 50 ps later, so tdc at ss_hot is now 0.609 ns against its target of 0.6 ns. The whole-circuit timing bench reads 0.613 ns (`signoff sim CONFIG timing --corner ss_hot --at slow=0`, schematic), so the block bench now agrees with the circuit. The current, the kickback and the offset without mismatch barely move.

The 0.609 ns missed the own comparator_delay row, so the controller now gates CLKC with a dlclkp_4, which costs four transistors. The delay deck with that gate reads 0.575 ns at ss_hot (`signoff sim` on a copy of the delay deck with the dlclkp_4, schematic), and the block benches now use it. The dlclkp_2 rows above are kept as the record of the miss.

The offset over 30 mismatch samples was run once at each corner with `signoff sim -j 1 CONFIG comparator_offset --corner CORNER --samples 30` and a row with `samples = 30` and `statistic = "3sigma"`.

| Corner | Mean (mV) | Sigma (mV) | 3 sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) | Range of samples (mV) |
|---|---|---|---|---|---|---|
| tt | -0.88 | 3.32 | 9.96 | -10.83 | 9.08 | -7.82 to 4.83 |
| ss_hot | -0.12 | 3.75 | 11.24 | -11.36 | 11.13 | -7.88 to 8.01 |
| ss_cold | -0.14 | 3.28 | 9.83 | -9.97 | 9.68 | -6.91 to 5.56 |
| ff_cold | -2.98 | 3.49 | 10.47 | -13.45 | 7.49 | -10.74 to 1.65 |

The sigma is largest at ss_hot. The excursion from zero is largest at ff_cold, where the mean is -3 mV, and reaches -13.4 mV. The row's 3sigma statistic with a lone max judges only the mean plus 3 sigma, so a row that must bound the magnitude needs `min = -15` as well. The same 30 seeds at tt with the earlier or2_2 driver gave a sigma of 4.07 mV (mean 0.66 mV, from -6.01 to 8.07 mV), so the slower clock edge lowers the sigma by about a fifth, probably because the pair integrates for longer before the latch regenerates.

## Results with the or2_2 driver

The tables from here to the end of the offset section were taken with the earlier or2_2 driver, through `signoff sim -j 1 CONFIG comparator_delay comparator_current --corner CORNER`.

| Corner | tdc rise (ns) | tdc fall (ns) | tdc (ns) | Target (ns) | ivddc at 10 MHz (uA) | kick peak (mV) |
|---|---|---|---|---|---|---|
| tt | 0.357 | 0.368 | 0.368 | | 2.72 | 3.8 |
| ss_hot | 0.532 | 0.560 | 0.560 | 0.6 | 2.68 | 3.3 |
| ss_cold | 0.502 | 0.522 | 0.522 | 0.7 | 2.42 | 2.9 |
| ff_cold | 0.253 | 0.252 | 0.253 | | 2.76 | 4.7 |

The current target is 4 uA at tt. The fall is slower than the rise because a falling UP passes through both NANDs. The current column was taken with the earlier 60 ns high, 40 ns low slow waveform, and the bench now drives the 5 ns pulse of the single clock gate.

## Crossings

These runs used extra corners in the scratch configuration. ss at 1.62 V with res and cap high is exactly ss_hot and ss_cold above.

| Case | tdc rise (ns) | tdc fall (ns) | tdc (ns) | ivddc (uA) | kick peak (mV) |
|---|---|---|---|---|---|
| ss, 1.62 V, 125 C, res and cap low | 0.534 | 0.557 | 0.557 | 2.68 | 4.3 |
| ss, 1.62 V, -40 C, res and cap low | 0.504 | 0.519 | 0.519 | 2.42 | 3.8 |
| ff, 1.62 V, 125 C, res and cap low | 0.392 | 0.412 | 0.412 | 3.57 | 4.7 |
| ff, 1.62 V, 125 C, res and cap high | 0.390 | 0.414 | 0.414 | 3.57 | 3.5 |

The leakage at ff and 125 C brings the current to 3.6 uA, which is still under the 4 uA that is set for tt.

## Offset and kickback

`signoff sim -j 1 CONFIG comparator_offset --corner tt --samples 30` gave offset_mv from -6.01 to 8.07 mV, with a mean of 0.66 mV and a sigma of 4.07 mV. Three sigma is 12.2 mV. With 30 samples the sigma is known only to about 13%, so it may lie between about 3.2 and 5.5 mV.

Without mismatch (no `--samples`), the same bench gives the following.

| Case | offset_mv |
|---|---|
| tt, 100 MHz, VREF behind 1 kOhm | -0.59 |
| tt, 100 MHz, VREF stiff (`--at rref=1`) | -0.55 |
| tt, 100 MHz, ramp falling (`--at span=-25m`, edge measured on UP rising) | -0.73 |
| tt, 10 MHz, VREF behind 1 kOhm (`--at "tper=100n thigh=60n ncycles=100"`) | -2.22 |
| tt, 10 MHz, VREF stiff (same, with `rref=1`) | -0.28 |
| ss_hot | 0.01 |
| ss_cold | 0.48 |
| ff_cold | -1.23 |

The rising and falling ramps differ by 0.14 mV, which is below the 0.2 mV step of the ramp, so the latch shows no measurable hysteresis. The 10 MHz runs step 0.5 mV a cycle.

The kickback error is the difference between a VREF behind 1 kOhm and a stiff one. In slow mode it is -1.9 mV, against a budget of 5 mV. In fast mode it nearly vanishes (-0.05 mV), probably because the filter, with its 4 ns time constant, has not yet settled from the opposite kick at the falling edge. Because the steady-state rows run in slow mode, the slow-mode figure is the one to count.

## Problems met

The first cut drove the NAND latch straight from the StrongARM outputs, with the latch output's nfet at VSS in the NAND stack and the input's nfet above it. Its gate load then depended on the stored state, and without mismatch a rising ramp flipped the decision only 61 mV past VREF. Moving the input nfet to VSS left a hysteresis of about 6 mV, most likely from the state-dependent overlap capacitance of the NAND pfets and their Miller coupling. The pair of isolation inverters brought it below the 0.2 mV step of the ramp.

Behind 1 kOhm, the channel charge of the input pair pulled INP down by up to 90 mV at every rising edge, and in the delay bench the comparator decided that INN was higher in every cycle. The INP filter fixed this. With 2 pF and the final input pair, the slow-mode kickback error was -3.5 mV, so the filter was doubled to 4 pF.

With a 4 / 0.15 tail, a 4 / 0.3 input pair and 2 / 0.15 latch nfets, the offset sigma over 30 samples was 9.8 mV. A 10 mV source in series with the gate of one latch nfet moved the offset by 6.5 mV, because the pair integrates at a high overdrive at 1.3 V of common mode and the short latch nfets match poorly in this kit. A small tail, a wider input pair and L = 0.25 latch nfets lowered that share to about a quarter, but the delay at ss_hot rose to 0.68 ns. MBOOST and the skewed inverter and NAND sizes brought it back to 0.56 ns, at a share of 0.39. With a shorter boost delay (L = 0.3 in MDL1N/P), ss_hot reached 0.54 ns but the sigma grew from 4.07 to 4.76 mV on the same seeds, so L = 0.5 was kept.

`signoff sim --samples` runs the samples in parallel unless you pass `-j 1`.

The own comparator_offset row then failed in CI. signoff/dldo.toml samples the offset at ff_cold with its own seeds, and those 30 samples gave a mean of -4.87 mV and a sigma of 5.35 mV, so mean minus 3 sigma is -20.9 mV against -15 mV (from -23.15 to 1.43 mV; the same figures from the last CI run and from `signoff sim signoff/dldo.toml comparator_offset --corner ff_cold --samples 30`, schematic). Without the sample at -23.15 mV the other 29 still give a mean of -4.24 mV and a sigma of 4.16 mV, -16.7 mV. The 30 seeds of the scratch configuration above had given -13.45 mV at the same corner, so the two sets of 30 samples differ by more than a 30-sample sigma is expected to. The cause lies in two parts. The mean at ff_cold is systematic, about -3 to -5 mV with either set of seeds, where tt, ss_hot and ss_cold hold within 1 mV of zero, which points at the kickback into VREF's 1 kOhm source and 4 pF filter, whose edges are fastest at ff_cold. The sigma is larger than the input pair's share alone. No fix is built yet: a larger VREF filter or a neutralised input pair would attack the mean, and a 16 / 0.3 pair the sigma at some cost in delay. The row stood in signoff/pending with its figure.

Most of that figure came from the solver, not the circuit. Read in both directions, sample 7 of those seeds at ff_cold tripped three times on the way up (UP fell at 1.2892 V, rose again at 1.3008 V and fell for good at 1.3108 V) and at the same three places on the way down, so a third of the samples showed a negative hysteresis of 11 to 21 mV. With INN held at fixed values, and on a short ramp with a 10 ps step limit, the same sample decided correctly everywhere outside its 1.2 mV offset. At ngspice's default trtol of 7 one 50 ps step can hold the whole regeneration, which then resolves the wrong way against up to 11 mV of overdrive. The regulator decks already run at trtol 3 for this reason (design review D11), and the offset deck now does too. On the short ramp trtol 3 alone gave the same decisions as the 10 ps limit. The deck also ramps back down and takes the mean of the two trips, so that a real hysteresis from kickback or decision memory cannot read as offset.

With both changes the same 30 seeds give a mean of -1.51 mV and a sigma of 3.43 mV at ff_cold, so mean minus 3 sigma is -11.8 mV and mean plus 3 sigma 8.8 mV against 15 mV (from -11.91 to 4.87 mV; hysteresis 0.07 to 0.40 mV; `signoff sim signoff/dldo.toml comparator_offset --corner ff_cold -j 2`, schematic, commit b23c663 with the new deck). The other three corners were not rerun with the new deck.

## Open points

- With the controller's clock gate driving CLKC, tdc at ss_hot is 0.609 ns against 0.6 ns and misses its own row by 9 ps. A sample with an offset of 3 mV sees only 2 mV of effective overdrive in one direction, which costs about another 50 ps. A 16 / 0.3 input pair would lower the offset but was measured at 0.58 ns with the or2_2 driver.
- The offset sigma is 3.3 to 3.75 mV over the corners with the clock gate, under the 5 mV target, but 30 samples bound it only to about 13%.
- The supply-range comparator will compare a divided VIN on INN. A high-impedance divider needs its own filter capacitor there, because this cell filters only INP.
- With exactly equal inputs and no mismatch, both latch outputs can fall together, and the SR latch then sees both inputs low. Mismatch and noise break this tie in practice, and the bench steps never reach it.
- The figures are for the schematic. The layout must keep the input pair, the latch nfets and the isolation inverters symmetric, and the extracted delay must be checked against the ss_hot budget.
