| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias generator start-up time from a fast and a slow supply ramp, worst of both (schematic) | at most 20 | 0.033578 | us | fast | 0.033578 | 0.033578 | met on the schematic |
