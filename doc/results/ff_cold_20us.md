# Steady runs at ff_cold, 20 us

These two runs hold the steady bench at the fast corner for the whole 20 us that the specification's rows read, which CI cannot give it (CI runs 8 us there). They ran outside CI on commit b23c663, on the schematic netlists, at ff_cold (ff, 1.98 V, -40 C, low res and cap), without mismatch. Each was one ngspice thread beside four to six other jobs and took about 104 minutes. The command was

```sh
signoff sim CONFIG steady --corner ff_cold -j 1
signoff sim CONFIG steady --corner ff_cold -j 1 --at iload=0.97e-3 --at sink=1
```

where CONFIG is a copy of signoff/dldo.toml whose steady bench has `minutes = 240`. The 0.97 mA current sink is the worst load near 1 mA at ff_cold in the orbit calculation and in an earlier 8 us run (doc/notes/loop_orbits.md), and the sweep's sink rows use the same load.

| Figure | 1 mA resistive load | 0.97 mA current sink | Limit |
|---|---|---|---|
| Limit-cycle period | 2 clocks (mode 1) | 10 clocks (mode 2) | 4 clocks (2 clocks stretch) |
| Ripple, peak to peak | 59.1 mV | 122.9 mV | 150 mV (80 mV stretch) |
| Mean output error | 1.9 mV | 3.3 mV | 60 mV own row, 80 mV |
| Settled after reset release | 1.49 us | 3.00 us | 10 us |
| Controller current | 40.9 uA | 37.7 uA | 50 uA (stated at tt) |
| Range code final | 2.39 us | 2.39 us | 3 us |
| Stray register toggles | 0 of 3,872 changes | 0 of 3,734 changes | 0 |

The figures are read over the bench's window of 150 slow-mode decisions by scripts/measure/steady.tcl. With the resistive load the loop holds its two-clock orbit. With the current sink it holds a ten-clock orbit, which misses the period row and both stretch rows, while its ripple and error stay inside their rows. The cause is known from the orbit calculation: the units' slope against VOUT is 0.71 of their conductance from VIN at ff_cold, and the quantisation left by a quarter step must be absorbed by that slope, which a current sink does not help. It stands open in signoff/pending (sink_orbit_ff_cold) until the control law changes at the fast corner.
