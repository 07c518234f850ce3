# Pulse generator

The pulse generator makes CLKR, which rises tc after CLKC rises and falls when CLKC falls. CLKR is the AND of CLKC and a delayed copy of CLKC. The delay is set by a single node, `ramp`. While CLKC is low, MRESET holds `ramp` at VDDC. When CLKC rises, MRESET turns off and MSTARVE discharges `ramp` with a constant current. When `ramp` falls through the trip point of the detector (MDETP, MDETN), `delayed` rises, and the NAND and the output inverter raise CLKR. Only this falling edge of `ramp` is starved. When CLKC falls, the NAND ends the pulse within about 0.2 ns, and MRESET restores `ramp` well before the next rising edge at either clock speed.

The starving current comes from transistors only. MBIASP, a long pfet with its gate at VSS, feeds the diode-connected MBIASN, and MSTARVE mirrors MBIASN one to one. There is no resistor and no feedback loop, so the bias needs no start-up circuit. MDECAP holds the bias node steady against the gate charge that MSTARVE draws at each edge.

MSTARVE has no switch in series and conducts all the time. While CLKC is low its current flows through MRESET, which costs about 1.5 uA at tt. In return the starving device stays in saturation from one cycle to the next, so every ramp starts from the same state in slow and fast mode.

Because the bias pfet sees the full supply on its gate, its current follows the drive of a logic gate over process, temperature and supply. tc therefore tracks the delay of the sky130_fd_sc_hd logic that it must cover. A chain of kit inverters and a maj3, simulated by hand at the same corners, slows by 1.12 times from ss_hot to ss_cold, while tc grows by 1.21 times. At tt the two scale alike (0.69 of ss_hot), and at ff_cold tc is relatively shorter (0.45 against 0.54).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDC | supply | controller supply, 1.62 to 1.98 V |
| VSS | ground | |
| CLKC | input | loop clock from the controller's dlclkp_4 clock gate, also loads the comparator |
| CLKR | output | register clock, drives a clkbuf_8 and about 15 fF of wire |

## Sizes

Every device is a single instance with nf=1. Drain and source areas are given as numbers (W times 0.29 um).

| Device | Type | W / L (um) | Reason |
|---|---|---|---|
| MBIASP | pfet_01v8 | 0.42 / 3.5 | long L sets 3.2 uA at tt, gate at VSS keeps the current up at ss and -40 C |
| MBIASN | nfet_01v8 | 0.84 / 2 | mirror input, same geometry as MSTARVE |
| MDECAP | nfet_01v8 | 4 / 2 | about 70 fF on the bias node |
| MRESET | pfet_01v8 | 0.42 / 0.15 | minimum size keeps its turn-off charge on `ramp` small |
| MSTARVE | nfet_01v8 | 0.84 / 2 | its width sets the ramp current, and the planted fault widens it |
| MRAMPCAP | nfet_01v8 | 0.42 / 0.7 | ramp load, its L trims tc |
| MDETP | pfet_01v8 | 0.84 / 0.15 | equal to MDETN, so the trip point is below mid-supply |
| MDETN | nfet_01v8 | 0.84 / 0.15 | the low trip point flattens tc over temperature |
| MANDPA, MANDPB | pfet_01v8 | 0.84 / 0.15 | NAND pull-ups |
| MANDNA, MANDNB | nfet_01v8 | 0.84 / 0.15 | NAND series pull-downs |
| MOUTP | pfet_01v8 | 2 / 0.15 | output driver, 130 ps rise at ss_cold into the load |
| MOUTN | nfet_01v8 | 1 / 0.15 | output driver, 80 ps fall at ss_cold |

MRAMPCAP is only about a third of the capacitance on `ramp`. The rest is the detector gates and the drains on the node, and their junction areas alone lengthen tc by about 11% at ss_cold. You should therefore expect the extracted layout to move tc too, and retrim it with the L of MRAMPCAP.

## Testbench

