# Kickback of the range comparator on the divider tap

The range comparator is an instance of cells/comparator.sch with VREF on INP and the divider tap on INN. When CLKV rises, the clocked tail pulls the source of the input pair down by about 0.8 V, and the gate-source capacitance of the 12 um by 0.3 um input device draws roughly 15 fC from INN within a few hundred picoseconds, before the latch has resolved. INP carries the cell's 4 pF VREF filter and hardly moves. The tap, fed from the string's 135 kOhm to 200 kOhm, has only its own small capacitance, so it dips during the decision and the comparator sees it far lower than the string sets it. The tap recovers long before the next decision, but the damage is done at the decision itself.

Every figure below comes from the schematic, from a search on VIN with the range_sense circuit held at one tap, unless a bench is named.

## What did not work

| Tap node | Corner | Trip above the design threshold |
|---|---|---|
| comparator gate and multiplexer only | tt | over 250 mV of VIN |
| 1 pF on every tap node, multiplexer pfet W 1 um | tt | over 250 mV |
| the same, multiplexer pfet W 4 um | tt | 152 mV |
| the same, multiplexer pfet W 10 um | tt | 63 mV |

Capacitance on the tap nodes does not help, because the kick current (tens of microamperes for a fraction of a nanosecond) drops across the multiplexer pfet. With the 10 um pfet, TAP fell by 86 mV while the tap node behind it fell by only 16 mV. The capacitor must sit on TAP itself, at the comparator gate.

## The trade-off on TAP

A capacitor on TAP divides the kick, but it must also be charged through the string after every change of tap. The controller alternates between the rising tap of one threshold and the falling tap of the threshold below, about 55 mV apart at the tap.

| Capacitor on TAP | Trip error spread over the corners | Settling time constant at ss_hot, estimated |
|---|---|---|
| 50 fF | -20 mV to +12.5 mV after calibration at tt | about 17 ns |
| 150 fF | -9.5 mV to +6.5 mV after calibration at tt | about 40 ns |
| 240 fF | -5.5 mV to +2 mV, taps 0 and 7 | about 57 ns |

The 150 fF figures are from the range_sense bench at tt, ss_hot, ss_cold and ff_cold. The shift itself (about 60 mV at the tap with 150 fF) is systematic, so each tap is placed where the comparator trips at tt, and only the spread remains. The spread tracks the input pair's threshold and the corner of the MIM capacitor, so ss_cold trips lowest.

A shorter settling time is of no use if the kick then spreads the trips, and a longer one closes the hysteresis, because the tap still carries a part of the other tap's voltage at the decision. The range filter is clocked on the falling edge of CLKV, so TAP_N moves about 5 ns after each decision and the tap has about 195 ns before the next one.

## Trips and settling under the controller's timing

The range_sense bench selects the taps as the filter does. T[1] (code 0) and T[6] (code 4) are checked alone. Every other tap is ramped through its threshold by 1 mV a check, from 12 mV before its design VIN to 12 mV after, with its partner checked in between (the rising tap of threshold c alternates with the falling tap of threshold c-1), so each of its checks follows a tap change. TAP_N moves 5.5 ns after each decision, and VHI is read at the falling CLKV edge, where the filter takes it. The trip is taken at the first check that changes VHI, as the filter meets it as its first vote.

tap_settle_mv is the distance of TAP, 0.2 ns before a decision that follows a tap change, from the TAP of an unloaded copy of the divider with that tap held at the same VIN, the worst over every change of the run. The copy has no comparator, so the figure also holds what is left of the kickback, and a tap held from one check to the next (T[1], T[6]) already sits 0.17 to 0.24 mV from its copy at tt and 0.30 to 0.45 mV at ss_hot.

The figures below come from `signoff sim signoff/dldo.toml range_sense --corner NAME` at commit 3814bf8, on the schematic, one run at a time.

