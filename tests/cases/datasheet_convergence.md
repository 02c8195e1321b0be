| setting | against | differing decisions | largest move of a decision time | within 5% | within 5% from, tt | within 5% from, ss_cold |
|---|---|---|---|---|---|---|
| reltol 1m chgtol 1e-16 | reltol 1m chgtol 1e-17 | none | 17.6% (ss_cold, driven, -20u) | no | 100 uV | 200 uV |
| reltol 1m chgtol 1e-17 | reltol 100u chgtol 1e-17 | none | 9.6% (ss_cold, driven, 20u) | no | 20 uV | 50 uV |
| loosest within 5% on every case | | | none | | | |

| corner | plates | input | reltol 1m chgtol 1e-17 |
|---|---|---|---|
| tt | driven | 20u | 326 (-) |
