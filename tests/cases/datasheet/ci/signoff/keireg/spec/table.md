| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole regulator after trim, charge and PD cycle, worst output error | at most 5 | 2.5558 | % | tt | 2.5558 | 2.5558 | met on the schematic |
| whole regulator after trim, charge and PD cycle, worst output error | at most 5 | 2.5558 | % | tt | 1.9542 | 2.5558 | met on the schematic |
| after trim at 27 C and 1.8 V, over VIN 1.5 to 3.3 V and load 0 to 20 uA | at least 1.14 | 1.1806 | V | slow_cold sample 9 | 1.1806 | 1.2173 | met on the schematic |
| output error at the nominal code before trim, printed against the trim span | at most 12 | 12.018 | % | slow_cold sample 1 | 0.2517 | 12.018 | missed on the schematic (stretch) |
| 100 nF output capacitor over its ESR range | at least 45 | 68.061 | deg | fast_hot esr=10m iload=0 | 68.061 | 95.243 | met on the schematic |
| model against transistors, output versus input sweep at 1 uA | at most 5 | 3.07 | mV | slow_cold | 1.84 | 3.07 | met on the schematic |
