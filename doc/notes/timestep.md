# Edges stepped over in the whole-circuit benches

ngspice cuts its time step only at source breakpoints. An edge that the circuit makes by itself, away from a corner of the bench clock, is taken in whatever step is current there, and the truncation-error control accepts a step that holds a whole digital edge. With a sine-driven clock buffer and no breakpoints at all, the buffer's output jumped rail to rail in one 2 ns step. Two design failures came from this.

## Wrong comparator decisions in slow mode

The first steady run at tt (7 us, run outside signoff from the steady deck) regulated to about 1.5 V for a while, and the comparator alternated its decision with VOUT 190 mV above VREF. The saved nodes showed the StrongARM resolving in steps of about 150 ps, against a regeneration time of well under 100 ps.

The cause was the slow loop clock. It came from the twisted-ring divider through a second clock gate and an OR gate, so its rising edge fell about 1.2 ns after the CLK corner, by which time ngspice had grown its step again. The same deck with trtol 3 instead of the default 7 decided correctly, at 1.3 times the time points.

The fix is in the controller. A single clock gate on CLK now passes every CLK pulse in fast mode and one pulse in ten in slow mode, so every loop clock edge follows a CLK corner by one gate delay, where the step is still a few picoseconds. It is also the simpler switch, and both speeds give the comparator and the pulse generator the same 5 ns pulse. With the new clock the default trtol still resolved two of fifteen decisions wrongly, 20 to 26 mV from VREF, in a 2.5 us steady run at tt. The 20 us benches therefore also set trtol 3, which decided all of them correctly but one 3 mV from VREF, within the comparator's offset, at about 1.3 times the time points.

## tc read short in the timing bench

The first timing bench ran with a 0.5 ns step limit and read tc as 2.44 ns at ss_hot in fast mode, where the pulse generator's own bench reads 2.78 ns. The same deck with a 20 ps step limit reads 2.68 ns (both from `signoff sim` at ss_hot, slow=0, on the schematic). CLKR rises tc after the CLK corner, far enough for the step to have grown.

The timing bench now limits the step to 100 ps, which is affordable for its 0.45 and 1.05 us runs and reads within 1% of the 20 ps run. The 20 us benches keep a 2 ns limit, because a finer limit would add hundreds of thousands of time points to each run. Their register edges are therefore placed to about a tenth of tc, which moves the loop's phase by less than 1% of a slow-mode period.
