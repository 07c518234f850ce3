# Loop controller

The controller, rtl/dldo_logic.sv, makes the loop clock and the range comparator clock from CLK, holds the ring of on units with its tail pointer, and filters the range comparator's decisions into the supply-range code. `make logic` synthesises it with Yosys to sky130_fd_sc_hd and converts the gate netlist to build/spice/dldo_logic.spice, which every whole-circuit bench simulates at transistor level. Every transistor of it is evaluated at each time point of those runs, so the design spends transistors only where the function needs them.

## Ports

The subcircuit has VDDC and VSS first, then the ports below in this order, each bus from its top bit down.

| Port | Direction | Function |
|---|---|---|
| CLK | input | 100 MHz clock |
| SLOW | input | 1 selects the 10 MHz loop clock, sampled once a slow period |
| RST_N | input | low turns every unit off, clears the divider and stops both clocks |
| CLKC | output | loop clock of the comparator and the pulse generator |
| CLKR | input | register clock from the pulse generator |
| UP, UPB | input | loop decision and its complement |
| G[31:0] | output | pass unit gates, low turns a unit on |
| GAUX | output | auxiliary unit gate, follows UPB, high in reset |
| CLKV | output | range comparator clock, drives about 10 fF |
| VHI | input | range decision, high when VIN is above the threshold of the selected tap |
| TAP_N[7:0] | output | divider tap select, exactly one low while running and all high in reset |
| RANGE_N[3:0] | output | range legs, bit j high (leg j+1 of every unit off) when the code is above j |

TAP_N[2j] selects the falling tap of threshold j and TAP_N[2j+1] its rising tap, threshold 0 being the lowest VIN.

## Clocks and reset

CLK is divided by 2 in clk_half, the only register on CLK, and then by 5 in a three-bit twisted ring (000, 001, 011, 111, 110) whose middle bit is the slow clock clk_slow. A further register, slow_half, toggles on clk_slow. The table gives one 200 ns frame, timed from the CLK edge on which the twisted ring enters state 000 before a CLKV.

| Time | Event |
|---|---|
| 0 | twisted ring enters 000, clk_half rises |
| 10 ns | slow-mode CLKC pulse |
| 40 ns | clk_slow rises, SLOW is sampled, slow_half rises |
| 70 ns | CLKV pulse |
| 110 ns | slow-mode CLKC pulse |
| 140 ns | clk_slow rises, slow_half falls, the range filter takes VHI and TAP_N moves |
| 270 ns | next CLKV, 130 ns after the tap moved |

In fast mode CLKC passes every CLK pulse and CLKV keeps its 200 ns pattern. Each clock comes from its own kit clock gate on CLK, dlclkp_4 for CLKC and dlclkp_1 for CLKV. A gate latches its enable while CLK is low, and every input of both enables changes just after a CLK rising edge, so neither clock carries a runt pulse, also when SLOW changes. Both clocks therefore give the comparators a whole 5 ns CLK pulse, and CLKV never shares a CLK cycle with a slow-mode CLKC.

RST_N clears clk_half, the twisted ring, slow_half and the latch `running` (a dlrtp_1) at once. `running` low resets the ring, the pointer and the range filter, and holds CLKC off, TAP_N high and GAUX high. After RST_N rises, the latch opens on the first clk_slow edge, two to three CLK periods later. Its input settled long before, so it cannot go metastable, and `running` rises just after a CLK edge. CLKV stays off until slow_half rises on that same edge.

SLOW is sampled by one plain dfxtp_1 on clk_slow. The sample has about 8 ns to settle before the clock gate latches it, more than a hundred times the flip-flop's resolution time constant, so a second stage buys nothing. It needs no reset, because `running` masks it until the first clk_slow edge, which also loads it.

## Ring and tail pointer

Each unit follows maj3(own, previous, UP), and the unit at the tail pointer follows UP. Wherever the run of on units has a boundary, the unit at the pointer is on and its previous unit is off, so maj3 gives UP there anyway. The override therefore changes the next state only on a full or an empty ring, and the ring needs no full or empty detection. A down decision on a full ring still turns off the oldest unit, and an up decision on an empty ring turns on the unit after the last one turned off. The pointer advances on every down decision while any unit is on.

