# Supply compensation of the pass array

A pass unit is a pfet_01v8 switch fed from VIN through parallel res_high_po legs. Leg A is always connected. Four range legs, each with its own series pfet, are dropped one by one as VIN rises, so the unit conductance falls in steps while the drop across the unit (VIN minus 1.3 V) grows from 0.32 V to 0.68 V. A range comparator compares one tap of a resistor divider on VIN against VREF, and the controller turns the decisions into the range code c (0 to 4), the number of thresholds that VIN is above. RANGE_N[j] is high, and range leg j+1 of every unit, fine unit and auxiliary part is off, while c > j.

Every figure in this note comes from the schematic.

## The unit

| Device | Size (um) | Role |
|---|---|---|
| XM | pfet_01v8, W 8 (nf 2), L 0.15 | switch on G[i], on while low |
| XRA | res_high_po_0p69, L 3.01 | leg A, alone in code 4 |
| XMR1 to XMR4 | pfet_01v8, W 2, L 0.15 | series pfet of each range leg, gate RANGE_N[0] to RANGE_N[3] |
| XRR1 to XRR4 | res_high_po_0p69, L 4.55, 6.29, 8.63, 11.96 | range legs 1 to 4, leg 1 is dropped first |

The series pfet sits at the VIN end of its leg, so it sees the full VIN as gate drive when RANGE_N is low and is cut off with its gate at VIN. All pfet bodies and all resistor bodies are on VIN. The switch and the series pfets spread less over the corners than the poly does, because at about 1.4 V of gate drive the pfet's mobility and threshold move against each other with temperature. Their share of the unit resistance therefore narrows the corner spread, and ss_cold, where the pfets are weakest, sets the low limit as often as ss_hot.

The array holds 32 units, a half and a quarter unit on GF[1:0] and an auxiliary unit in two parts on GAUX and GAUXF. A unit and each auxiliary part have ten devices, the half unit 20 and the quarter unit 40, so the array has 400 devices against 67 in the fixed array.

| Port | Direction | Description |
|---|---|---|
| VIN | supply | feeds every leg, and the body of every device |
| VOUT | output | drain of every switch |
| G[31:0] | input | unit switches, a unit is on while its bit is low |
| GF[1:0] | input | half unit on GF[1], quarter unit on GF[0], on while low |
| GAUX | input | auxiliary part of 1.25 units, on while low |
| GAUXF | input | auxiliary part of 1.35 units for fast mode, on while low |
| RANGE_N[3:0] | input | range legs 1 to 4, each leg off while its bit is high |

## Thresholds

| Threshold | Falling (V) | Rising (V) |
|---|---|---|
| 0 | 1.675 | 1.685 |
| 1 | 1.720 | 1.730 |
| 2 | 1.780 | 1.790 |
| 3 | 1.855 | 1.865 |

The hysteresis is 10 mV of VIN. A range's full width runs from its falling threshold minus 20 mV to the rising threshold above it plus 20 mV, the 20 mV being the range comparator's 3-sigma offset referred to VIN. The supply limits, 1.62 V and 1.98 V, close the lowest and the highest range.

| Code | Full width (V) | Drop across the unit (V) | Drop ratio |
|---|---|---|---|
| 0 | 1.620 to 1.705 | 0.320 to 0.405 | 1.27 |
| 1 | 1.655 to 1.750 | 0.355 to 0.450 | 1.27 |
| 2 | 1.700 to 1.810 | 0.400 to 0.510 | 1.28 |
| 3 | 1.760 to 1.885 | 0.460 to 0.585 | 1.27 |
| 4 | 1.835 to 1.980 | 0.535 to 0.680 | 1.27 |

The own rows allow a spread of 0.30 / 0.165 = 1.82 between the lowest current at the slow corners and the highest at ff_cold. With every range at a drop ratio of 1.27, the corners may spread the unit current by 1.82 / 1.27 = 1.43. The unit spreads by about 1.30 (code 4 at 1.98 V gives 0.287 mA at ff_cold and 0.220 mA at ss_hot), which leaves about 4% at each limit.

The thresholds and the leg lengths were found together. Leg A was sized for 0.30 mA at ff_cold and 1.98 V less the margin, and the falling threshold 3 was placed where code 4 still gives 0.165 mA plus the margin at the slow corners, 20 mV above the lowest VIN of that range. The rising threshold follows 10 mV higher, leg 4 was then sized so that code 3 reaches the high limit 20 mV above that rising threshold, and so on down to code 0 at 1.62 V. The margin was raised until code 0 just held at 1.62 V, and the lengths were scaled by 1.35% at the end to share the margin between the two limits. The conductance steps by 1.12 at threshold 0 and by 1.17 at threshold 3 (tt), because the ranges are equal in drop ratio and the switch takes a larger share at low VIN.

