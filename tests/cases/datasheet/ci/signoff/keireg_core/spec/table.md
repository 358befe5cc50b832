| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| extracted PTAT core, unit current after power-down release | at least 5 | 13.617 | nA | slow_cold | 13.617 | 34.062 | met |
