# Whole-circuit benches

The steady, step and timing benches run the whole regulator of spice/dldo.spice with every block on transistors. The steady and step benches are plain decks with a measurement script as their post. The timing bench is a command bench, because its figure combines two simulations.

Every whole-circuit deck keeps the 100 MHz pulse clock with its breakpoints and KLU. The steady and step decks run at trtol 3 with device bypass and ngspice's default vntol and abstol, because trtol 5 let a ring register capture the wrong state at ss_cold, and bypass off cost more run time than CI has while registers still flipped inside long solver steps (doc/notes/cpu_time.md, doc/notes/register_upsets.md). The timing bench keeps bypass with its 100 ps step limit. The steady and step decks save the nodes that their scripts read and every controller register output with the clocks that clock them (registers.dat).

## Steady state and start-up

benches/steady.sp runs slow mode for 20 us with a resistive load of 1.3 V / iload. VIN ramps from 0 to the corner's supply in 1 us (`tramp`). RST_N is released through 1 kOhm as VIN passes 1.0 V, at tramp times 1.0 / vdd, and then follows VIN. CLK is the pulse source scaled by the ramping supply, and SLOW is tied to VDDC through 1 kOhm, because both come from logic on that supply. There is no load kick.

scripts/measure/steady.tcl reads steady.dat and prints these figures.

| Figure | Meaning |
|---|---|
| settle_us | time from the reset release until VOUT, averaged over a trailing 1.2 us, stays within 80 mV of VREF, read from the start of the run |
| period_clocks | the larger of the decisions' repeat distance and twice their longest run, over 5 to 20 us |
| ripple_mv | peak-to-peak VOUT over 5 to 20 us |
| error_mv | magnitude of the mean of VOUT minus VREF over 5 to 20 us |
| ctrl_ua | mean VDDC current over 5 to 20 us |

The release is the first rising crossing of RST_N through half its highest level. A trace that is still outside the band at its end fails, and so does one that settles less than 1.2 us before its end. The script also prints decisions, mode and repeat_clocks for the log.

A shorter run ends before the reading window, so its post fails. To read a slice, pass a window that fits inside it and holds at least 20 decisions:

```sh
signoff sim CONFIG steady --corner tt --at tstop=4u
tclsh scripts/measure/steady.tcl build/signoff/CONFIG.sim.steady/spec/steady/tt_tstop_4u/steady.dat --from 1.95e-6 --to 4e-6
```

## Register toggles and the range-code time

Both long decks also write registers.dat: vddc, every clock that clocks a controller register (c_*) and every register output (q_*). scripts/measure/registers.tcl streams it a line at a time, reads every column against half of vddc at that point (only where vddc is at least 0.5 V), and finds each clock's active edges and each register's changes by straight-line crossings. steady.tcl prints its figures after its own, step.tcl prints stray_toggles.

| Figure | Meaning |
|---|---|
| stray_toggles | register changes after running first rises that follow no active edge of their own clock within 3 ns, other than a fall to 0 while running is low (design review D23); each is logged with its time, register and new level |
| range_us | time from the start of the run of the last change of any q_range_n* after running rises, else the time running rises (steady only, D13) |

A change that crosses in the same solver step as its clock's next edge is taken as that edge's. RST_N is not in the file, so running stands in for it, and a fall of running itself is always taken as a reset. The post reads registers.dat from SIGNOFF_DIR; when a data file is given by hand, pass the register file with `--registers PATH`, or the toggles are not counted. A register file that is missing or bad fails the script, after the bench's own figures are printed.

The 2 us tt slice (`--at tstop=2u`) wrote a 6.9 MB registers.dat and counted one stray toggle: q_fine_1 fell at 1.67281 us, at a row where CLKR was still 0 V, in the solver step before CLKR rose. The 3 ns window holds clock to Q at full supply (a lone dfrtp_1 at ss, -40 C, 1.62 V: 1.66 ns into 100 fF), but not on the steady bench's supply ramp at ss_cold, where it took 6.8 ns at 1.1 V.

## Load step

