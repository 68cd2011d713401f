| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Coarse buffer phase margin, unity gain, unloaded and with the sampling load (schematic) | at least 45 |  | deg |  |  |  | not measured |