benches/pulsegen.sp drives CLKC as the controller does, from a sky130_fd_sc_hd__dlclkp_4 clock gate on a 100 MHz CLK that comes through 50 Ohm from a pulse with 200 ps edges. A bench source on GATE passes the CLK pulses at 20, 120, 220 and 320 ns and then every pulse from 420 ns, so the bench runs four slow cycles and then eight fast ones, each with the 5 ns pulse of the gate. GATE moves 1 ns after a CLK rising edge, while the gate's latch is shut. CLKC also carries the comparator and 15 fF of wire, as in the regulator, and CLKR drives a clkbuf_8 and 10 fF. The first slow cycle starts from the operating point and the first fast cycle follows a long low phase, so neither is measured.

| Figure | Meaning |
|---|---|
| tc_min_ns, tc_max_ns, tc_ns | smallest, largest and mean tc over three slow and four fast cycles, CLKC 50% to CLKR 50% |
| pulse_ns | smallest CLKR high width over four fast cycles |
| clkr_idle_v | highest CLKR level in the 2 ns before a slow and a fast rising edge |
| ivddc_ua | mean VDDC current over two whole slow periods |

A failed measure makes the final figures fail to evaluate, so a missing edge cannot pass silently. To run the bench, list pulsegen as a cell with the schematic netlist `build/spice/{cell}.spice` and add this entry to the configuration:

```toml
[[bench]]
name = "pulsegen"
deck = "benches/pulsegen.sp"
```

Then build the netlist and run a corner:

```sh
make build/spice/pulsegen.spice
signoff sim CONFIG pulsegen --corner ss_hot
```

## Results

Every figure in this section comes from `signoff sim -j 2 CONFIG pulsegen --corner tt,ss_hot` on the schematic netlist. The earlier figures, from the same schematic with CLKC driven by an or2_2 from a 4.85 ns pulse with 150 ps edges and 10 fF of comparator load, were taken in the same way with a copy of the earlier deck.

| Corner | Driver | tc min (ns) | tc mean (ns) | tc max (ns) | pulse (ns) | ivddc (uA) |
|---|---|---|---|---|---|---|
| tt | or2_2 | 1.898 | 1.909 | 1.923 | 3.41 | 7.14 |
| tt | dlclkp_2 | 1.864 | 1.873 | 1.886 | 3.25 | 7.05 |
| ss_hot | or2_2 | 2.770 | 2.782 | 2.797 | 2.71 | 4.49 |
| ss_hot | dlclkp_2 | 2.727 | 2.736 | 2.747 | 2.41 | 4.41 |

With the clock gate, tc is about 2% shorter and the CLKR pulse is 0.16 to 0.30 ns narrower, because the CLKC pulse is shorter and its edges slower. The whole-circuit timing bench reads tc as 2.706 ns at ss_hot in fast mode (`signoff sim CONFIG timing --corner ss_hot --at slow=0`, schematic), within 1% of the block. The block current with the 5 ns slow pulse is 7.1 uA at tt, which confirms the estimate at the end of this note.

## Results with the or2_2 driver

The tables from here to the planted fault were taken with the earlier or2_2 driver and the 60 ns high, 40 ns low slow waveform, through `signoff sim CONFIG pulsegen --corner CORNER`. CLKR is below 0.3 mV before every rising edge in every run.

| Corner | tc min (ns) | tc mean (ns) | tc max (ns) | pulse (ns) | ivddc (uA) | Target |
|---|---|---|---|---|---|---|
| tt | 1.90 | 1.91 | 1.92 | 3.41 | 5.30 | at most 4.5 ns, at most 8 uA |
| ss_hot | 2.77 | 2.78 | 2.80 | 2.71 | 3.41 | at least 2.4 ns, about 2.8 ns |
| ss_cold | 3.35 | 3.36 | 3.38 | 2.19 | 3.11 | at least 2.9 ns, about 3.4 ns |
| ff_cold | 1.25 | 1.26 | 1.26 | 3.96 | 8.70 | at most 4.5 ns |

The spread between slow and fast cycles is at most 0.03 ns.

## Crossings

The runs at ss with low resistance and capacitance used extra corners in a scratch configuration (ss, 1.62 V, res and cap low, at 125 C and at -40 C). The others used `--at`, for example `signoff sim CONFIG pulsegen --corner ff_cold --at temp=125 --at vdd=1.62`.

