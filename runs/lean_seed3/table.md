| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| trip point after calibration, comparator with trim array and engine on top-plate loads, 20 fixed-seed mismatch runs | at least -2, at most 2 | -0.63367 | mV | tt sample 30017 | -0.63367 | 0.63367 | met on the schematic |
| trip point after calibration at every corner, nominal devices | at least -2, at most 2 | -0.63367 | mV | tt | -0.63367 | -0.63367 | met on the schematic |
| final trim code away from both end codes (0 and 31), 20 fixed-seed mismatch runs | at least 1, at most 30 | 11 | code | tt sample 30013 | 11 | 19 | met on the schematic |
| final trim code away from both end codes at every corner, nominal devices | at least 1, at most 30 | 15 | code | tt | 15 | 15 | met on the schematic |
| comparator offset before the trim, nominal devices, at every corner | at least -3, at most 3 | 0.011033 | mV | tt | 0.011033 | 0.011033 | met on the schematic |
