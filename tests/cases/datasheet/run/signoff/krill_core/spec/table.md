| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write time of the far and near cells | at most 2 | 0.96974 | ns | ss_cold | 0.42784 | 0.96974 | met |