benches/step.sp runs fast mode for 3.65 us with a 1 mA load and applies two steps to 3 mA, each with 10 ns edges. Each step is started by a trigger on UP, so that it lands at a set phase of the fast limit cycle. VOUT starts at 1.3 V (`.ic`), so the loop has only to turn on its first units after the reset release. In a 1.5 us slice at tt its 100 ns mean was within 3 mV of 1.3 V from 0.15 us on, well before the first step's 0.6 us pre-step window.

| Event | Time |
|---|---|
| RST_N released | 30 ns |
| first trigger armed (`tarm1`) | 0.807 us |
| first step | at the first UP rising edge after tarm1 |
| load back to 1 mA (`tdrop`) | 1.72 us |
| second trigger armed (`tarm2`) | 2.627 us |
| second step | at the first UP falling edge after tarm2 |
| end (`tstop`) | 3.65 us |

An UP rising edge starts the up-run of an orbit and a falling edge starts its down-run, so the two steps land half an orbit apart. Each trigger is a sky130_fd_sc_hd__dfrtn_1 on its own bench supply, held in reset until its arming time, with D tied high. The first is clocked from UP through an inv_1, the second from UP itself. UP reaches them through a controlled source, so the triggers add no load to it. The arming times sit 7 ns into a clock period, away from every UP edge, so no trigger sees its reset released at its clock edge. Each trigger output is shaped into a 10 ns linear edge by an XSPICE slew limiter, which sets the load current.

The load is a current sink that needs 0.2 V and falls linearly below that. With an ideal sink, VOUT started at -6.2 V while every unit was off, and the loop spent the first 0.8 us climbing out of it.

Each step holds 3 mA for about 0.9 us, and the script reads the final level over the last 0.6 us, so a recovery of up to about 0.3 us can be judged. A recovery that has not settled by the start of that window makes the script fail rather than pass, so the bench cannot confirm a recovery between about 0.3 us and the specification's 2 us. The 8 us deck, which held each step for 2.3 us so that a recovery of 2 us could be judged, took 95.5 minutes at tt (below), beyond the 75 minutes that a CI bench may take, and recovered in 0.04 us and 0.02 us (0.16 and 0.18 us over a 50 ns mean). The 5.9 us deck that followed, which started VOUT at 0 V and held each step 1.45 us with 1 us windows, took 90 minutes at tt with trtol 3. The second step's trigger is armed 0.9 us after the load drops, which leaves about 0.3 us for that recovery ahead of its 0.6 us pre-step window.

scripts/measure/step.tcl finds each rising load step at the middle of its edge and prints droop_mv and recovery_us once for each step, then steps.

| Figure | Meaning |
|---|---|
| droop_mv | mean VOUT over the 0.6 us before the step, minus the lowest VOUT before the load changes again |
| recovery_us | time from the step until VOUT, averaged over one limit-cycle period after each instant, stays within 30 mV of the mean of the last 0.6 us before the next load change (or the end of the run) |

The mean over one period is followed up to the next load change. The period is read from the decisions in that last 0.6 us, 60 fast clocks, which hold more than two periods of the 22-clock orbit that the 8 us deck showed at 3 mA. A sequence that repeats exactly gives its repeat distance. The fast orbit can wander between neighbouring modes, so that its decisions never repeat exactly within the window, and such a sequence gives the mean spacing of its up-runs, counted over whole orbits. The script fails when a step comes less than 0.6 us after the start of the data or after the load last fell, when the load holds for less than 0.6 us, when the one-period mean has not settled by the start of the last 0.6 us, and when the load moves by less than a tenth of its value (solver noise on a constant load). The windows were 1 us in the 8 us and 5.9 us decks, and were cut to 0.6 us with the deck, because fast mode costs about 12 minutes of one core for each microsecond.

## Loop timing

The timing bench prints tc_ns, tdc_ns, tdl_ns, tsu_ns, delay_sum_ns and tc_margin, which is tc over the delay sum tdc + tdl + tsu, for `slow` 0 and 1, with the cycle count and the setup times of the flip-flop (tsu_flop_ns) and of the ring clock gate (tsu_gate_ns). tdl and tsu are those of the endpoint with the largest delay plus setup. Benches share no results, so one command bench, scripts/measure/timing.tcl, runs the two setup jigs and then the whole circuit in its run folder. It writes each deck with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, runs ngspice with the sign-off start-up settings, and exits non-zero when ngspice fails, reports an error or writes no data.

