# Loop controller

The controller, rtl/dldo_logic.sv, makes the loop clock and the range comparator clock from CLK, holds the ring of on units with its fine count and restart marker, and filters the range comparator's decisions into the supply-range code. `make logic` synthesises it with Yosys to sky130_fd_sc_hd and converts the gate netlist to build/spice/dldo_logic.spice, which every whole-circuit bench simulates at transistor level. Every transistor of it is evaluated at each time point of those runs, so the design spends transistors only where the function needs them.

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
| GF[1:0] | output | half unit (GF[1]) and quarter unit (GF[0]), the inverted fine count |
| GAUX | output | auxiliary part of 1.25 units, follows UPB, high in reset |
| GAUXF | output | auxiliary part of 1.35 units, follows UPB in fast mode only |
| CLKV | output | range comparator clock, drives about 10 fF |
| VHI | input | range decision, high when VIN is above the threshold of the selected tap |
| TAP_N[7:0] | output | divider tap select, exactly one low while running and all high in reset |
| RANGE_N[3:0] | output | range legs, bit j high (leg j+1 of every unit off) when the code is above j |

TAP_N[2j] selects the falling tap of threshold j and TAP_N[2j+1] its rising tap, threshold 0 being the lowest VIN.

## Clocks and reset

CLK is divided by 2 in clk_half and then by 5 in a three-bit twisted ring (000, 001, 011, 111, 110). The twisted ring, `running` and slow_half sit on div_clock, a dlclkp_1 on CLK enabled by clk_half, so every register is clocked from the clock tree and none from another register's output (design review D23). slow_half toggles as the twisted ring leaves state 001. The table gives one 200 ns frame, timed from the CLK edge on which the twisted ring enters state 000 before a CLKV.

| Time | Event |
|---|---|
| 0 | twisted ring enters 000 |
| 10 ns | slow-mode CLKC pulse, SLOW is sampled when it falls |
| 60 ns | CLKV pulse, the range filter takes VHI when it falls and TAP_N moves |
| 110 ns | slow-mode CLKC pulse |
| 260 ns | next CLKV, 195 ns after the tap moved |

In fast mode CLKC passes every CLK pulse and CLKV keeps its 200 ns pattern. Each clock comes from its own kit clock gate on CLK, dlclkp_4 for CLKC and dlclkp_2 for CLKV. A gate latches its enable while CLK is low, and every input of both enables changes just after a CLK rising edge, so neither clock carries a runt pulse, also when SLOW changes.

RST_N clears clk_half, the twisted ring, slow_half and `running` at once. `running` low resets the ring, the marker, the fine count and the range filter, and holds CLKC off, TAP_N high, GAUX and GAUXF high. `running` is a dfrtp_1 with D tied high on div_clock, so it rises on the first divided clock edge after RST_N, one to two CLK periods later, just after a CLK edge.

SLOW is sampled by slow_sync when CLKC falls, so the mode changes while CLKR is high or long before it rises, and never races a decision into the ring clock gate.

## Ring, fine count and marker

Each unit follows maj3(own, previous, UP), so a decision moves the boundary of the run of on units by one. In slow mode, once the loop has turned (the first down decision, held in `turned`), a two-bit fine count `fine` on CLKR takes the decisions instead. It drives the half and the quarter unit through GF = ~fine, and its carry (UP at 3) and borrow (down at 0) step the ring, so each decision moves the output by a quarter unit. In fast mode and before the first down decision every decision steps the ring by a whole unit, and the fine count is frozen. On a full ring the count holds at 3 and on an empty ring at 0.

The ring's registers are clocked by ring_clock, a dlclkp_4 on CLKR whose enable is ring_step = ~quarter | carry | borrow, so in slow mode the 32 ring registers see a clock edge only on carry and borrow.

A full or an empty ring needs one unit that follows UP, because maj3 holds both. The marker names one of four units (every eighth, from unit 0). On a full or an empty ring that unit follows UP, and elsewhere the marker is not used, so a wrong marker state can only move where the run restarts and can never turn off a unit inside the run (D23). The marker advances at each ring step on a full or an empty ring, which spreads the restarts at light load over its four units.

Each ring bit is placed by hand in the RTL, so that synthesis cannot spread it over more cells.

| Bit | Cells | Transistors |
|---|---|---|
| marker bit (0, 8, 16, 24) | dfrtp_1, inv_1, nand3_1, a32oi_1 | 46 |
| odd bit | dfrtp_1, inv_1, nand2_1, nor2_1, a21oi_1 | 44 |
| other even bit | dfrtp_1, inv_1, nand2_1, a22oi_1 | 42 |

The odd bits' nand2 and nor2 also give the full and empty detection, one pair each for sixteen pairs of units.

## Supply-range filter

The range code c counts the thresholds that VIN is above and is held as a thermometer code in `above[3:0]`, which drives RANGE_N directly. In code 0 and code 4 the filter checks its one tap at every decision. In the codes between, it checks the rising tap of threshold c after a high VHI and the falling tap of threshold c-1 after a low one.