Each ring bit is placed by hand in the RTL, so that synthesis cannot spread it over more cells.

| Cell | Transistors | Function |
|---|---|---|
| dfrtp_1 | 28 | the unit's state, cleared by `running` |
| inv_1 | 2 | drives G[i], and serves as the inverted state for this bit and the next |
| nand2_1 | 4 | the decoder output for this unit, low at the pointer |
| nand3_1 | 6 | low when the unit and its previous unit are on, away from the pointer |
| a32oi_1 | 10 | the next state `units_next_<i>` |

The pointer is a five-bit ripple counter. tail[0] is on the ring clock and toggles when the ring is not empty and UP is low. The not-empty term is a 32-input OR of the units in nor4 and nand4 cells. tail[1] to tail[4] are dfrtn_1 cells that toggle when the bit below falls. The decoder predecodes tail[1:0] into four rows and tail[4:2] into eight columns, and the nand2 of each ring bit combines them.

The timing bench probes `clkr_tree` (the ring clock after its clkbuf_8), `units_next_<i>` and `tail_0_d`, the input of the only other register on the ring clock. The inputs of the ripple bits (`tail_1_d` to `tail_4_d`) are their own inverted outputs, which change only after CLKR. The ripple and the decoder settle at most 1.9 ns after the ring clock at tt and 3.0 ns at ss_cold, both at the carry from 15 to 16, well before the next decision in fast mode (a 480 ns run of 20 ups and 20 downs in fast mode, `signoff sim` with a scratch configuration at tt and ss_cold, on the schematic).

## Supply-range filter

The range code c counts the thresholds that VIN is above and is held as a thermometer code in `above[3:0]`, which drives RANGE_N through inv_2 buffers. In code 0 and code 4 the filter checks its one tap at every decision. In the codes between, it alternates between the rising tap of threshold c (the up-check) and the falling tap of threshold c-1 (the down-check).

| Code | RANGE_N | Taps checked |
|---|---|---|
| 0 | 0000 | TAP_N[1] |
| 1 | 0001 | TAP_N[3] and TAP_N[0] |
| 2 | 0011 | TAP_N[5] and TAP_N[2] |
| 3 | 0111 | TAP_N[7] and TAP_N[4] |
| 4 | 1111 | TAP_N[6] |

The code rises by one after two consecutive up-checks with VHI high, and falls by one after two consecutive down-checks with VHI low. A check of the other kind in between does not break the sequence. A step clears both votes, because both taps change with the code, so each step needs two new decisions at the new taps. The hysteresis comes from the taps alone.

| Register | Function |
|---|---|
| above[3:0] | thermometer range code, bit j set when c is above j |
| up_phase | toggles at every decision and selects the check between codes 0 and 4 |
| rise_vote | the last up-check gave VHI high |
| fall_vote | the last down-check gave VHI low |

These registers are dfrtn_1 cells on the falling edge of slow_half, 70 ns after CLKV, when VHI has long settled. TAP_N is decoded from them and moves right after, 130 ns before the next CLKV.

## Transistor count

