# ngspice control-language traps in the block benches

The unit_current and range_sense benches compute their figures in a `.control` block. These traps cost a run each.

## Comparisons redirect

In `let now = hi > vd / 2`, the `>` is an output redirection. The command assigns hi to now and writes it to a file named `vd`, so every decision looked like a change and the trip search found none. Write comparisons as `gt`, `lt`, `ge`, `le`, `eq` and `ne` everywhere in a control block, in `if` and `while` too.

## A one-point sweep gives scalars

`dc vin 1.75 1.75 0.01` returns vectors of length one, which ngspice treats as scalars, so `v(vin)[0]` fails with "indexing a scalar". The unit_current bench closes a range that ends between grid points with a two-point sweep from the last grid point to the end, and skips the repeated point.

## Every analysis opens a new plot

`let` writes into the current plot, so a figure kept with `let` before a `dc` is not the one that is read after it. Keep running figures in shell variables (`set name = "$&vector"`), or run one analysis and do all the reading after it, as range_sense does.

## Reading a transient at a time

`meas` in a control block prints each result, and signoff then reports every one of them as a figure. range_sense resamples the saved vectors with `linearize` onto the 0.2 ns step of `.tran` and reads a time as an index, which prints nothing.

## The clock gate needs GATE across the clock edge

sky130_fd_sc_hd__dlclkp_1 latches GATE while CLK is low and closes at the rising edge. A GATE pulse that fell 0.35 ns before the edge gave no CLKV pulse at all. The bench holds GATE high from 4 ns before the chosen edge to 2 ns after it, which gives exactly one 5 ns pulse.
