| setting | against | differing decisions | largest move of a decision time | within 5% | within 5% from, tt | within 5% from, ss_cold |
|---|---|---|---|---|---|---|
| reltol 1m chgtol 1e-14 | reltol 300u chgtol 1e-14 | ss_cold, driven, -100u; ss_cold, driven, -200u; ss_cold, driven, -20u; ss_cold, driven, -50u; ss_cold, driven, 100u; ss_cold, driven, 200u; ss_cold, driven, 20u; ss_cold, driven, 50u; ss_cold, floating, -100u; ss_cold, floating, -200u; ss_cold, floating, -20u; ss_cold, floating, -50u; ss_cold, floating, 100u; ss_cold, floating, 200u; ss_cold, floating, 20u; ss_cold, floating, 50u; tt, driven, -100u; tt, driven, -200u; tt, driven, -20u; tt, driven, -50u; tt, driven, 100u; tt, driven, 200u; tt, driven, 20u; tt, driven, 50u; tt, floating, -100u; tt, floating, -20u; tt, floating, -50u; tt, floating, 100u; tt, floating, 200u; tt, floating, 20u; tt, floating, 50u | 1569.9% (tt, floating, -200u) | no | no input | no input |
| reltol 300u chgtol 1e-14 | reltol 100u chgtol 1e-14 | none | 20.4% (tt, driven, 50u) | no | 1000 uV | 1000 uV |
| reltol 100u chgtol 1e-14 | reltol 30u chgtol 1e-14 | none | 39.1% (ss_cold, floating, 20u) | no | 200 uV | 1000 uV |
| reltol 30u chgtol 1e-14 | reltol 10u chgtol 1e-14 | none | 27.7% (ss_cold, floating, 20u) | no | 20 uV | 1000 uV |
| reltol 10u chgtol 1e-14 | reltol 3u chgtol 1e-14 | none | 7.7% (ss_cold, driven, 20u) | no | 20 uV | 50 uV |
| reltol 3u chgtol 1e-14 | reltol 1u chgtol 1e-14 | none | 6.4% (ss_cold, driven, -20u) | no | 20 uV | 50 uV |
| loosest within 5% on every case | | | none | | | |
| reltol 1m chgtol 1e-14 | reltol 1m chgtol 1e-15 | ss_cold, driven, -100u; ss_cold, driven, -200u; ss_cold, driven, -20u; ss_cold, driven, -50u; ss_cold, driven, 100u; ss_cold, driven, 200u; ss_cold, driven, 20u; ss_cold, driven, 50u; ss_cold, floating, -100u; ss_cold, floating, -200u; ss_cold, floating, -20u; ss_cold, floating, -50u; ss_cold, floating, 100u; ss_cold, floating, 200u; ss_cold, floating, 20u; ss_cold, floating, 50u; tt, driven, -100u; tt, driven, -200u; tt, driven, -20u; tt, driven, -50u; tt, driven, 100u; tt, driven, 200u; tt, driven, 20u; tt, driven, 50u; tt, floating, -100u; tt, floating, -20u; tt, floating, -50u; tt, floating, 100u; tt, floating, 200u; tt, floating, 20u; tt, floating, 50u | 1471.2% (tt, floating, -200u) | no | no input | no input |
| reltol 1m chgtol 1e-15 | reltol 1m chgtol 1e-16 | none | 54.2% (ss_cold, floating, 20u) | no | 1000 uV | 1000 uV |
| reltol 1m chgtol 1e-16 | reltol 1m chgtol 1e-17 | none | 17.6% (ss_cold, driven, -20u) | no | 100 uV | 200 uV |
| reltol 1m chgtol 1e-17 | reltol 100u chgtol 1e-17 | none | 9.6% (ss_cold, driven, 20u) | no | 20 uV | 50 uV |
| reltol 100u chgtol 1e-17 | reltol 1u chgtol 1e-14 | none | 2.0% (ss_cold, driven, 20u) | yes | 20 uV | 20 uV |
| loosest within 5% on every case | | | reltol 100u chgtol 1e-17 | | | |
| reltol 100u chgtol 1e-16 | reltol 100u chgtol 1e-17 | none | 6.2% (ss_cold, driven, 20u) | no | 20 uV | 50 uV |
| loosest within 5% on every case | | | none | | | |

