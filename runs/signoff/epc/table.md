| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| start to ready at +1 mV and -1 mV differential, drawn core | at most 800 | 97.275 | ns | ss_cold | 51.626 | 97.275 | met |
| decisions of the wrong sign at +1 mV and -1 mV | at most 0 | 0 |  | tt | 0 | 0 | met |
| difference of the decision times at +1 mV and -1 mV, over the shorter | at most 20 | 5.5234 | % | ff_hot | 0.070057 | 5.5234 | met |
