| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest gain | at least 60 | 61.5 | dB | ss_cold iload=10m | 61.5 | 72.5 | met |
| Integrated noise | at most 40 | 41 | uVrms | ss_cold cload=1u | 22 | 41 | missed |
| Undershoot of the model | at most 20 |  | % |  |  |  | not measured |
| Peak output during start-up | at most 1.26 | 1.27 | V | ss_cold temp=105 | 1.2 | 1.27 | missed |
