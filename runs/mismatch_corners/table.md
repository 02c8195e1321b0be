| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| trip point after calibration, comparator with trim array and engine on top-plate loads, 20 fixed-seed mismatch runs | at least -2, at most 2 | 0.63402 | mV | ss_cold sample 11 | -0.53629 | 0.63402 | met on the schematic |
| trip point after calibration at every corner, nominal devices | at least -2, at most 2 | 0.9266 | mV | ss_cold | -0.43876 | 0.9266 | met on the schematic |
| final trim code away from both end codes (0 and 31), 20 fixed-seed mismatch runs | at least 1, at most 30 | 23 | code | ff_hot sample 3 | 11 | 23 | met on the schematic |
| final trim code away from both end codes at every corner, nominal devices | at least 1, at most 30 | 16 | code | ss_cold | 15 | 16 | met on the schematic |
| comparator offset before the trim, nominal devices, at every corner | at least -3, at most 3 | 0.17346 | mV | ss_cold | 0.10557 | 0.17346 | met on the schematic |
