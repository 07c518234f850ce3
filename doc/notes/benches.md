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

The timing bench prints tc_ns, tdc_ns, tdl_ns, tsu_ns, delay_sum_ns and tc_margin, which is tc over the delay sum tdc + tdl + tsu, for `slow` 0 and 1, with the cycle count and the setup times of the flip-flop (tsu_flop_ns) and of the ring clock gate (tsu_gate_ns). tdl and tsu are those of the endpoint with the largest delay plus setup. Benches share no results, so one command bench, scripts/measure/timing.tcl, runs both simulations in its run folder. It writes each deck with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, runs ngspice with the sign-off start-up settings, and exits non-zero when ngspice fails, reports an error or writes no data.

A deck that ran the jig beside the circuit was not chosen. The jig's search needs many short runs, and in one deck each of them would simulate the whole circuit again.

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

tc is the smallest CLKC to CLKR delay and tdc the largest CLKC to UP delay. An endpoint's delay is the largest from UP to its last change before its capture edge plus the smallest clock-to-Q of the flip-flop jig. No register output can move an endpoint within that window, so a change there is a late arrival and is counted, while later changes are the next state. The log lists every endpoint with its cycle count, its delay and its delay plus setup, and names the largest.

A run fails unless at least 4 decisions clock the ring, and unless at least 2 rising and 2 falling decisions after the first falling one do so. In slow mode those are carries and borrows of the fine count. In slow mode every clock gate enable must also follow at least 2 decisions. A sequence that never carries therefore fails and is not timed on fewer cycles.

### Setup time

tsu is found by simulating the ring's own flip-flop at the corner. The script reads from the netlist the ring flip-flop (the cell whose D pin is on units_next_0 to units_next_31), the cell that drives the ring clock, every load on that clock, and the cell that drives each register's D with the loads on that net. The ring bits come first, then the other registers of the same cell on the ring clock and on CLKR. The cell is not named in the bench, so a change of the ring cell needs no edit. The kit's Liberty gives only the pin directions, the Boolean functions and the clock gate pin roles of those cells. A clock gate has no output function there, so the jig drives its clock pin with the enable tied high.

The jig drives the ring's clock driver from a 200 ps ramp into every load that the ring clock carries. Each of those loads that is a ring flip-flop is a flip-flop under test. Its D comes from a copy of one of the driver cells, switched through its first sensitized input from a 200 ps ramp and loaded as the register's D net is. The first clock edge loads the old value and the second, at 5 ns, the new one. The jig steps at most 2 ps. Rerun with a step limit of 1 ps and of 0.5 ps, the last jig run at ss_hot moved the D-to-clock offsets by at most 0.4 ps and the clock-to-Q by at most 0.9 ps. The whole-circuit deck keeps its 100 ps step limit.

The setup time is the smallest offset from D at its pin to the clock at its pin, both at half the supply, at which the flip-flop takes the new value with a clock-to-Q at most 10% above its clock-to-Q at an offset of about 2.5 ns. It is searched for each driver cell and for both D edges, and tsu is the largest. Each jig run gives every case a share of the flip-flops on the ring clock, placed evenly inside its interval. The controller has 34 of them and seven driver cells, so each of the 14 cases has two flip-flops, and every run shrinks its interval three times. The first failure counted from the early side ends an interval.

### Clock gate setup time

The ring clock comes from a sky130_fd_sc_hd__dlclkp_4 on CLKR whose enable is `ring_step`. Its setup time is searched in a jig of its own, as the flip-flop's is. Eight copies of the gate take their clock from the jig's 200 ps ramp directly, because CLKR comes from the pulse generator outside the controller. Each copy drives the clock pin of one ring flip-flop, and its enable comes from a copy of the enable's driver cell. A rising enable must pass the second clock edge with a delay at most 10% above the delay at an early enable. A falling enable must block it, with the output below a tenth of the supply. The setup time of the gate is the larger of the two edges.

## Configuration

The entries of the three benches are in signoff/dldo.toml. The timing bench lists every cell of the regulator in its `cell` key, because it writes decks of the whole circuit.

## Results

Every figure below comes from the schematic netlists, through `signoff sim` with a scratch configuration that holds the entries above, one ngspice thread a run, with between one and four other ngspice runs on the machine.

### Loop timing

`signoff sim signoff/dldo.toml timing -j 1 --corner CORNER`, which runs both speeds, on the controller with the fine count and the ring clock gate. The ss_hot rows and the fast ss_cold row ran before the 50 mV lead-in was added, and the slow ss_cold row with it (`--at slow=1`):

| Corner | slow | tc (ns) | tdc (ns) | tdl (ns) | tsu (ns) | Delay sum (ns) | Largest endpoint | tc_margin | Wall time |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 0 | 2.748 | 0.584 | 0.280 | 0.118 | 0.982 | units_next_23 | 2.799 | 11.2 min |
| ss_hot | 1 | 2.781 | 0.575 | 0.647 | 0.118 | 1.340 | fine_1_d | 2.076 | 22.7 min |
| ss_cold | 0 | 3.324 | 0.551 | 0.335 | 0.109 | 0.995 | units_next_8 | 3.342 | 13.3 min |
| ss_cold | 1 | 3.358 | 0.548 | 0.791 | 0.109 | 1.448 | fine_1_d | 2.320 | 22 min |

The whole-circuit run takes about 4 minutes in fast mode and 14 minutes in slow mode at ss_hot, the flip-flop jig about 6 minutes in nine runs, and the gate jig about 1 minute in six. These runs shared the machine with up to ten other ngspice runs. The flip-flop's setup time is 0.118 ns at ss_hot and 0.109 ns at ss_cold, set by the falling D from the a32oi_1. The gate's setup time is 0.134 ns for a rising and 0.139 ns for a falling enable at ss_hot, and 0.118 and 0.174 ns at ss_cold.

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
