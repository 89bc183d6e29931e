| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settling of the step | at most 100 | 40.0 | ns | slow_hot | 34.0 | 40.0 | met |
| phase margin | at least 55 | 58.5 | ° | fast_cold | 58.5 | 64.0 | met |
| supply rejection at 1 MHz | at least 40 | 28.1 | dB | slow_hot | 28.1 | 32.5 | pending |
| offset \|VOUT - VCM\| / 2 | at most 1.5 | 0.60 | mV | slow_hot sample 6 | 0.01 | 0.60 | met |