A deck that ran the jigs beside the circuit was not chosen. Each jig's search needs 28 short runs, and in one deck each of them would simulate the whole circuit again.

### Whole circuit

benches/timing.sp holds VOUT 5 mV above or below VREF through 1 Ohm and runs 0.45 us in fast mode or 1.75 us in slow mode with a 100 ps step limit. An eight-bit Johnson counter of kit flip-flops on the falling loop clock, reset with the regulator, sets the sign for each decision from a fixed sequence of 16:

| Decisions | Slow mode |
|---|---|
| 1 to 3 up | whole steps |
| 4 down | the loop turns, whole step |
| 5 down | borrow, fine count 3 |
| 6 to 10, up and down in turn | carry, borrow, carry, borrow, carry, each on a changing UP |
| 11 to 16 | a rising UP at fine count 0 and a falling UP at count 3 take the gate enable low |

VOUT sits 50 mV below VREF for the three leading ups. At ss_cold the first decision after reset came out down with VOUT 5 mV low, which turned the loop at once and shifted the whole sequence by one count. The sequence repeats in fast mode, where every decision steps the ring. The comparator's SR latch holds UP from one decision to the next, so only a changing decision starts a timed path. A sequence of four ups and four downs changes UP only at counts where the ring does not step, and was not used for that reason.

The script adds the corner, the netlists and the probes. It saves CLKC, CLKR, UP, the ring clock and every endpoint, which it finds in the netlist:

| Endpoint | Capture clock |
|---|---|
| D of the 32 ring bits (`units_next_<i>`) | ring clock |
| D of every other flip-flop on the ring clock (the marker) | ring clock |
| D of every flip-flop on CLKR (the fine count and `turned`) | CLKR |
| GATE of the ring clock gate (`ring_step`) | CLKR |

tc is the smallest CLKC to CLKR delay and tdc the largest CLKC to UP delay. An endpoint's delay is the largest from UP to its last change before its capture edge plus the smaller of the flip-flop jig's two early clock-to-Q values. No register output can move an endpoint within that window, so a change there is a late arrival and is counted, while later changes are the next state. The log lists every endpoint with its cycle count, its delay and its delay plus setup, and names the largest.

A run fails unless at least 4 decisions clock the ring, and unless at least 2 rising and 2 falling decisions after the first falling one do so. In slow mode those are carries and borrows of the fine count. In slow mode every clock gate enable must also follow at least 2 decisions. A sequence that never carries therefore fails and is not timed on fewer cycles.

### Setup time

tsu is found by simulating the ring's own flip-flop at the corner in benches/setup_flop.sp, a copy of ring bit 0 of the synthesised controller:

| Jig instance | Cell | Stands for |
|---|---|---|
| Xflop | sky130_fd_sc_hd__dfrtp_1 | ring bit 0, D on `units_next_0`, Q on `units_0` |
| Xdriver | sky130_fd_sc_hd__a32oi_1 | the cell that drives `units_next_0` |
| Xq_inv, Xq_nand3, Xq_nor2, Xq_nand2 | inv_1, nand3_1, nor2_1, nand2_1 | the four loads of `units_0` |
| Xgate | sky130_fd_sc_hd__dlclkp_4 | the ring clock gate, enable tied high |
| Xclock_load1 to 33 | sky130_fd_sc_hd__dfrtp_1 | the other registers on `ring_clock` |

The a32oi_1 drives the four marked ring bits. Of the seven cells that drive a register D pin on the ring clock or CLKR, it gave the longest setup time in the earlier search over all of them (0.118 ns at ss_hot, falling D). It is switched through A1 with A2 and A3 high, its three-high pull-down stack. CLKR is a 200 ps ramp whose first edge loads the old value and whose second, at 3.6 ns, loads the new one. The deck's parameter `offset` is the time from the start of the D source ramp to the start of the CLKR ramp, and `rise` selects the D edge. The jig steps at most 10 ps. Rerun at ss_hot with a 2 ps limit at the last passing and failing offsets, the flip-flop's setup times stayed inside their last bisection interval, and the gate's came out 0.7 to 1.4 ps shorter, so the 10 ps limit errs on the long side.

