| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| charge-sharing ratio Cs/(Cs + C_lp,fb) with all parasitics, each half | at least 0.09, at most 0.091818 | 0.090645 |  | tt | 0.090645 | 0.090819 | met |
| charge through the charge-sharing gate while off, over half a period, as a share of Cs times 1.2 V, with its driver clocked | at most 0.1 | 1.4012e-05 | % | tt | 4.1911e-06 | 1.4012e-05 | met |
