# Whole-circuit benches

The steady, step and timing benches run the whole regulator of spice/dldo.spice with every block on transistors. The steady and step benches are plain decks with a measurement script as their post. The timing bench is a command bench, because its figure combines two simulations.

Every whole-circuit deck keeps the 100 MHz pulse clock with its breakpoints, KLU and device bypass. The steady and step decks also set trtol 5, vntol 1 mV and abstol 1 nA, which a 2.5 us slice showed to give the decisions of a 20 ps step reference. At ss_cold these settings let a ring register capture the wrong state, which trtol 3 avoids, but at trtol 3 a 20 us steady run takes longer than CI's 75 minutes (doc/notes/cpu_time.md). They save only the nodes that their scripts read.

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

The timing bench prints tc_ns, tdc_ns, tdl_ns, tsu_ns and tc_margin, which is tc over tdc + tdl + tsu, for `slow` 0 and 1. Benches share no results, so one command bench, scripts/measure/timing.tcl, runs both simulations in its run folder. It writes each deck with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, runs ngspice with the sign-off start-up settings, and exits non-zero when ngspice fails, reports an error or writes no data.

A deck that ran the jig beside the circuit was not chosen. The jig's search needs many short runs, and in one deck each of them would simulate the whole circuit again.

### Whole circuit

benches/timing.sp holds VOUT 5 mV above or below VREF through 1 Ohm, swapped at every falling loop clock edge, and runs 0.45 us in fast mode or 1.05 us in slow mode with a 100 ps step limit. The script adds the corner, the netlists and the probes. It saves CLKC, CLKR, UP, the ring clock and every D pin of a flip-flop on the ring clock, which it finds in the netlist. tc is the smallest CLKC to CLKR delay, tdc the largest CLKC to UP delay, and tdl the largest delay from UP to the last register D change before the ring clock edge.

### Setup time

tsu is found by simulating the ring's own flip-flop at the corner. The script reads from the netlist the ring flip-flop (the cell whose D pin is on units_next_0 to units_next_31), the buffer that drives the ring clock, every load on that clock, and the cell that drives each register's D on that clock with the loads on that net. The ring bits come first, then the other registers of the same cell on the ring clock, because the tail pointer's D can arrive last and set tdl. The cell is not named in the bench, so a change of the ring cell needs no edit. The kit's Liberty gives only the pin directions and the Boolean functions of those cells.

The jig drives the ring's clock buffer from a 200 ps ramp into every load that the ring clock carries. Each of those loads that is a ring flip-flop is a flip-flop under test. Its D comes from a copy of one of the driver cells, switched through its first sensitized input from a 200 ps ramp and loaded as the register's D net is. The first clock edge loads the old value and the second, at 5 ns, the new one. The jig steps at most 2 ps. Rerun with a step limit of 1 ps and of 0.5 ps, the last jig run at ss_hot moved the D-to-clock offsets by at most 0.4 ps and the clock-to-Q by at most 0.9 ps. The whole-circuit deck keeps its 100 ps step limit.

The setup time is the smallest offset from D at its pin to the clock at its pin, both at half the supply, at which the flip-flop takes the new value with a clock-to-Q at most 10% above its clock-to-Q at an offset of about 2.5 ns. It is searched for each driver cell and for both D edges, and tsu is the largest. Each jig run gives every case a share of the 37 flip-flops, placed evenly inside its interval. With the five driver cells of the current controller and two edges, each case has three flip-flops, every run shrinks its interval four times, and seven runs bring every interval below 1 ps. The first failure counted from the early side ends an interval.

## Configuration

The entries of the three benches are in signoff/dldo.toml. The timing bench lists every cell of the regulator in its `cell` key, because it writes decks of the whole circuit.

## Results

Every figure below comes from the schematic netlists, through `signoff sim` with a scratch configuration that holds the entries above, one ngspice thread a run, with between one and four other ngspice runs on the machine.

### Loop timing

`signoff sim -j 1 CONFIG timing --corner CORNER --at slow=S`:

| Corner | slow | tc (ns) | tdc (ns) | tdl (ns) | tsu (ns) | tc_margin | Wall time |
|---|---|---|---|---|---|---|---|
| ss_hot | 0 | 2.706 | 0.613 | 0.917 | 0.138 | 1.623 | 7.8 min |
| ss_hot | 1 | 2.746 | 0.604 | 0.884 | 0.138 | 1.690 | 9.3 min |
| ss_cold | 0 | 3.261 | 0.602 | 0.986 | 0.143 | 1.883 | 7.2 min |
| ss_cold | 1 | 3.290 | 0.601 | 0.996 | 0.143 | 1.891 | 9.0 min |

The jig takes about 4.5 minutes of each run, seven jig runs of about 35 s. tsu is set by the falling D from the a31oi_1 at both corners. The rising D needs 0.08 to 0.10 ns and the falling D 0.11 to 0.14 ns, from all five driver cells. The last D change before the ring clock came from the tail pointer's bit 2 (column d34) at both corners and speeds.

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