The setup time is the smallest offset from D at its pin to the clock at its pin, both at half the clock's peak, at which the flip-flop takes the new value with a clock-to-Q at most 10% above its clock-to-Q at an `offset` of 2.5 ns. scripts/measure/setup.tcl finds it for each D edge by bisection. The run at 2.5 ns must capture and a run at -0.5 ns must not, and twelve halvings of the 3 ns between them follow, which leave 0.73 ps. The setup time is the offset at the pins in the last run that passed, and tsu is the larger of the two edges. Each edge takes 14 runs of one ngspice thread. A run that fails in ngspice, reports an error, writes no data or leaves a line in its trace that is not all numbers fails the bench.

The jig must still copy the controller that the bench simulates. Before the search, the script counts the cells on each copied net (`units_next_0`, `units_0` and `ring_clock`) in the netlist and on the node of the jig that stands for it, and fails unless the two agree. A new ring cell, D driver or Q load, or another register on the ring clock, therefore stops the bench until the deck is brought up to date. timing.tcl also fails unless every flip-flop endpoint is of the jig's flip-flop cell and the gate is of the gate jig's cell.

The script runs on its own as a command bench, which prints the setup time of each edge (tsu_flop_rise_ns, tsu_flop_fall_ns, tsu_gate_rise_ns and tsu_gate_fall_ns) beside tsu_flop_ns and tsu_gate_ns. To run the jigs alone at one corner, put a bench with `command = "tclsh scripts/measure/setup.tcl"` and `cell = ["dldo_logic"]` in a scratch configuration that includes signoff/dldo.limits.toml and the library of signoff/dldo.toml.

### Clock gate setup time

The ring clock comes from a sky130_fd_sc_hd__dlclkp_4 on CLKR whose enable is `ring_step`. benches/setup_gate.sp holds that gate with its enable from the nand3_1 that drives `ring_step` in the netlist, switched through A with B and C high, and its output loaded with the 34 flip-flops of the ring clock. The gate takes its clock pin from the CLKR ramp directly, because CLKR comes from the pulse generator outside the controller. The copied nets are `ring_step` and `ring_clock`.

The search is the flip-flop's. A rising enable must pass the second clock edge with a delay at most 10% above the delay at an `offset` of 2.5 ns. A falling enable must block it, with the output below a tenth of the supply. The setup time of the gate is the larger of the two edges.

## Configuration

The entries of the three benches are in signoff/dldo.toml. The timing bench lists every cell of the regulator in its `cell` key, because it writes decks of the whole circuit.

## Results

Every figure below comes from the schematic netlists, through `signoff sim` with a scratch configuration that holds the entries above, one ngspice thread a run, with between one and five other ngspice runs on the machine.

### Setup jigs

`signoff sim CONFIG setup -j 1 --corner CORNER`, with the scratch configuration of the setup section, on the schematic netlists at commit 67de852. The earlier search placed many flip-flops in one run, with a copy of each D driver cell, and loaded each gate copy with one flip-flop. Its figures were printed by the earlier loop timing runs.

| Corner | Jig | Edge | Setup time (ns) | Earlier search (ns) | Early clock to output (ns) |
|---|---|---|---|---|---|
| ss_hot | flip-flop | rising D | 0.066 | not recorded | 0.421 |
| ss_hot | flip-flop | falling D | 0.116 | 0.118 | 0.417 |
| ss_hot | gate | rising enable | 0.117 | 0.134 | 0.301 |
| ss_hot | gate | falling enable | 0.139 | 0.139 | |
| ss_cold | flip-flop | rising D | 0.055 | not recorded | 0.449 |
| ss_cold | flip-flop | falling D | 0.109 | 0.109 | 0.446 |
| ss_cold | gate | rising enable | 0.101 | 0.118 | 0.308 |
| ss_cold | gate | falling enable | 0.174 | 0.174 | |

tsu_flop_ns is 0.116 ns at ss_hot and 0.109 ns at ss_cold, and tsu_gate_ns 0.139 and 0.174 ns, all within 2.1 ps of the earlier search. Each corner took 56 runs in 6.0 minutes, with four or five other ngspice runs on the machine.

