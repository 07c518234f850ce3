| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pass unit current at 1.3 V at the low-supply corners, enough for 5 mA with one unit spare | at least 0.165 | 0.3201 | mA | tt | 0.3201 | 0.4943 | met on the schematic |
| Pass unit current at 1.3 V at ff_cold, low enough for the ripple row | at most 0.3 | 0.4943 | mA | ff_cold | 0.3201 | 0.4943 | missed on the schematic |
