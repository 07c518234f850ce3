# Edges stepped over in the whole-circuit benches

The first timing bench ran with a 0.5 ns step limit and read tc as 2.44 ns at ss_hot in fast mode, where the pulse generator's own bench reads 2.78 ns. The same deck with a 20 ps step limit reads 2.68 ns (both from `signoff sim` at ss_hot, slow=0, on the schematic).

## Cause

ngspice cuts its step only at source breakpoints. An edge that the circuit makes by itself, away from a clock corner, such as CLKR at the end of tc, is taken in whatever step is current there, and the truncation-error control accepts a step that contains a whole digital edge. With a sine-driven clock buffer and no breakpoints at all, the buffer's output jumped rail to rail in one 2 ns step.

## Fix

The timing bench limits the step to 50 ps, which is affordable for its 0.6 and 1.2 us runs. The 20 us benches keep a 2 ns limit, because a 50 ps limit would add 400,000 time points to each run. Their loop delay is therefore known to about a tenth of tc, which moves the loop's phase by less than 1% of a slow-mode period.