| Case | tc min (ns) | tc mean (ns) | pulse (ns) | ivddc (uA) |
|---|---|---|---|---|
| ss, 1.62 V, 125 C, res and cap low | 2.77 | 2.78 | 2.71 | 3.41 |
| ss, 1.62 V, -40 C, res and cap low | 3.35 | 3.36 | 2.19 | 3.11 |
| ff, 1.62 V, 125 C | 2.08 | 2.09 | 3.20 | 4.56 |
| tt, 1.62 V (`--at vdd=1.62`) | 2.62 | 2.64 | 2.77 | 3.56 |
| tt, 1.98 V (`--at vdd=1.98`) | 1.48 | 1.49 | 3.78 | 7.42 |

The block contains no resistor or capacitor from the passive corners, so the res and cap crossings give exactly the ss_hot and ss_cold figures.

## Mismatch

`signoff sim CONFIG pulsegen --corner ss_hot --samples 10` gave tc_ns from 2.64 to 3.03 ns with a sigma of 0.12 ns (4.3%), and pulse_ns from 2.47 to 2.87 ns. Three sigma below the mean is about 2.42 ns, just above the 2.4 ns floor.

## Planted fault

tests/faults/pulsegen_starve_wide.patch widens MSTARVE from 0.84 to 3.36 um, with its junction areas to match. Apply it with `patch -p1` from the repository root, and then rebuild the netlist.

| Corner | tc min (ns) | tc mean (ns) | Design tc mean (ns) |
|---|---|---|---|
| tt | 0.59 | 0.61 | 1.91 |
| ss_hot | 0.87 | 0.90 | 2.78 |
| ss_cold | 0.93 | 0.98 | 3.36 |
| ff_cold | 0.40 | 0.40 | 1.26 |

At ss_hot tc falls to a third, well below the 2.4 ns floor and the loop delay sum.

## Problems met

A diode-connected pfet over a diode-connected nfet gave almost no current at ss and -40 C. At 1.62 V the two thresholds use up nearly the whole supply, and the current fell from 0.63 uA at ss_hot to 0.027 uA at ss_cold (pfet_01v8, L = 1 um). Tying the pfet gate to VSS fixed this. Its current then changes by less than 10% between ss_hot and ss_cold.

With a pfet_01v8_lvt bias, tc was the same at ss_hot and ss_cold, and with pfet_01v8_hvt it grew by 1.3 to 1.4 times. The standard pfet_01v8 gives 1.2 times, the ratio that the timing budget expects.

A switch nfet in series with MSTARVE caused two faults. With the switch above MSTARVE, the node between them shared charge with `ramp` at every rising edge, and most of tc came from that charge sharing rather than from the starved current. With the switch below MSTARVE, that node charged through MSTARVE while CLKC was low, to a level that depended on how long CLKC had been low, so fast cycles came out 0.2 to 0.5 ns shorter than slow ones. Removing the switch and letting MRESET overpower MSTARVE fixed both, and the spread fell to 0.03 ns.

pfet_01v8_hvt at W = 0.42 um fails the model's parameter check at ss for L = 0.5 um and L = 8 um (Pclm is negative), and the whole run aborts. Avoid those geometries if you change the bias device.

## Open points

- At ff_cold tc is 1.26 ns. If the loop delay sum scales there like the kit logic (about 0.54 of ss_hot), the margin is about 1.17 rather than 1.2. No locked row covers this corner, so check it against the timing bench.
- tc falls by about 43% from 1.62 V to 1.98 V at tt, while the kit logic falls by about 29%. The high supply is therefore the weak side of the tracking.
- Mismatch puts three sigma at about 2.42 ns at ss_hot. Larger mirror devices, with a larger MDECAP, would give more margin if the mismatch rows need it.
- The figures are for the schematic. tc must be retrimmed after extraction.

## Slow-mode waveform

The loop clock in slow mode is now one 5 ns CLK pulse every 100 ns, passed by the controller's single clock gate, where the figures above were taken with a 60 ns high, 40 ns low slow waveform. The testbench drives the new waveform. MSTARVE conducts through MRESET whenever CLKC is low, which is now 95% of the slow period, so the block current at tt rises from about 5.3 uA to 7.1 uA (see Results). The register is also not clocked during power-up until tc falls below the 5 ns pulse, near 1.4 V at tt, which the start-up row has to cover.
