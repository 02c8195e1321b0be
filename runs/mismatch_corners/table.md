| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| trip point after calibration, comparator with trim array and engine on top-plate loads, 20 fixed-seed mismatch runs | at least -2, at most 2 | 0.82842 | mV | ff_hot sample 14 | -0.63181 | 0.82842 | met on the schematic |
| trip point after calibration at every corner, nominal devices | at least -2, at most 2 | 0.73118 | mV | ss_cold | 0.5355 | 0.73118 | met on the schematic |
| final trim code away from both end codes (0 and 31), 20 fixed-seed mismatch runs | at least 1, at most 30 | 11 | code | ff_hot sample 6 | 11 | 20 | met on the schematic |
| final trim code away from both end codes at every corner, nominal devices | at least 1, at most 30 | 16 | code | ss_cold | 16 | 16 | met on the schematic |
