| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| six DC inputs across the range after calibration in the same run | at least -2, at most 2 | -1 | LSB | ss_cold | -1 | 0 | met on the schematic |
| mean power from supply and references over the calibration and conversion run, logic excluded | at most 30 | 5.9841 | uW | tt | 5.9841 | 5.9841 | met on the schematic |
| trip point after calibration, 3 seeds | at least -2, at most 2 | 0.63387 | mV | tt sample 2 | -0.53634 | 0.63387 | met on the schematic |
| start to ready at +1 mV and -1 mV differential | at most 800 | 97.275 | ns | ss_cold | 51.626 | 97.275 | met on the schematic |
| comparison energy at 0.5 mV over that at 20 mV, stretch | at least 8 | 7.189 |  | ff_hot | 7.189 | 12.787 | missed on the schematic (stretch) |
| failed checks of the self-checking engine bench | at most 0 |  |  |  |  |  | not measured |
