| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual at typical | at most 5 | 1.5 | mV | tt | 1.5 | 1.5 | met on the schematic |
| IDAC INL | at least -1.5, at most 1.5 | -0.9 | LSB | ff_hot sample 1 | -0.9 | 0.7 | met on the schematic |
