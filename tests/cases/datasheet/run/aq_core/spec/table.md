| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the drawn core alone: time from enable to 90% of the final amplitude | at most 15 | 0.5147 | us | tt | 0.5147 | 0.5147 | met |
