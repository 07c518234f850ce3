# Comparator noise

The comparator's noise is that of its input pair while it integrates. When CLKC rises, the precharge pfets let go of `int_s` and `int_r`, and MINP and MINN discharge them at rates set by INP and INN. Once the int nodes have fallen one latch nfet threshold below VDDC, MLNS and MLNR conduct and the latch regenerates. Any noise in the two drain currents before that moment changes the charge difference on the int nodes exactly as an input voltage does. Noise that arrives later, in the latch, is divided by the gain that the pair has built up by then. The integration lasts only 60 to 160 ps, so the noise bandwidth lies in the GHz range, and the thermal noise of the pair sets the figure.

## Method

The testbench benches/comparator_noise.sp does three steps in one ngspice run. It uses the sparse solver, because KLU breaks .noise.

1. A 14 ns transient clocks the comparator twice through the controller's dlclkp_4 clock gate, loaded as in the regulator, with VREF behind 1 kOhm and INN held 5 mV below it. The integration time Tint of the second decision is read from the int nodes. It starts where their common mode turns down from its clock feedthrough peak and ends where it reaches one latch nfet threshold below VDDC. A copy of MLNS carrying 100 nA per square, with gate and drain at VDDC, gives that threshold with its body effect.
2. Noiseless 1 kS conductances then hold CLKC, `clk_late`, `tail`, the int nodes and the latch nodes at their transient values halfway through Tint, and ngspice finds that operating point. The pair keeps the gate, source and drain voltages of mid-integration, so its transconductance and noise are those of that moment. Because the tail is a virtual ground for differential signals, holding it changes neither. A .noise from the INN source to `v(xdut.int_s, xdut.int_r)` then gives the input-referred density, because the int holds sink the difference of the drain currents.
3. The squared density is weighted with sinc²(π f Tint), the transfer of an integration over Tint, and integrated from 1 kHz to 100 GHz. For white noise this is a bandwidth of 1/(2 Tint), and the lower limit takes in flicker noise.

The bench prints these figures.

| Figure | Meaning |
|---|---|
| tint_ns | integration time, from the int nodes' turn to one latch nfet threshold below VDDC |
| tint_clock_ns | the same end, counted from CLKC's 50% rising crossing |
| gm_ms | transconductance from INN to the differential drain current at the held point |
| density_nv | input-referred noise density at 1 GHz, in nV per root Hz |
| noise_uv | input-referred rms noise over Tint, in uV |
| pair_uv | hand estimate for the pair alone, 8kT gamma / gm over 1/(2 Tint) with gamma = 2/3 |
| gamma | the gamma that the 1 GHz density implies for the pair |

The int nodes do not move while the precharge pfets hold them, which lasts until CLKC is within about a threshold of VDDC. Tint is therefore counted from the turn of the int nodes and not from the clock edge, which would make it 1.5 to 1.7 times longer and the noise about a fifth lower.

To run the bench at both corners of its row:

```sh
make build/spice/comparator.spice
signoff sim signoff/dldo.toml comparator_noise -j 1 --corner tt,ss_hot
```

A corner takes about 7 s. The row comparator_noise in signoff/dldo.toml is a stretch row on noise_uv, at most 1000 uV at tt and ss_hot, so it is printed and gates nothing.

## Results

The schematic figures come from the command above on cells/comparator.sch. The extracted figures come from the same command with a scratch configuration that lists the comparator with a `layout` key on the drawn comparator's GDS (layout commit b003a70) and the pulse generator with its schematic, after `signoff extract` of that configuration.

| Corner | Netlist | Tint (ns) | From CLKC (ns) | gm (mS) | Density at 1 GHz (nV/√Hz) | Noise (uV rms) | Pair by hand (uV) | gamma |
|---|---|---|---|---|---|---|---|---|
| tt | schematic | 0.062 | 0.105 | 1.83 | 6.01 | 523 | 312 | 1.99 |
| ss_hot | schematic | 0.094 | 0.156 | 1.23 | 8.81 | 627 | 355 | 2.17 |
| tt | extracted | 0.103 | 0.161 | 2.01 | 5.75 | 405 | 231 | 2.00 |
| ss_hot | extracted | 0.155 | 0.234 | 1.34 | 8.46 | 486 | 266 | 2.18 |

The noise is largest at ss_hot, where the pair's transconductance is lowest. The extracted layout integrates about 1.65 times longer, because its wiring adds about 11 fF to each int node (see the Comparator layout note, section Extracted wiring capacitance), so its noise is about a fifth lower.

### Check against the input pair alone

With the textbook gamma of 2/3, the pair alone gives 312 uV at tt and 355 uV at ss_hot on the schematic, about 0.6 of the bench. The difference lies in the kit's channel noise model (BSIM4 with tnoimod 1), not in the method. The bench's density at 1 GHz implies a gamma of 2.0 at tt and 2.2 at ss_hot, and a .noise of a single 12 / 0.3 nfet_01v8 at the pair's terminal voltages (a scratch deck at tt and ss_hot, not kept) gave 1.9 and 2.1, so nearly all of that density is the pair's. With the bench's own gamma, the hand estimate is 540 uV at tt and 641 uV at ss_hot, 3% and 2% above the bench. The small remainder is the gain from INN through the pair's gate-drain capacitance, which lowers the input-referred density above 10 GHz.

