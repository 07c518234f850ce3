# Supply compensation of the pass array

A pass unit is a pfet_01v8 switch fed from VIN through parallel res_high_po legs. Leg A is always connected. Four range legs, each with its own series pfet, are dropped one by one as VIN rises, so the unit conductance falls in steps while the drop across the unit (VIN minus 1.3 V) grows from 0.32 V to 0.68 V. A range comparator compares one tap of a resistor divider on VIN against VREF, and the controller turns the decisions into the range code c (0 to 4), the number of thresholds that VIN is above. RANGE_N[j] is high, and range leg j+1 of every unit is off, while c > j.

Every figure in this note comes from the schematic.

## The unit

| Device | Size (um) | Role |
|---|---|---|
| XM | pfet_01v8, W 8 (nf 2), L 0.15 | switch on G[i], on while low |
| XRA | res_high_po_0p69, L 3.01 | leg A, alone in code 4 |
| XMR1 to XMR4 | pfet_01v8, W 2, L 0.15 | series pfet of each range leg, gate RANGE_N[0] to RANGE_N[3] |
| XRR1 to XRR4 | res_high_po_0p69, L 4.55, 6.29, 8.63, 11.96 | range legs 1 to 4, leg 1 is dropped first |

The series pfet sits at the VIN end of its leg, so it sees the full VIN as gate drive when RANGE_N is low and is cut off with its gate at VIN. All pfet bodies and all resistor bodies are on VIN. The switch and the series pfets spread less over the corners than the poly does, because at about 1.4 V of gate drive the pfet's mobility and threshold move against each other with temperature. Their share of the unit resistance therefore narrows the corner spread, and ss_cold, where the pfets are weakest, sets the low limit as often as ss_hot.

The array holds 32 units and one auxiliary unit, ten devices each, so it has 330 devices against 67 in the fixed array (263 more).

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

`signoff sim signoff/dldo.toml unit_current --corner NAME` forces each code, sweeps VIN over the code's full width in 10 mV steps (and at its upper end), with one unit on at 1.3 V and the auxiliary unit alone in a second copy. A missing or failed point prints the current figures as nan. The iaux_ratio column below was taken while aux_ratio was 0.5.

| Corner | iu_min_ma | at VIN, code | iu_max_ma | at VIN, code | iaux_ratio |
|---|---|---|---|---|---|
| tt | 0.1966 | 1.700, 2 | 0.2542 | 1.705, 0 | 0.492 to 0.497 |
| ss_hot | 0.1729 | 1.835, 4 | 0.2287 | 1.705, 0 | 0.491 to 0.495 |
| ss_cold | 0.1708 | 1.620, 0 | 0.2208 | 1.810, 2 | 0.490 to 0.497 |
| ff_cold | 0.2214 | 1.620, 0 | 0.2870 | 1.980, 4 | 0.488 to 0.497 |

Every point holds between 0.165 mA and 0.30 mA at every corner. The same bench with the offset set to 30 mV, which adds the divider's largest trip error below, still holds (lowest 0.1658 mA at ss_cold, code 1, 1.645 V, highest 0.2916 mA at ff_cold, code 0, 1.715 V).

## Auxiliary unit

The auxiliary unit has the same legs as a unit, gated by the same RANGE_N bits. Its conductance against a unit is set by one parameter, `aux_ratio`, in the code block of cells/pass_array.sch. It is 2.6, from the orbit calculation (doc/notes/loop_orbits.md). Its pfet widths are the unit's times aux_ratio, and each poly length L becomes (L + 1.116) / aux_ratio - 1.116, where 1.116 um is the contact head of a 0.69 um leg written as body length at tt. To change the ratio, edit that one line, run `make`, and read iaux_ratio from the unit_current bench.

| aux_ratio | iaux_ratio, ss_hot | iaux_ratio, ff_cold |
|---|---|---|
| 0.25 | 0.239 to 0.245 | 0.237 to 0.245 |
| 0.5 | 0.491 to 0.495 | 0.488 to 0.497 |
| 1 | 1 | 1 |

The head's own corner skew leaves the ratio up to 5% low at 0.25. The ratios in the table were taken before the auxiliary unit was resized to 2.6.

## Range divider

cells/range_divider.sch is a string of nine res_high_po_0p35 resistors from VIN to VSS with eight taps, a pfet_01v8 (W 1, L 0.15) from each tap to TAP, gated by TAP_N[k], and a 150 fF cap_mim_m3_1 from TAP to VSS. TAP_N[2j] selects the falling tap of threshold j and TAP_N[2j+1] its rising tap, and T[0] (the falling tap of threshold 0) is the highest on the string.

| Segment | Length (um) |
|---|---|
| VIN to T[0] | 168.47 |
| T[0] to T[7], in order | 3.00, 12.67, 2.71, 15.97, 2.97, 21.08, 2.27 |
| T[7] to VSS | 596.40 |

The comparator draws charge from its INN input at every decision (see the note on the range comparator's kickback). Its decision therefore sees the tap about 35 mV lower than the string sets it, and each tap is placed about 35 mV above 1.3 V at its threshold (ratios 0.7969, 0.7921, 0.7758, 0.7714, 0.7511, 0.7464, 0.7199, 0.7161 for T[0] to T[7]). The shift was measured with the comparator at tt and the taps moved to it twice.

`signoff sim CONFIG range_sense --corner NAME`, with range_divider among the cells, ramps VIN by 1 mV a decision through each threshold with its tap selected (up through rising taps, down through falling ones) and reports the trip VIN, half way between the last decision of one sense and the first of the other. The resolution is therefore 1 mV.

| Corner | Trip error, T[0] to T[7] (mV of VIN) | Settling, 100 ns (mV) | Settling, 180 ns (mV) | Kickback (mV) | Divider at 1.98 V (uA) |
|---|---|---|---|---|---|
| tt | -0.5, 0.5, -0.5, 0.5, -0.5, 0.5, -0.5, 0.5 | 3.1 | 0.15 | 109 | 2.38 |
| ss_hot | -1.5, -1.5, -0.5, 0.5, -2.5, -1.5, -0.5, 0.5 | 6.2 | 0.71 | 102 | 2.04 |
| ff_cold | 2.5, 2.5, 3.5, 3.5, 0.5, 2.5, 6.5, 6.5 | 1.2 | 0.005 | 118 | 2.78 |
| ss_cold | -8.5, -8.5, -8.5, -7.5, -9.5, -6.5, -8.5, -7.5 | 5.3 | 0.49 | 91 | 2.23 |

Settling is the tap node just before a decision, 100 ns or 180 ns after a change from T[4] to T[7] or back at 1.82 V, against the same tap one decision later. Kickback is the dip of TAP in the 5 ns after that decision. The trip errors come on top of the comparator's mismatch offset and stay within the extra 10 mV that the unit current holds. The hysteresis stays between 10 mV and 13 mV at every corner.

## Limits

The tap node does not settle to well under 1 mV in 100 ns. The 150 fF on TAP is needed to hold the kickback's corner spread to about 10 mV, and with the string's 135 kOhm to 200 kOhm at the taps it settles with a time constant of about 40 ns at ss_hot. It settles to under 1 mV within 180 ns, which the controller gives when it changes TAP_N 20 ns after a decision. Because the controller alternates between the rising tap of one threshold and the falling tap of the one below, a short settling time would pull both trips towards each other and close the hysteresis.
