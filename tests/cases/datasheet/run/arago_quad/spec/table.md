| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit at every corner: the smaller of the I and Q peak amplitudes | at least 150 | 250.1 | mV | ss_cold | 250.1 | 300.4 | met on the schematic |
| positive-feedback loop gain of the constant-gm reference | at most 0.8 | 0.5952 | V/V | ff_hot | 0.5647 | 0.5952 | met on the schematic |
| after trim, \|f - 8.00 MHz\| / 8.00 MHz at the procedure's code | at most 1 | 0.30371 | % | tt | 0.09835 | 0.30371 | met on the schematic |
| time from enable to 90% of the final amplitude at both outputs | at most 15 | 2.619 | us | ss_cold sample 2 | 1.5 | 2.619 | missed on the schematic |
| after a single trim at 27 C, the largest frequency error over -40 to 85 C | at most 3 | 15.4 | % | ff_hot | 13.2 | 15.4 | missed on the schematic |
| smaller peak amplitude of I and Q at the supply and temperature extremes of each corner | at least 150 | 152 | mV | ss_cold temp=85 vdd=1.62 | 152 | 240 | met on the schematic |
