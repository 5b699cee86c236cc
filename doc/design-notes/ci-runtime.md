# CI run time with the model: 45 minutes against an aim of 30

The whole `.ci/run` on a clean clone of 58fb33c with an empty HOME took 45 minutes on 8 cores, where the run before the model (5662d93) took 26. `signoff run signoff/thumod.toml` spent 2367 s on its rows and 274 s on its three planted faults.

| bench | runs | seconds a run in CI | what it costs |
|---|---|---|---|
| `model_agreement` | 4 | 707 to 931 | the transistor DC run of twelve conversions (the row's own), with the fast-mode parameter benches beside it |
| `model` | 4 | 256 to 283 | 15 parameter decks, two at a time, then 24 model runs and their spectra |
| `modulator_fast` | 4 | 1283 to 1346 | as before, 1058 s in the run of c83da4c; every run is slower with more of them side by side |
| faults | 3 | 274 s in all | `ota1_sinks_short` runs `model` at the four corners |

Cause: the specification asks that the model be compared with the transistors at every corner and that benches share no results, so the twelve-conversion transistor run that `modulator_fast` makes is made again by `model_agreement`: 56 minutes of CPU. With the model's parameter benches and the slower runs of a fuller machine, the run holds 301 minutes of CPU (179 before), which 8 cores cannot finish in 30 minutes.

Not mended in this change. Ways left, none tried yet: a shorter reset before the comparison's DC run (the ladder settles within 6 µs, which is six frames of a run of 22); `modulator_fast` split so that its large-input steps run as a bench of their own, started first; the parameter decks made shorter where their figures allow (`quantizer_levels` takes 60 s of each model bench). The overrun is listed in signoff/pending as `ci_runtime`.
