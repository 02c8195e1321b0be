| setting | against | differing decisions | largest move of a decision time | within 5% | within 5% from, tt | within 5% from, ss_cold |
|---|---|---|---|---|---|---|
| reltol 1m chgtol 1e-14 race 300p | reltol 1m chgtol 1e-14 race 100p | none | 6.3% (ss_cold, floating, -20u) | no | 20 uV | 50 uV |
| reltol 1m chgtol 1e-14 race 100p | reltol 1m chgtol 1e-14 race 30p | ss_cold, floating, -20u; ss_cold, floating, 20u | 8.1% (ss_cold, driven, -20u) | no | 20 uV | 50 uV |
| reltol 1m chgtol 1e-14 race 30p | reltol 100u chgtol 1e-17 | ss_cold, floating, -20u; ss_cold, floating, 20u | 17.1% (ss_cold, driven, -20u) | no | 20 uV | 50 uV |
| loosest within 5% on every case | | | none | | | |
| reltol 1m chgtol 1e-17 | reltol 100u chgtol 1e-17 | none | 9.5% (ss_cold, driven, -20u) | no | 20 uV | 50 uV |
| loosest within 5% on every case | | | none | | | |

| corner | plates | input | reltol 1m chgtol 1e-14 race 300p | reltol 1m chgtol 1e-14 race 100p | reltol 1m chgtol 1e-14 race 30p | reltol 100u chgtol 1e-17 | reltol 1m chgtol 1e-17 |
|---|---|---|---|---|---|---|---|
| ss_cold | driven | -100u | 391 (-) | 389 (-) |  | 383 (-) | 375 (-) |
| ss_cold | driven | -1m | 96 (-) | 96 (-) |  | 96 (-) | 96 (-) |
| ss_cold | driven | -200u | 259 (-) | 259 (-) |  | 257 (-) | 254 (-) |
| ss_cold | driven | -20u | 1021 (-) | 978 (-) | 1064 (-) | 909 (-) | 823 (-) |
| ss_cold | driven | -50u | 590 (-) | 581 (-) |  | 564 (-) | 540 (-) |
| ss_cold | driven | 100u | 401 (+) | 398 (+) |  | 395 (+) | 385 (+) |
| ss_cold | driven | 1m | 97 (+) | 97 (+) |  | 97 (+) | 97 (+) |
| ss_cold | driven | 200u | 264 (+) | 263 (+) |  | 262 (+) | 259 (+) |
| ss_cold | driven | 20u | 1059 (+) | 1032 (+) | 1111 (+) | 976 (+) | 887 (+) |
| ss_cold | driven | 50u | 607 (+) | 602 (+) |  | 588 (+) | 562 (+) |
| ss_cold | floating | -100u | 382 (-) | 379 (-) |  | 373 (-) | 367 (-) |
| ss_cold | floating | -1m | 96 (-) | 96 (-) |  | 96 (-) | 96 (-) |
| ss_cold | floating | -200u | 257 (-) | 255 (-) |  | 254 (-) | 252 (-) |
| ss_cold | floating | -20u | 912 (-) | 858 (-) | past the run limit | 793 (-) | 753 (-) |
| ss_cold | floating | -50u | 562 (-) | 550 (-) |  | 531 (-) | 517 (-) |
| ss_cold | floating | 100u | 407 (+) | 405 (+) |  | 399 (+) | 390 (+) |
| ss_cold | floating | 1m | 97 (+) | 97 (+) |  | 97 (+) | 97 (+) |
| ss_cold | floating | 200u | 265 (+) | 264 (+) |  | 263 (+) | 260 (+) |
| ss_cold | floating | 20u | 1275 (+) | 1222 (+) | past the run limit | 1078 (+) | 998 (+) |
| ss_cold | floating | 50u | 635 (+) | 628 (+) |  | 605 (+) | 581 (+) |
| tt | driven | -100u | 177 (-) | 176 (-) |  | 176 (-) | 177 (-) |
| tt | driven | -1m | 72 (-) | 71 (-) |  | 72 (-) | 72 (-) |
| tt | driven | -200u | 144 (-) | 143 (-) |  | 143 (-) | 144 (-) |
| tt | driven | -20u | 236 (-) | 234 (-) | 232 (-) | 234 (-) | 237 (-) |
| tt | driven | -50u | 207 (-) | 205 (-) |  | 206 (-) | 208 (-) |
| tt | driven | 100u | 226 (+) | 229 (+) |  | 229 (+) | 232 (+) |
| tt | driven | 1m | 75 (+) | 74 (+) |  | 74 (+) | 75 (+) |
| tt | driven | 200u | 166 (+) | 166 (+) |  | 166 (+) | 168 (+) |
| tt | driven | 20u | 326 (-) | 319 (-) | 315 (-) | 319 (-) | 326 (-) |
| tt | driven | 50u | 337 (+) | 344 (+) |  | 344 (+) | 352 (+) |
| tt | floating | -100u | 173 (-) | 172 (-) |  | 172 (-) | 173 (-) |
| tt | floating | -1m | 71 (-) | 71 (-) |  | 71 (-) | 71 (-) |
| tt | floating | -200u | 141 (-) | 141 (-) |  | 141 (-) | 141 (-) |
| tt | floating | -20u | 229 (-) | 225 (-) | 223 (-) | 225 (-) | 227 (-) |
| tt | floating | -50u | 201 (-) | 199 (-) |  | 200 (-) | 201 (-) |
| tt | floating | 100u | 233 (+) | 233 (+) |  | 234 (+) | 236 (+) |
| tt | floating | 1m | 75 (+) | 74 (+) |  | 74 (+) | 75 (+) |
| tt | floating | 200u | 167 (+) | 167 (+) |  | 168 (+) | 168 (+) |
| tt | floating | 20u | 299 (-) | 294 (-) | 289 (-) | 294 (-) | 299 (-) |
| tt | floating | 50u | 378 (+) | 388 (+) |  | 388 (+) | 398 (+) |

| setting | CPU s, ss_cold driven | CPU s, ss_cold floating | CPU s, tt driven | CPU s, tt floating | CPU s, all |
|---|---|---|---|---|---|
| reltol 1m chgtol 1e-14 race 300p | 721 | 685 | 198 | 232 | 1836 |
| reltol 1m chgtol 1e-14 race 100p | 1832 | 1711 | 643 | 652 | 4838 |
| reltol 1m chgtol 1e-14 race 30p |  |  |  |  |  |
| reltol 100u chgtol 1e-17 | 2688 | 3082 | 2019 | 1989 | 9778 |
| reltol 1m chgtol 1e-17 | 1085 | 1091 | 750 | 757 | 3683 |