| corner | plates | input | reltol 1m chgtol 1e-14 | reltol 300u chgtol 1e-14 | reltol 100u chgtol 1e-14 | reltol 30u chgtol 1e-14 | reltol 10u chgtol 1e-14 | reltol 3u chgtol 1e-14 | reltol 1u chgtol 1e-14 | reltol 1m chgtol 1e-15 | reltol 1m chgtol 1e-16 | reltol 1m chgtol 1e-17 | reltol 100u chgtol 1e-17 | reltol 100u chgtol 1e-16 | reltol 1m chgtol 1e-14 tmax 20p |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | driven | -100u | timed out | 259 (-) | 272 (-) | 330 (-) | 362 (-) | 372 (-) | 380 (-) | 332 (-) | 350 (-) | 374 (-) | 382 (-) | 376 (-) | 388 (-) |
| ss_cold | driven | -1m | 103 (-) | 92 (-) | 93 (-) | 95 (-) | 96 (-) | 96 (-) | 96 (-) | 95 (-) | 95 (-) | 96 (-) | 96 (-) | 96 (-) | 96 (-) |
| ss_cold | driven | -200u | timed out | 207 (-) | 212 (-) | 237 (-) | 249 (-) | 253 (-) | 255 (-) | 237 (-) | 245 (-) | 254 (-) | 256 (-) | 254 (-) | 258 (-) |
| ss_cold | driven | -20u | timed out | 367 (-) | 397 (-) | 585 (-) | 768 (-) | 830 (-) | 887 (-) | 661 (-) | 676 (-) | 821 (-) | 903 (-) | 852 (-) | 974 (-) |
| ss_cold | driven | -50u | timed out | 321 (-) | 327 (-) | 439 (-) | 515 (-) | 537 (-) | 555 (-) | 448 (-) | 481 (-) | 535 (-) | 561 (-) | 545 (-) | 578 (-) |
| ss_cold | driven | 100u | timed out | 232 (+) | 260 (+) | 337 (+) | 374 (+) | 385 (+) | 391 (+) | 283 (+) | 377 (+) | 384 (+) | 393 (+) | 386 (+) | 397 (+) |
| ss_cold | driven | 1m | 100 (+) | 90 (+) | 92 (+) | 95 (+) | 96 (+) | 97 (+) | 97 (+) | 93 (+) | 96 (+) | 97 (+) | 97 (+) | 97 (+) | 97 (+) |
| ss_cold | driven | 200u | timed out | 189 (+) | 204 (+) | 240 (+) | 254 (+) | 258 (+) | 260 (+) | 212 (+) | 255 (+) | 259 (+) | 262 (+) | 259 (+) | 262 (+) |
| ss_cold | driven | 20u | timed out | 324 (+) | 397 (+) | 631 (+) | 837 (+) | 907 (+) | 951 (+) | 465 (+) | 861 (+) | 877 (+) | 970 (+) | 910 (+) | 1016 (+) |
| ss_cold | driven | 50u | timed out | 276 (+) | 318 (+) | 456 (+) | 539 (+) | 564 (+) | 579 (+) | 353 (+) | 555 (+) | 560 (+) | 585 (+) | 566 (+) | 597 (+) |
| ss_cold | floating | -100u | timed out | 256 (-) | 266 (-) | 322 (-) | 353 (-) |  |  | 326 (-) | 340 (-) | 364 (-) |  |  | 376 (-) |
| ss_cold | floating | -1m | 103 (-) | 93 (-) | 93 (-) | 95 (-) | 95 (-) |  |  | 95 (-) | 95 (-) | 96 (-) |  |  | 96 (-) |
| ss_cold | floating | -200u | timed out | 203 (-) | 211 (-) | 235 (-) | 246 (-) |  |  | 235 (-) | 242 (-) | 251 (-) |  |  | 254 (-) |
| ss_cold | floating | -20u | timed out | 357 (-) | 387 (-) | 552 (-) | 692 (-) |  |  | 593 (-) | 620 (-) | 741 (-) |  |  | 835 (-) |
| ss_cold | floating | -50u | timed out | 307 (-) | 325 (-) | 422 (-) | 487 (-) |  |  | 432 (-) | 461 (-) | 510 (-) |  |  | 542 (-) |
| ss_cold | floating | 100u | timed out | 235 (+) | 261 (+) | 341 (+) | 379 (+) |  |  | 282 (+) | 385 (+) | 390 (+) |  |  | 402 (+) |
| ss_cold | floating | 1m | 102 (+) | 90 (+) | 92 (+) | 95 (+) | 96 (+) |  |  | 93 (+) | 96 (+) | 97 (+) |  |  | 97 (+) |
| ss_cold | floating | 200u | timed out | 191 (+) | 206 (+) | 241 (+) | 255 (+) |  |  | 214 (+) | 257 (+) | 260 (+) |  |  | 263 (+) |
| ss_cold | floating | 20u | timed out | 337 (+) | 408 (+) | 669 (+) | 926 (+) |  |  | 492 (+) | 1074 (+) | 1001 (+) |  |  | 1161 (+) |
| ss_cold | floating | 50u | timed out | 277 (+) | 320 (+) | 465 (+) | 557 (+) |  |  | 357 (+) | 580 (+) | 582 (+) |  |  | 619 (+) |
| tt | driven | -100u | timed out | 150 (-) | 167 (-) | 174 (-) | 173 (-) | 175 (-) | 175 (-) | 167 (-) | 177 (-) | 177 (-) | 176 (-) | 175 (-) | 177 (-) |
| tt | driven | -1m | 75 (-) | 70 (-) | 72 (-) | 71 (-) | 71 (-) | 71 (-) | 71 (-) | 71 (-) | 72 (-) | 72 (-) | 72 (-) | 71 (-) | 72 (-) |
| tt | driven | -200u | timed out | 129 (-) | 138 (-) | 142 (-) | 141 (-) | 142 (-) | 143 (-) | 137 (-) | 144 (-) | 144 (-) | 143 (-) | 143 (-) | 143 (-) |
| tt | driven | -20u | timed out | 182 (-) | 210 (-) | 228 (-) | 228 (-) | 231 (-) | 233 (-) | 217 (-) | 235 (-) | 236 (-) | 234 (-) | 232 (-) | 235 (-) |
| tt | driven | -50u | timed out | 173 (-) | 190 (-) | 202 (-) | 201 (-) | 204 (-) | 205 (-) | 190 (-) | 206 (-) | 208 (-) | 206 (-) | 204 (-) | 206 (-) |
| tt | driven | 100u | timed out | 177 (+) | 211 (+) | 225 (+) | 224 (+) | 226 (+) | 228 (+) | 202 (+) | 222 (+) | 232 (+) | 229 (+) | 227 (+) | 229 (+) |
| tt | driven | 1m | 79 (+) | 72 (+) | 74 (+) | 74 (+) | 74 (+) | 74 (+) | 74 (+) | 73 (+) | 74 (+) | 75 (+) | 74 (+) | 74 (+) | 74 (+) |
| tt | driven | 200u | timed out | 140 (+) | 160 (+) | 165 (+) | 165 (+) | 165 (+) | 166 (+) | 154 (+) | 164 (+) | 167 (+) | 166 (+) | 166 (+) | 167 (+) |
| tt | driven | 20u | timed out | 236 (-) | 270 (-) | 303 (-) | 307 (-) | 312 (-) | 317 (-) | 275 (-) | 314 (-) | 326 (-) | 319 (-) | 316 (-) | 322 (-) |
| tt | driven | 50u | timed out | 230 (+) | 289 (+) | 328 (+) | 330 (+) | 336 (+) | 341 (+) | 282 (+) | 324 (+) | 351 (+) | 344 (+) | 339 (+) | 344 (+) |
| tt | floating | -100u | timed out | 148 (-) | 162 (-) | 170 (-) | 170 (-) |  |  | 164 (-) | 172 (-) | 173 (-) |  |  | 173 (-) |
| tt | floating | -1m | 73 (-) | 70 (-) | 70 (-) | 71 (-) | 71 (-) |  |  | 71 (-) | 71 (-) | 71 (-) |  |  | 71 (-) |
| tt | floating | -200u | 2126 (-) | 127 (-) | 136 (-) | 140 (-) | 139 (-) |  |  | 135 (-) | 141 (-) | 141 (-) |  |  | 141 (-) |
| tt | floating | -20u | timed out | 178 (-) | 204 (-) | 220 (-) | 219 (-) |  |  | 208 (-) | 223 (-) | 227 (-) |  |  | 228 (-) |
| tt | floating | -50u | timed out | 163 (-) | 183 (-) | 196 (-) | 196 (-) |  |  | 188 (-) | 200 (-) | 200 (-) |  |  | 201 (-) |
| tt | floating | 100u | timed out | 179 (+) | 214 (+) | 229 (+) | 229 (+) |  |  | 209 (+) | 227 (+) | 236 (+) |  |  | 234 (+) |
| tt | floating | 1m | 77 (+) | 72 (+) | 74 (+) | 74 (+) | 74 (+) |  |  | 73 (+) | 74 (+) | 74 (+) |  |  | 74 (+) |
| tt | floating | 200u | timed out | 142 (+) | 161 (+) | 166 (+) | 166 (+) |  |  | 155 (+) | 165 (+) | 168 (+) |  |  | 168 (+) |
| tt | floating | 20u | timed out | 218 (-) | 253 (-) | 280 (-) | 284 (-) |  |  | 260 (-) | 289 (-) | 299 (-) |  |  | 300 (-) |
| tt | floating | 50u | timed out | 247 (+) | 310 (+) | 362 (+) | 369 (+) |  |  | 309 (+) | 358 (+) | 398 (+) |  |  | 393 (+) |
