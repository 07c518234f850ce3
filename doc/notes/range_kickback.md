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

A shorter settling time is of no use if the kick then spreads the trips, and a longer one closes the hysteresis, because the tap still carries a part of the other tap's voltage at the decision. At 150 fF the tap settles to 0.7 mV at ss_hot 180 ns after a change, which the controller gives by changing TAP_N 20 ns after a decision. After 100 ns it is still 6.2 mV away at ss_hot, against well under 1 mV that the block was asked for.

## Fixes outside the divider

A clean fix needs a change outside the divider, for example a range comparator with a smaller input pair or with neutralising capacitors across the pair, or more divider current (a 1 pF tap settles in 100 ns only from about 20 kOhm, about 20 uA). Until then you must keep TAP_N changing right after the VHI sample, and recalibrate the taps with the range_sense bench whenever the comparator changes.
