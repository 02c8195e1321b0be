| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| converter error against the ideal code, six DC inputs, typical corner | at least -2, at most 2 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| six DC inputs across the range after calibration in the same run | at least -2, at most 2 | -1 | LSB | ss_cold | -1 | 0 | met on the schematic |
| clock cycles from reset release to the end of calibration | at most 16 | 10 | cycles | tt | 10 | 10 | met on the schematic |
| mean power from supply and references over the calibration and conversion run, logic excluded | at most 30 | 6.0464 | uW | tt | 6.0464 | 6.0464 | met on the schematic |
| trip point after calibration, comparator with trim array and engine on top-plate loads, 20 fixed-seed mismatch runs | at least -2, at most 2 | 0.63387 | mV | tt sample 11 | -0.53618 | 0.63387 | met on the schematic |
| trip point after calibration at every corner, nominal devices | at least -2, at most 2 | 0.82893 | mV | ss_cold | -0.63351 | 0.82893 | met on the schematic |
| final trim code away from both end codes (0 and 31), 20 fixed-seed mismatch runs | at least 1, at most 30 | 22 | code | tt sample 3 | 12 | 22 | met on the schematic |
| final trim code away from both end codes at every corner, nominal devices | at least 1, at most 30 | 15 | code | tt | 15 | 16 | met on the schematic |
| start to ready at +1 mV and -1 mV differential | at most 800 | 97.275 | ns | ss_cold | 51.626 | 97.275 | met on the schematic |
| comparison energy at 0.5 mV over that at 20 mV | at least 4 | 7.189 |  | ff_hot | 7.189 | 12.787 | met on the schematic |
| comparison energy at 0.5 mV over that at 20 mV, stretch | at least 8 | 7.189 |  | ff_hot | 7.189 | 12.787 | missed on the schematic (stretch) |
| model SNDR for a full-scale 19 kHz sine after calibration, mismatch from block simulations, 20 fixed-seed runs | at least 56 | 61.855 | dB | tt sample 3 | 61.855 | 61.954 | met on the schematic |
| model SNDR for a full-scale 19 kHz sine after calibration at every corner, nominal devices | at least 56 | 61.849 | dB | ss_cold | 61.849 | 61.948 | met on the schematic |
| model SNDR, stretch | at least 59 | 61.855 | dB | tt sample 3 | 61.855 | 61.954 | met on the schematic (stretch) |
| model code minus transistor code on the six DC inputs, same corner | at least -1, at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| failed checks of the self-checking engine bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| engine setup slack, slow library | at least 0 | 0.8304 | ns | tt | 0.8304 | 0.8304 | met |
| engine hold slack, slow library | at least 0 | 0.4054 | ns | tt | 0.4054 | 0.4054 | met |
| engine setup slack, fast library | at least 0 | 1.58 | ns | tt | 1.58 | 1.58 | met |
| engine hold slack, fast library | at least 0 | 0.1893 | ns | tt | 0.1893 | 0.1893 | met |
| violations left by the detailed router | at most 0 | 0 |  | tt | 0 | 0 | met |
| comparator offset before the trim, nominal devices, at every corner | at least -3, at most 3 | 0.14372 | mV | ss_cold | 0.011111 | 0.14372 | met on the schematic |
| smp rising to the MSB bottom plate within a quarter LSB of a mid-rail input, from either reference | at most 1500 | 381.77 | ns | ss_cold | 21.461 | 381.77 | met on the schematic |
