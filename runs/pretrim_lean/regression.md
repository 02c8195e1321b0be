seeds 1 to 20 (clean-clone signoff run of commit bc0babb): the offset runs in /work/ci_clone/build/signoff/descant
seeds of --seed 3 (runs/lean_seed3): the offset runs in build/sweeps/lean_seed3

| draw | seeds | mean pre-trim offset (mV) | mean nfet limiter difference, inp less inm (mV) |
|---|---|---|---|
| seeds 1 to 20 (clean-clone signoff run of commit bc0babb) | 20 | -2.66 | -2.33 |
| seeds of --seed 3 (runs/lean_seed3) | 20 | +0.44 | +0.15 |

Pre-trim offset regressed on the inp-less-inm threshold differences of 40 seeds:

| term | weight |
|---|---|
| intercept | +0.00 mV |
| nfet limiter | +1.01 mV/mV |
| pfet limiter | +0.03 mV/mV |
| pfet switch | +0.20 mV/mV |
| nfet switch | +0.06 mV/mV |
| residual rms | 0.17 mV |