### Sensitivity

The held point stands for the whole integration, although the pair's bias changes over it. Moving it to a quarter or three quarters of Tint changed the schematic figure by +9% and -2% at tt (567 and 512 uV) and by +10% and -2% at ss_hot (684 and 611 uV), from ngspice runs of the bench's deck with the hold time edited. Two transients of the bench's deck at 5 and 3 mV of overdrive (schematic) give the pair's differential gain over the window without knowing the int node capacitance. The difference of the int nodes grows fastest at mid-integration, and its mean rate over Tint is 0.80 of that rate at tt and 0.78 at ss_hot, because it is lower at both ends. If the pair's noise power follows its transconductance in the same way, the mid-integration point overstates the average transconductance, and the printed noise is about 12% low.

Integrated from 10 MHz instead of 1 kHz, the ss_hot figure of a direct ngspice run of the deck is 617 uV against 624 uV, so flicker noise below the slow clock and the noise of the 1 kOhm VREF resistor add little. A denser frequency grid (100 points a decade) or an upper limit of 1 THz moved it by less than 0.2%.

## Closest orbit sample

The quarter-step orbit calculation (see the note Slow-mode orbits and the auxiliary unit, section Quarter-unit steps) holds VOUT at every decision. With `--samples`, scripts/loop_orbits.tcl adds a column to its load tables: the smallest distance of a decision sample from VREF over the kept clocks of every start state, and over every load of the band. At a single load it is the figure at that point. For 1 mA with a resistive load and nominal fine units, with the tt and ss_hot entries of ORBIT_CORNERS in the Makefile:

```sh
tclsh scripts/loop_orbits.tcl --law quarter --aux 1.25 --fine 0.5/0.25 --load resistor --loads 1.0,1.0,0.01 --samples --jobs 1 \
    tt=1.935,400,0.216,2.62,0.37,2.15 ss_hot=1.676,444,0.181,2.67,0.56,3.18
```

| Corner | Load | Period | Ripple | Error | Closest sample |
|---|---|---|---|---|---|
| tt | 1.00 mA resistor | 2 clocks | 40 mV | 12 mV | 7.31 mV |
| ss_hot | 1.00 mA resistor | 2 clocks | 29 mV | 11 mV | 2.75 mV |

The figure depends on where the load falls between two quarter levels. With `--loads 0.9,1.1,0.01` the closest sample over the band is 0.51 mV at tt and 0.30 mV at ss_hot.

## How far noise moves a decision

Noise moves the comparator's threshold by 0.4 to 0.6 mV rms from one decision to the next. A decision at the closest sample flips when the noise exceeds the sample's distance from VREF, so for Gaussian noise its probability is Q(d / sigma).

| Corner | Netlist | Closest sample d | Noise sigma | d / sigma | Flip probability at that sample |
|---|---|---|---|---|---|
| tt | schematic | 7.31 mV | 0.523 mV | 14.0 | 9e-45 |
| ss_hot | schematic | 2.75 mV | 0.627 mV | 4.4 | 5.7e-6 |
| tt | extracted | 7.31 mV | 0.405 mV | 18.0 | below 1e-70 |
| ss_hot | extracted | 2.75 mV | 0.486 mV | 5.7 | 7.6e-9 |

At 1 mA and tt, a flip at the closest sample is too rare to matter. At ss_hot the closest sample comes once in each two-clock orbit, 5 million times a second in slow mode, so a decision flips about 30 times a second on the schematic and about once in 26 s on the extracted layout. With 12% more noise, as the sensitivity runs allow, these become about 220 times a second and about once a second. At loads where a sample lies within about half a millivolt of VREF (0.30 mV at ss_hot, 0.51 mV at tt, both within 0.9 to 1.1 mA), noise flips about one in three and one in six of the decisions at that sample. What the loop does after such a flip was not simulated. The offset (a sigma of 3.3 to 3.75 mV, see the Comparator note, section Results) moves the threshold by more than the sample spacing, so whether a given part has a sample near its threshold at 1 mA depends on its offset as much as on its load. The figures above are for a part without offset.

## Limits of the estimate

- Only the integration counts. The reset noise that the precharge pfets leave on the int nodes and the noise of the latch during regeneration are left out, and both are divided by the gain of the integration (8.5 at tt and 7.6 at ss_hot on the schematic, read as the difference of the int nodes at the end of Tint over the overdrive).
- The estimate rests on one frozen operating point. By the sensitivity runs the true figure is probably up to about 12% higher than printed. No transient noise run checked the flip probability.
- The closest sample comes from the calculation, whose ripple and error agree with the transistor runs within 5% and 2.6 mV. A sample 2.75 mV from VREF in the calculation may therefore lie a few millivolts either side of it on transistors. The calculation also uses the schematic comparator's delays, and the extracted comparator is slower.
- In the noise analysis ngspice warns that a source and a drain conductance were reset to 1e3 S. This limits a series resistance of under 1 mOhm to 1 mOhm, whose own noise is negligible.
