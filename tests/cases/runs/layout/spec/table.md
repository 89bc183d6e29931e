| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settling of the step | at most 100 | 42.0 | ns | slow_hot | 35.0 | 42.0 | met |
| phase margin | at least 55 | 58.0 | ° | fast_cold | 58.0 | 64.0 | met |
| supply rejection at 1 MHz | at least 40 | 28.3 | dB | slow_hot | 28.3 | 32.6 | pending |
| offset \|VOUT - VCM\| / 2 | at most 1.5 | 0.62 | mV | slow_hot sample 6 | 0.01 | 0.62 | met |