| Code | RANGE_N | Taps checked |
|---|---|---|
| 0 | 0000 | TAP_N[1] |
| 1 | 0001 | TAP_N[3] and TAP_N[0] |
| 2 | 0011 | TAP_N[5] and TAP_N[2] |
| 3 | 0111 | TAP_N[7] and TAP_N[4] |
| 4 | 1111 | TAP_N[6] |

A check that votes for a step is repeated at the same tap, and a second vote steps the code. Each bit of `above` is held only while every bit below it is set, so a code upset by a single flip becomes a thermometer code again at the next decision.

| Register | Function |
|---|---|
| above[3:0] | thermometer range code, bit j set when c is above j |
| phase | the last VHI, which selects the next tap |
| vote | the last check voted for a step |

These registers are dfrtn_1 cells on the falling edge of CLKV, about 5 ns after the decision, so TAP_N moves then and the tap has 195 ns to settle before the next CLKV. From code 0 the code reaches 4 in eight checks, 1.68 us after `running` rises when every check decides right (the start-up test of tests/logic/run.tcl on the RTL and the gate netlist).

## Transistor count

The converted netlist holds 2,430 transistors against the own logic_transistors row of 2,000 (`tclsh scripts/measure/transistors.tcl dldo_logic build/spice/dldo_logic.spice $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, a count of the netlist with no corner). The first cut with the five-bit tail pointer held 2,594.

| Part | Transistors | Contents |
|---|---|---|
| Ring | 1,392 | 32 dfrtp_1 (896), each bit's driver and next-state gates (496) |
| Fine count, marker and ring clock | about 190 | fine, turned and marker registers (140), dlclkp_4, next state |
| Divider, clock gates and synchronisers | about 330 | clk_half, twisted ring, running, slow_half, slow_sync (196), dlclkp_1, dlclkp_4, dlclkp_2, enable logic |
| Range logic | about 500 | six filter registers (168), next state, tap decoder |
| Total | 2,430 | of which 1,400 in 50 registers and 142 in four clock gates |

The synthesis script gives abc and dfflibmap a copy of the kit's Liberty in which each cell's area is its transistor count, so both minimise transistors. The count is also the "area" that build/synth/stat.txt reports.

### Floor of the function

The function needs 50 registers: 32 ring bits, two fine bits, `turned`, two marker bits, five in the divider with `running`, the SLOW sample and six in the range filter. The kit's smallest register with reset has 28 transistors, so the registers alone take 1,400. Four clock gates (div_clock, CLKC, CLKV, ring_clock) add 90 at their smallest. Each ring bit needs a gate driver and a maj3 next state, at least 14 transistors with the inverted state shared, so 448 more. That is 1,938 before any divider gate, enable, fine-count next state, full and empty detection or tap decoder, so the 2,000 row cannot be met by this function in kit cells, and about 2,300 is its floor. A ring register without reset, cleared through its next-state logic, would save 4 a bit, 128 in all, but the ring clock does not run while `running` is low, so the ring could not clear.

Three attempts are recorded. The first cut held 2,594 with the tail pointer and a ring register clocked on every decision. The second replaced the pointer by the four-position marker and gave the ring the next-state forms in the table above, 2,388 with a reset latch and a ripple divider. The third moved the divider, `running` and slow_half onto a clock gate on CLK, which D23 requires, at 42 more (2,430). A ring without reset was considered and rejected for the reason above. The row stays open in signoff/pending with this floor.

## Problems met

The first simulation of the RTL left every register unknown, because the bench held RST_N low from time zero and a behavioural `always_ff` reset needs a falling edge. The kit's cell models reset on the level. A logic bench must therefore drop RST_N after time zero.

abc with `mfs2` at the end of its script returned a LUT network instead of kit cells, so the script ends with `map -a` and `topo`. The gate netlist writer of Yosys joins single-bit wires into concatenated assigns and names generate-block nets after their block (`ring_bit[3].free`). scripts/verilog2spice.tcl now splits such assigns bit by bit, maps those names to `ring_bit_3_free`, and fails if two nets or instances would get the same name.

## Verification

`make test` runs tests/logic/run.tcl, which simulates the RTL and the synthesised gate netlist in Icarus Verilog with the kit's cell models (-DFUNCTIONAL, unit delays) against reference models of the ring, the fine count and the range filter, with a fixed seed. The tests are these.

| Test | Cases |
|---|---|
| reset | every output known and at its reset level, no clock running |
| function | whole steps to the first turn, random decisions in slow and fast mode, full and empty rings, light load, speed changes, a reset in the middle of a run, a VIN sweep and a noisy range comparator |
| startup | the range code from reset at 14 supplies from 1.62 to 1.98 V, final before 1.7 us after `running` rises |
| upset | each of the 50 registers flipped once from orbits at 0, 1, 5, 31 and 32 units on and every fine count, after which the ring must hold one run of on units and step a quarter unit a decision again within 40 decisions |

All 94 cases (47 on each netlist) passed at commit 48ba96a. The whole-circuit benches also save every register output and count the transitions that fall outside their clock's edge window (stray_toggles), which catches a solver upset of a register in a transistor-level run.
