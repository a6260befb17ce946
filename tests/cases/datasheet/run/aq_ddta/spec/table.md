| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DDTA input-referred noise density at 1 MHz | at most 30 | 30.955 | nV/rtHz | tt | 30.955 | 30.955 | missed |