| Corner | Trip error, T[0] to T[7] (mV of VIN) | Hysteresis, thresholds 0 to 3 (mV) | tap_settle_mv | Divider at 1.98 V (uA) |
|---|---|---|---|---|
| tt | -0.5, -0.5, -0.5, 0.5, -0.5, 0.5, 2.5, 0.5 | 10, 11, 11, 8 | 0.43 | 2.38 |
| ss_hot | -1.5, -1.5, 0.5, -0.5, -2.5, -1.5, 0.5, -1.5 | 10, 9, 11, 8 | 1.20 | 2.04 |
| ss_cold | -8.5, -8.5, -7.5, -7.5, -8.5, -7.5, -7.5, -8.5 | 10, 10, 11, 9 | 0.82 | 2.23 |
| ff_cold | 1.5, 2.5, 3.5, 3.5, 0.5, 2.5, 8.5, 7.5 | 11, 10, 12, 9 | 0.16 | 2.78 |

Every trip holds the +-10 mV of the range_trip row, so the taps were not moved. At tt and ff_cold, T[6] and T[7] decided both ways over 2 to 3 mV of VIN before they held (12 changes of VHI where 8 is clean), and the first change lies 1 to 3 mV above the old bench's held-tap trips.

The settling misses its 1 mV at ss_hot. The worst change is from T[4] to T[7], which falls about 65 mV at the tap onto T[7], the tap with the highest source resistance on the string. Every change down the string settles slowest (to T[3], T[5] and T[7]: 0.61, 0.84 and 1.20 mV at ss_hot), while the changes up to T[0], T[2] and T[4] leave 0.05 to 0.13 mV. The divider alone has little room to fix this, because a smaller capacitor on TAP spreads the kickback trips again and the divider current is already 2.78 uA of its 3 uA at ff_cold. No change of the divider was tried.

The crossings ran the same bench with `signoff sim crossings/dldo_crossings.toml range_sense -j 2`, at the same commit.

| Crossing | Trip error, T[0] to T[7] (mV of VIN) | tap_settle_mv | Divider at 1.98 V (uA) |
|---|---|---|---|
| ss_cold_high | -8.5, -8.5, -7.5, -7.5, -8.5, -7.5, -7.5, -8.5 | 0.82 | 2.23 |
| ff_res_high | -7.5, -7.5, -6.5, -7.5, -9.5, -8.5, -5.5, -6.5 | 0.97 | 2.08 |
| ff_hot_low | 10.5, 10.5, over 12, over 12, 11.5, over 12, over 12, over 12 | 0.27 | 2.55 |
| ss_res_low | 10.5, 10.5, over 12, over 12, 10.5, over 12, over 12, over 12 | 0.23 | 2.72 |

"Over 12" means that a rising tap had not tripped by the end of its ramp, or a falling tap had already tripped at its start, both 12 mV above the design VIN. Both hot crossings with low resistance and capacitance miss the range_trip row, as they did on the old bench. Moving the taps cannot mend this, because the trips at ss_cold and ff_res_high sit 8.5 and 9.5 mV below their design VIN, so the spread over the corners is above 21 mV against the row's 20 mV. The fix needs a smaller kickback, which is outside the divider.

A first version of the bench built the selects from behavioural sources that multiplied segment windows by a 400 ns pulse, and had VIN breakpoints on the decisions. ngspice stopped it at tt with a time step too small at 70.2 us in one run and at 75.6 us in two others. The selects are now plain PWL sources, VIN moves 20 ns after a tap change, and the records are computed after the run.

## Fixes outside the divider

A clean fix needs a change outside the divider, for example a range comparator with a smaller input pair or with neutralising capacitors across the pair, or more divider current (a 1 pF tap settles in 100 ns only from about 20 kOhm, about 20 uA). Until then TAP_N must keep changing right after the VHI sample, and you must recalibrate the taps with the range_sense bench whenever the comparator changes.