The rising enable reads 17 ps shorter than before at both corners. The gate now drives the 34 flip-flops of the ring clock, where each earlier copy drove one, so its early delay is 0.30 ns instead of 0.18 ns and the 10% allowance is larger. With one flip-flop on its output, the same deck gave 0.134 ns for a rising and 0.139 ns for a falling enable at ss_hot, the earlier figures. The falling enable, which sets tsu_gate_ns, is judged by the blocked output alone and did not move.

### Loop timing

`signoff sim signoff/dldo.toml timing -j 1 --corner CORNER`, which runs both speeds, on the controller with the fine count and the ring clock gate and with the setup jigs above, at commit 67de852 (`--out` in a scratch folder). Four or five other ngspice runs shared the machine:

| Corner | slow | tc (ns) | tdc (ns) | tdl (ns) | tsu (ns) | Delay sum (ns) | Largest endpoint | tc_margin | Wall time |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 0 | 2.749 | 0.584 | 0.280 | 0.116 | 0.980 | units_next_23 | 2.805 | 10.4 min |
| ss_hot | 1 | 2.781 | 0.575 | 0.646 | 0.116 | 1.336 | fine_1_d | 2.081 | 19.6 min |
| ss_cold | 0 | 3.324 | 0.562 | 0.335 | 0.109 | 1.005 | units_next_16 | 3.309 | 9.9 min |
| ss_cold | 1 | 3.358 | 0.548 | 0.791 | 0.109 | 1.448 | fine_1_d | 2.320 | 18.0 min |

The jigs take about 6 minutes of each run, and the whole circuit about 4.5 minutes in fast mode and 13 minutes in slow mode. With the earlier search, which gave tsu 0.118 ns at ss_hot and 0.109 ns at ss_cold, the same bench read tc_margin 2.799 and 2.076 at ss_hot and 2.320 in slow mode at ss_cold. Its fast ss_cold run, 3.342, ran before the 50 mV lead-in was added, with tdc 0.551 ns against the 0.562 ns above.

### Timing through the ring clock gate

The bench before the decision sequence alternated VOUT above and below VREF, so in slow mode the fine count moved between two neighbouring values and the ring clock fired only when those were 3 and 0. Its script also stopped on the current netlist, because the ring clock now comes from a clock gate whose output has no function in the kit's Liberty (run at ss_hot, slow 1, on the schematic). With the sequence, the ring clock fires on 3 rising and 2 falling decisions after the loop turns at ss_hot. At ss_cold in slow mode, before the 50 mV lead-in, the first decision after reset came out down (VOUT 1.295 V against VREF 1.300 V, which the evaluation pulled to 1.2977 V), and the run failed the coverage check with only 2 cycles that clocked the ring.

In slow mode the fine count's `fine_1_d` sets the delay sum at ss_hot, 0.647 ns after UP, against 0.275 ns for the slowest ring bit. The gate enable `ring_step` follows UP by 0.388 ns, and with its 0.139 ns setup time it is 0.24 ns shorter than `fine_1_d`. At ss_cold in slow mode `fine_1_d` follows UP by 0.791 ns and `ring_step` by 0.454 ns with a 0.174 ns setup time. The simulated gate setup times of 0.118 to 0.174 ns lie below the 0.21 to 0.29 ns of the kit's slow table. `fine_0_d` and the marker's D pins depend only on register outputs, so no decision reaches them. In fast mode the gate enable is held high and the fine count does not move, and a ring bit sets the sum.

The earlier bench read tsu from the kit's Liberty table for ss_100C_1v60 at the measured slews. On the same circuit at ss_hot (`signoff sim -j 2 CONFIG timing --corner ss_hot --at slow=0,1` with the earlier deck and script) it gave 0.286 ns in fast mode and 0.287 ns in slow mode, and tc_margin 1.490 and 1.547. The simulated setup time at 125 C and 1.62 V is half of that table's value, so the margin rises by about 0.13.

### Load step

