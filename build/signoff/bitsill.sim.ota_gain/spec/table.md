| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Integrator OTA DC gain (schematic) | at least 66 |  | dB |  |  |  | not measured |
