| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settling of the step | at most 100 | 40.0 | ns | slow_hot | 34.0 | 40.0 | met |