## Unit current

`signoff sim signoff/dldo.toml unit_current --corner NAME` forces each code and sweeps VIN over the code's full width in 10 mV steps (and at its upper end). Five copies of the array sit at 1.3 V, each with one part on: the unit on G[0], the half unit, the quarter unit, and each auxiliary part. The bench prints every point, then the figures below. A missing or failed point prints every figure as nan.

| Figure | Meaning |
|---|---|
| iu_min_ma, iu_max_ma | least and greatest unit current, with the VIN and code of each (iu_min_vin, iu_min_code and so on) |
| fine_half_error_pct | largest deviation of the half unit from half the unit current, in % of that share |
| fine_quarter_error_pct | the same for the quarter unit against a quarter |
| aux_ratio_min, aux_ratio_max | range of the GAUX part's current over the unit current |
| auxf_ratio_min, auxf_ratio_max | the same for the GAUXF part |

The figures below come from the schematic of commit ae4a90b, one `signoff sim` run at each corner.

| Corner | iu_min_ma | at VIN, code | iu_max_ma | at VIN, code |
|---|---|---|---|---|
| tt | 0.1966 | 1.700, 2 | 0.2542 | 1.705, 0 |
| ss_hot | 0.1729 | 1.835, 4 | 0.2287 | 1.705, 0 |
| ss_cold | 0.1708 | 1.620, 0 | 0.2208 | 1.810, 2 |
| ff_cold | 0.2214 | 1.620, 0 | 0.2870 | 1.980, 4 |

Every point holds between 0.165 mA and 0.30 mA at every corner. The same bench with the offset set to 30 mV, which adds the divider's largest trip error below, still holds (lowest 0.1658 mA at ss_cold, code 1, 1.645 V, highest 0.2916 mA at ff_cold, code 0, 1.715 V).

## Fine units

The half and the quarter unit are the unit itself at a half and a quarter of its conductance. Every device of the unit is repeated in a series stack, two deep in the half unit and four deep in the quarter unit, so each leg, each series pfet and the switch has the unit's own size. The ratio then holds over the corners, because the contact heads, the poly body and the pfets keep the unit's proportions, and only the small change of gate drive down a stack is left.

| Device | Half unit | Quarter unit | Size of each |
|---|---|---|---|
| switch (XMH, XMQ) | 2 in series, gate GF[1] | 4 in series, gate GF[0] | pfet_01v8, W 8 (nf 2), L 0.15 |
| leg A (XRHA, XRQA) | 2 in series | 4 in series | res_high_po_0p69, L 3.01 |
| series pfets of leg j (XMHRj, XMQRj) | 2 in series | 4 in series | pfet_01v8, W 2, L 0.15, gate RANGE_N[j-1] |
| range leg j (XRHRj, XRQRj) | 2 in series | 4 in series | res_high_po_0p69, L as the unit's leg j |

Narrower devices do not track the unit. A trial netlist with single devices scaled in width (1 um series pfets and a 4 um switch in the half unit, 0.5 um and 2 um in the quarter unit) ran up to 2.4% low for the half unit and 5.0% low for the quarter unit, both at ss_cold in code 0, because the kit shifts the pfet threshold by a term in 1/W. Its switch alone (code 4) ran 1% and 2% low. Longer poly in place of series legs changes the share of the contact head, which skews the ratio over the corners (see the table of the auxiliary unit below).

The stacks add gate load. At tt, with every gate at VIN, GF[1] carries 10.5 fF and GF[0] 20.8 fF against 5.3 fF for a unit's G, and RANGE_N[0] carries 110 fF with its legs on (55 fF off) against 94 fF (47 fF) before the fine units. These loads come from a 1 MHz AC run of the schematic.

The ratios below come from the same runs as the unit currents, and they hold at every code and at every VIN of its full width. A ratio of 1 is the exact share.

| Corner | fine_half_error_pct | half over its share | fine_quarter_error_pct | quarter over its share |
|---|---|---|---|---|
| tt | 0.12 | 1.0001 to 1.0012 | 0.19 | 1.0002 to 1.0019 |
| ss_hot | 0.13 | 1.0007 to 1.0013 | 0.26 | 1.0020 to 1.0026 |
| ss_cold | 0.29 | 0.9971 to 0.9980 | 0.45 | 0.9955 to 0.9967 |
| ff_cold | 0.31 | 1.0007 to 1.0031 | 0.47 | 1.0011 to 1.0048 |

