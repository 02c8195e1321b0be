| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| converter error against the ideal code, six DC inputs, typical corner | at least -2, at most 2 | -1 | LSB | ss_rc_low_cold | -1 | 0 | met on the schematic |
| six DC inputs across the range after calibration in the same run | at least -2, at most 2 | -1 | LSB | ss_rc_low_cold | -1 | 0 | met on the schematic |
| clock cycles from reset release to the end of calibration | at most 16 | 9 | cycles | ss_hot_low | 9 | 9 | met on the schematic |
| mean power from supply and references over the calibration and conversion run, logic excluded | at most 30 | 7.6266 | uW | ff_rc_high_hot | 5.8128 | 7.6266 | met on the schematic |
| trip point after calibration at every corner, nominal devices | at least -2, at most 2 | 0.82883 | mV | ss_hot_low | -0.73109 | 0.82883 | met on the schematic |
| final trim code away from both end codes at every corner, nominal devices | at least 1, at most 30 | 16 | code | ss_hot_low | 15 | 16 | met on the schematic |
| start to ready at +1 mV and -1 mV differential | at most 800 | 96.871 | ns | ss_rc_low_cold | 51.829 | 96.871 | met on the schematic |
| comparison energy at 0.5 mV over that at 20 mV | at least 4 | 7.1688 |  | ff_rc_high_hot | 7.1688 | 12.76 | met on the schematic |
| comparison energy at 0.5 mV over that at 20 mV, stretch | at least 8 | 7.1688 |  | ff_rc_high_hot | 7.1688 | 12.76 | missed on the schematic (stretch) |
| model code minus transistor code on the six DC inputs, same corner | at least -1, at most 1 |  | LSB |  |  |  | not measured |
| comparator offset before the trim, nominal devices, at every corner | at least -3, at most 3 | 0.10545 | mV | ff_cold_high | -0.0078586 | 0.10545 | met on the schematic |