The figures in this section come from the 8 us deck (tarm1 1.707 us, tdrop 4.2 us, tarm2 5.507 us). `signoff sim CONFIG step --corner tt` with `minutes = 150` took 95.5 minutes, with four other whole-circuit runs on the machine. The same deck had been stopped by a 75 minute time-out in an earlier run, and a 3 us slice took 25 minutes with one other run beside it.

| Step | Time (us) | Phase | droop_mv | recovery_us | Limit cycle in the last microsecond |
|---|---|---|---|---|---|
| 1 | 1.767 | UP rising | 163.8 | 0.040 | 22 clocks, repeating |
| 2 | 5.537 | UP falling | 110.3 | 0.016 | 22 clocks, repeating |

VOUT settles by about 0.7 us, and the 1 mA orbit before each step has a mean up-run spacing of about eight clocks. A step on an UP rising edge lands near the bottom of the orbit and droops more than one on a falling edge, by 54 mV here. The load drop at 4.2 us overshoots to 1.457 V and settles within about 0.25 us, well before the second step's pre-step window.

The recovery figures are short because the mean over one 22-clock period (220 ns) after the step holds both the droop and the overshoot that follows it, which nearly cancel. Read over 50 ns instead, the same trace recovers in 0.162 and 0.178 us.

### Start-up

`signoff sim -j 1 CONFIG steady --corner tt --at tstop=4u` took 12.3 minutes. Its post fails, as expected, because the run ends before the reading window, and steady.tcl read the slice with `--from 1.95e-6 --to 4e-6`.

| Time | Event |
|---|---|
| 0 to 1 us | VIN ramps from 0 to 1.8 V |
| 0.557 us | RST_N released, VIN at 1.0 V |
| about 0.75 us | VOUT starts to rise |
| about 1.3 us | VOUT first reaches 1.3 V |
| from 1.5 us | mode 2 orbit, VOUT between 1.25 and 1.375 V |

settle_us is 1.70 us. Over 1.95 to 4 us the decisions repeat every 4 clocks (mode 2), the ripple is 125 mV, the error 14.4 mV and ctrl_ua 24.4 uA. These agree with the first cut's 20 us run at tt (125 mV, 15 mV, 24 uA). The settling time includes the 1.2 us trailing window, which lags VOUT.

## Problems met

The first step deck loaded VOUT with an ideal 1 mA current sink. While reset held every unit off, the sink pulled VOUT to -6.2 V at the operating point, and the loop needed until about 0.8 us to bring it back. The sink now needs 0.2 V and falls linearly below that, and VOUT settles by about 0.7 us.

In fast mode at tt the orbit wanders between neighbouring modes (runs of one to five equal decisions), so the decisions in the last microsecond before a load change never repeat exactly and the step script failed on the repeat distance. The script now takes the mean spacing of the up-runs for such a sequence, 5.1 clocks at 3 mA in a 3 us slice at tt.

In a slice with no step, the slew limiters left a few nA of solver noise on the load current, and the script read its crossings as steps. A load that moves by less than a tenth of its value now counts as no step.

With the controller's clock gate on CLKC, the comparator's delay at ss_hot grew from 0.560 to 0.609 ns, over its own 0.6 ns row (see the comparator note). The whole-circuit timing bench had already read 0.613 ns.

The planted fault tests/faults/pulsegen_starve_wide.patch was run against this timing bench at commit c6d3d51 (the fault's own timing runs at ss_hot of `signoff run signoff/dldo.toml --only faults`, stopped before its clean whole-circuit runs): tc fell to 0.87 ns and tc_margin to 0.89 against at least 1.2, where the unpatched bench gives 2.08, so the fault is caught. The fault now stands on the own tc_floor row of the pulse generator bench (tc at least 1.75 ns at ss_hot and ss_cold, 1.2 times the longest delay sum above), because signoff reruns a fault's row after the spec check, and the timing bench's slow-mode run takes about 20 minutes at ss_hot, more than CI has left then. On a patched copy of commit 29b6bc8 the pulse generator bench gives 0.85 ns at ss_hot and 0.57 ns at tt (`signoff sim signoff/dldo.toml pulsegen --corner ss_hot,tt`, schematic), against 2.75 ns at ss_hot unpatched.