These figures have no mismatch. The loop calculation held its orbits with the fine units 5% off in either direction (design review D14), which leaves 4.5% for mismatch.

## Auxiliary unit

The auxiliary unit is split in two parts with their own gates: about 1.25 units on GAUX, which acts at both speeds, and the rest of the first cut's 2.6 units, about 1.35, on GAUXF, which acts in fast mode only. Each part has the legs of a unit, its own series pfets and its own switch, gated by the same RANGE_N bits, so its ratio holds over the ranges. The conductance of each part against a unit is set by one parameter in the code block of cells/pass_array.sch, `aux_ratio` (1.25) for GAUX and `auxf_ratio` (1.35) for GAUXF. A part's pfet widths are the unit's times its ratio, and each poly length L becomes (L + 1.116) / ratio - 1.116, where 1.116 um is the contact head of a 0.69 um leg written as body length at tt. To change a ratio, you edit that line, run `make`, and read aux_ratio or auxf_ratio from the unit_current bench.

| Corner | aux_ratio_min to max | auxf_ratio_min to max | both parts together |
|---|---|---|---|
| tt | 1.254 to 1.257 | 1.356 to 1.361 | 2.609 to 2.618 |
| ss_hot | 1.256 to 1.258 | 1.360 to 1.362 | 2.616 to 2.620 |
| ss_cold | 1.253 to 1.259 | 1.355 to 1.362 | 2.608 to 2.621 |
| ff_cold | 1.252 to 1.258 | 1.353 to 1.362 | 2.606 to 2.620 |

The parts come out 0.2% to 0.9% above their ratios, and together they keep the 2.6 units of fast mode within 1%. The length scaling is close to exact for ratios near 1. Far from 1 the head's own corner skew shows, as this earlier trial of a single auxiliary unit did.

| aux_ratio | iaux_ratio, ss_hot | iaux_ratio, ff_cold |
|---|---|---|
| 0.25 | 0.239 to 0.245 | 0.237 to 0.245 |
| 0.5 | 0.491 to 0.495 | 0.488 to 0.497 |
| 1 | 1 | 1 |

At 0.25 the skew left the ratio up to 5% low, which is why the fine units use series stacks instead.

## Range divider

cells/range_divider.sch is a string of nine res_high_po_0p35 resistors from VIN to VSS with eight taps, a pfet_01v8 (W 1, L 0.15) from each tap to TAP, gated by TAP_N[k], and a 150 fF cap_mim_m3_1 from TAP to VSS. TAP_N[2j] selects the falling tap of threshold j and TAP_N[2j+1] its rising tap, and T[0] (the falling tap of threshold 0) is the highest on the string.

| Segment | Length (um) |
|---|---|
| VIN to T[0] | 168.47 |
| T[0] to T[7], in order | 3.00, 12.67, 2.71, 15.97, 2.97, 21.08, 2.27 |
| T[7] to VSS | 596.40 |

The comparator draws charge from its INN input at every decision (see the note on the range comparator's kickback). Its decision therefore sees the tap about 35 mV lower than the string sets it, and each tap is placed about 35 mV above 1.3 V at its threshold (ratios 0.7969, 0.7921, 0.7758, 0.7714, 0.7511, 0.7464, 0.7199, 0.7161 for T[0] to T[7]). The shift was measured with the comparator at tt and the taps moved to it twice.

`signoff sim CONFIG range_sense --corner NAME`, with range_divider among the cells, ramps VIN by 1 mV a check through each threshold with its tap selected as the range filter selects it (up through rising taps, down through falling ones, each alternating with its partner tap where the filter does) and reports the trip VIN, half way between the last check of one sense and the first of the other. The resolution is therefore 1 mV. It also reports the hysteresis of each threshold, the tap's worst distance from its settled value at a check after a tap change (tap_settle_mv), and the divider current at 1.98 V. The figures at each corner are in the note on the range comparator's kickback. The trip errors come on top of the comparator's mismatch offset and stay within the extra 10 mV that the unit current holds.

## Limits

The 150 fF on TAP is needed to hold the kickback's corner spread to about 10 mV, and with the string's 135 kOhm to 200 kOhm at the taps it settles with a time constant of about 40 ns at ss_hot. The controller moves TAP_N about 5 ns after each decision, which leaves about 195 ns before the next one. That is not quite enough at ss_hot, where a change down the string onto T[7] is still more than 1 mV away at the next check (see the note on the range comparator's kickback). Because the controller alternates between the rising tap of one threshold and the falling tap of the one below, a short settling time pulls both trips towards each other and closes the hysteresis.