The converted netlist holds 2,594 transistors with the dlclkp_4 clock gate (the CI run of commit 9edc3f8), 2,590 with the dlclkp_2 before it, against the own logic_transistors row of 2,000 (`tclsh scripts/measure/transistors.tcl dldo_logic build/spice/dldo_logic.spice $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, a count of the netlist with no corner).

| Part | Transistors | Contents |
|---|---|---|
| Ring | 1,600 | 32 dfrtp_1 (896) and each bit's inv_1, nand2, nand3 and a32oi (704) |
| Pointer, decoder and empty detection | 310 | five registers (140), the 32-input OR (80), predecoder and inverters, the tail[0] toggle |
| Divider, clock gate and synchronisers | 204 | clk_half and the twisted ring (112), dlclkp_4, the reset latch, the SLOW sample, enable logic |
| Range logic | 442 | seven filter registers and slow_half (224), dlclkp_1, next state, tap decoder, RANGE_N buffers |
| Buffers | 34 | clkbuf_8 on CLKR, inv_4 on UP, the GAUX gate |
| Total | 2,590 | of which 1,458 in registers, the latch and the two clock gates |

The synthesis script gives abc and dfflibmap a copy of the kit's Liberty in which each cell's area is its transistor count, so both minimise transistors. The count is also the "area" that build/synth/stat.txt reports.

### Why 2,000 cannot be met

The function needs 50 registers: 32 ring bits, 5 pointer bits, 4 in the divider, the SLOW sample, slow_half and 7 in the range filter. The kit's smallest register with reset has 28 transistors and its plain register 24, so the registers alone take 1,396. The ring also needs a gate driver, a decoder output and a next-state gate on every bit. Its next state depends on both polarities of the pointer, so it cannot be one kit cell, and the cheapest form found takes 16 transistors a bit besides the driver. The ring's registers, drivers and per-bit logic therefore take at least 1,472 (46 a bit). The other 18 registers, the reset latch and the two clock gates add 562, so 2,034 are spent before any divider gate, empty detection, range decoding or buffer. The floor for this function is about 2,460.

That floor needs the cheapest next-state form, in which a unit away from the pointer turns off whenever its previous unit is off. It agrees with maj3 in every state that the ring can reach. After a late decision that splits between the ring and the pointer, however, it lets the stray run erode over many clocks, where maj3 recovers, one unit off, at the next decision in the right direction. The design keeps maj3 away from the pointer for 128 transistors more.

## Problems met

The first simulation of the RTL left every register unknown, because the bench held RST_N low from time zero and a behavioural `always_ff` reset needs a falling edge. The kit's cell models reset on the level. A logic bench must therefore drop RST_N after time zero.

abc with `mfs2` at the end of its script returned a LUT network instead of kit cells, so the script ends with `map -a` and `topo`. The gate netlist writer of Yosys joins single-bit wires into concatenated assigns and names generate-block nets after their block (`ring_bit[3].free`). scripts/verilog2spice.tcl now splits such assigns bit by bit, maps those names to `ring_bit_3_free`, and fails if two nets or instances would get the same name.

## Verification

The RTL and the gate netlist were simulated in Icarus Verilog with the kit's cell models (-DFUNCTIONAL, unit delays of 1 ns and 0.1 ns) against a reference model of the ring and of the range filter. The bench is a scratch bench outside the project, which the self-checking logic bench listed in signoff/pending replaces. It drove random decisions that spent more than 1,000 ring clocks on a full ring and about 800 on an empty one, 40 ups then one down (31 units on), 40 downs then one up (one unit on, at the unit after the last one turned off), four SLOW changes at times unrelated to CLK, a VIN sweep from 1.62 to 1.98 V and back in 10 mV steps, a noisy range comparator near every threshold, and a reset in the middle of a run. It checked every CLKC and CLKV pulse for width and spacing, the tap sequence, RANGE_N, the settling time of TAP_N before each CLKV, and every output for unknown values. Both netlists passed with six seeds. The bench failed on eight of ten planted changes. The other two changed nothing that the outputs can show: the ring reset taken from RST_N instead of `running`, and `running` left out of the CLKV enable, which was redundant there and has been removed.

A transistor-level run of build/spice/dldo_logic.spice alone (`signoff sim` at tt on the schematic, CLK through 50 Ohm, UP from a PWL pattern, CLKR made from CLKC by three clkdlybuf4s50_1 and a buf_2, 30 fF on each G, 100 fF on each RANGE_N, a 100 ps step limit) ran 1.4 us in 10.7 minutes of wall time with other runs on the machine. It gave these figures.

| Figure | Value at tt |
|---|---|
| first CLKC after RST_N rises | 31 ns |
| CLKC width | 4.97 to 4.99 ns |
| CLKC spacing, fast and slow mode | 10.00 and 100.00 ns |
| CLKV spacing and width | 200 ns, 4.96 ns |
| ring states against the reference, full and empty rings included | 85 of 85 |
| CLKR to clkr_tree | 145 ps |
| CLKR to G, 30 fF load | 0.59 to 0.75 ns |
| UP to units_next_3 | 0.13 to 0.16 ns |
| range code with VHI held high | 1 after 2 decisions, 2 after 6 |
