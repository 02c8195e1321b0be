| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| converter error against the ideal code, six DC inputs, typical corner | at least -2, at most 2 | 0 | LSB | ss_hot_low | 0 | 0 | met on the schematic |
| six DC inputs across the range after calibration in the same run | at least -2, at most 2 | 0 | LSB | ss_hot_low | 0 | 0 | met on the schematic |
| clock cycles from reset release to the end of calibration | at most 16 | 9 | cycles | ss_hot_low | 9 | 9 | met on the schematic |
| mean power from supply and references over the calibration and conversion run, logic excluded | at most 30 | 9.9861 | uW | ff_cold_high | 3.6171 | 9.9861 | met on the schematic |
| trip point after calibration at every corner, nominal devices | at least -2, at most 2 | 0.82932 | mV | ss_hot_low | 0.046827 | 0.82932 | met on the schematic |
| final trim code away from both end codes at every corner, nominal devices | at least 1, at most 30 | 16 | code | ss_hot_low | 16 | 16 | met on the schematic |
| start to ready at +1 mV and -1 mV differential | at most 800 | 77.269 | ns | ss_rc_low_cold | 43.632 | 77.269 | met on the schematic |
| comparison energy at 0.5 mV over that at 20 mV | at least 4 | 7.4302 |  | ff_rc_high_hot | 7.4302 | 14.582 | met on the schematic |
| comparison energy at 0.5 mV over that at 20 mV, stretch | at least 8 | 7.4302 |  | ff_rc_high_hot | 7.4302 | 14.582 | missed on the schematic (stretch) |
| model code minus transistor code on the six DC inputs, same corner | at least -1, at most 1 |  | LSB |  |  |  | not measured |
