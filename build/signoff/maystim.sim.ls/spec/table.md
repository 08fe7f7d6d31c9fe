| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Level-shifter delay, rising input | at most 50 | 0.97488 | ns | tt | 0.97488 | 0.97488 | met on the schematic |
| Level-shifter delay, falling input | at most 50 | 1.4776 | ns | tt | 1.4776 | 1.4776 | met on the schematic |
| Level-shifter rise/fall skew, 20 ns being 2 % of a 1 us push | at most 20 | 0.50271 | ns | tt | 0.50271 | 0.50271 | met on the schematic |
| Level-shifter output while VDDH ramps with VDDL absent | at most 0.3 | 0.033505 | V | tt | 0.033505 | 0.033505 | met on the schematic |
