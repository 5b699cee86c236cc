# CI run time with the model: 45 minutes against an aim of 30, then 23 to 25 minutes and 145 to 159 CPU-minutes, then 56 minutes and 362 CPU-minutes on a slower day

**Now:** the whole `.ci/run` on a clean clone of 058da5e with an empty HOME took 56 minutes of wall time on 8 cores and 362 minutes of CPU; `signoff run signoff/thumod.toml` spent 2666 s on its rows and 344 s on its three planted faults. Two things changed since the runs below. The machine ran 1.4 to 2.2 times as slow that day: `modulator_fast` at tt, timed with `/usr/bin/time` two runs at once, took 931 s of CPU on 058da5e and 942 s on the tree before OTA2's change (8f1afbd), against 427 s on record in the table below; `ota1_noise` at tt took 29 s against 19 s, `switch_ron` 14 s against 10 s. And the OTA loop-gain benches now load each OTA with the extracted adder array (ota2-drawn-load.md): at tt `ota2_ac` took 28 s of CPU a run and `ota1_ac` 58 s, against 6.5 and 19 s on record, two to three times what the machine's speed alone explains; with their repeats in the model's parameter runs (both modes at four corners), in its planted fault and in `model_agreement`'s fast-mode parameters, that is about 20 minutes of CPU at that speed. OTA2's own change (a 4 µA tail) cost nothing measurable: the two `modulator_fast` runs above. `ci_runtime` stays in signoff/pending.

Before: the whole `.ci/run` on a clean clone of 7ddb5df with an empty HOME took 23 minutes of wall time on 8 cores and 145 minutes of CPU (user plus system of every process, as `.ci/run` prints it); `signoff run signoff/thumod.toml` spent 1028 s on its rows and 154 s on its three planted faults. A second run, on a clean clone of 84e9612 (the same circuits, benches and build; documents, the figure-of-merit script and its tests changed), took 25 minutes and 159 minutes of CPU, with 1137 s on the rows and 177 s on the faults: the same work cost about 10 % more. So the total sits at the 150 minutes that a machine of 2 cores needs to finish within CI's 120, not under it with margin, and `ci_runtime` stays in signoff/pending with both figures. Those revisions have the cuts below, and also the flow's routed logic built by `make all` (about 3.5 minutes on 2 cores) and the switch drivers' kit cells extracted there. The estimate of 169 minutes below, made bench by bench on a loaded machine, lies above both runs; the table stays as the record of where the CPU goes. The history follows.


The whole `.ci/run` on a clean clone of 58fb33c with an empty HOME took 45 minutes on 8 cores, where the run before the model (5662d93) took 26. `signoff run signoff/thumod.toml` spent 2367 s on its rows and 274 s on its three planted faults.

| bench | runs | seconds a run in CI | what it costs |
|---|---|---|---|
| `model_agreement` | 4 | 707 to 931 | the transistor DC run of twelve conversions (the row's own), with the fast-mode parameter benches beside it |
| `model` | 4 | 256 to 283 | 15 parameter decks, two at a time, then 24 model runs and their spectra |
| `modulator_fast` | 4 | 1283 to 1346 | as before, 1058 s in the run of c83da4c; every run is slower with more of them side by side |
| faults | 3 | 274 s in all | `ota1_sinks_short` runs `model` at the four corners |

Cause: the specification asks that the model be compared with the transistors at every corner and that benches share no results, so the twelve-conversion transistor run that `modulator_fast` makes is made again by `model_agreement`: 56 minutes of CPU. With the model's parameter benches and the slower runs of a fuller machine, the run holds 301 minutes of CPU (179 before), which 8 cores cannot finish in 30 minutes.

Not mended in this change. Ways left, none tried yet: a shorter reset before the comparison's DC run (the ladder settles within 6 µs, which is six frames of a run of 22); `modulator_fast` split so that its large-input steps run as a bench of their own, started first; the parameter decks made shorter where their figures allow (`quantizer_levels` takes 60 s of each model bench). The overrun is listed in signoff/pending as `ci_runtime`.

## CPU time, bench by bench, and what was cut

`.ci/run` now prints its CPU time (user plus system of itself and every process it waited for) beside its wall time. The 301 minutes above were read from the runs' seconds in a CI run of eight simulations at once, where a run also waits for a core: `modulator_fast` took 1283 to 1346 s a corner there, and 427 s of CPU at tt here.

Each bench below was timed at tt with `signoff sim signoff/thumod.toml BENCH --corner tt -j 1` under `/usr/bin/time` (user plus system of signoff and its simulators, the drawn cells' extraction included), on bf42497 and on this branch, with other simulations beside it (a load of 5 to 6 of the 8 cores). The runs are those of the configuration: every row at every corner it names, each `at` value and sample, and each fault's row again at every corner. The three other corners are costed as tt; at ss_cold the comparison's transistor run took 1.08 times its tt time, and `modulator_fast` at ff_hot 1.2 times (modulator-bench-runtime.md), so the sums are about 7 % low. Not timed: the drawn core's DRC (KLayout and Magic) and LVS of three cells, and the planted layout fault's LVS.

| bench | runs | CPU s a run at tt, bf42497 | this branch | CPU min in all, bf42497 | this branch |
|---|---|---|---|---|---|
| `modulator_fast` | 4 (4 corners) | 427 | 427 | 28.5 | 28.5 |
| `model_agreement` | 4 (4 corners) | 365 | 289 | 24.3 | 19.3 |
| `comparator_offset` | 120 (30 samples x 4 corners) | 8.9 | 6.7 | 17.8 | 13.4 |
| `comparator_offset` (quantizer_core.toml) | 120 (30 samples x 4 corners) | 8.9 | 6.7 | 17.8 | 13.4 |
| `ota1_startup` | 16 (4 corners x 2 modes x 2 start rails) | 47 | 47 | 12.5 | 12.5 |
| `model` | 4 (4 corners) | 155 | 155 | 10.3 | 10.3 |
| fault `ota1_sinks_short` (`model`, rebuilt) | 4 (4 corners) | 160 | 160 | 10.7 | 10.7 |
| `power` | 1 (tt) | 529 | 441 | 8.8 | 7.3 |
| `bootstrap` | 8 (4 corners x 2 inputs) | 60 | 60 | 8.0 | 8.0 |
| `modulator_slow_warmup` | 4 (4 corners) | 83 | 83 | 5.5 | 5.5 |
| `modulator_slow` | 1 (tt) | 303 | 303 | 5.0 | 5.0 |
| `ota2_startup` | 16 (4 corners x 2 modes x 2 start rails) | 14.3 | 14.3 | 3.8 | 3.8 |
| `quantizer_levels` | 4 (4 corners) | 44 | 44 | 2.9 | 2.9 |
| `ota1_ac` | 8 (4 corners x 2 modes) | 19.2 | 19.2 | 2.6 | 2.6 |
| `control_frame` | 4 (4 corners) | 31 | 31 | 2.1 | 2.1 |
| `ota1_mismatch` | 120 (30 samples x 4 corners) | 0.8 | 0.8 | 1.6 | 1.6 |
| `unit_cap_mismatch` | 120 (30 samples x 4 corners) | 0.7 | 0.7 | 1.4 | 1.4 |
| `ota1_noise` | 8 (4 corners x 2 modes) | 9.3 | 9.3 | 1.2 | 1.2 |
| `ota2_ac` | 8 (4 corners x 2 modes) | 6.5 | 6.5 | 0.9 | 0.9 |
| `ota2_noise` | 8 (4 corners x 2 modes) | 3.3 | 3.3 | 0.4 | 0.4 |
| `int1_step`, and fault `dac_top_plates_unreset` | 8 (4 corners, and again for the fault) | 7 | 7 | 0.9 | 0.9 |
| `logic_flow` | 1 (once, two cores) | 221 | 221 | 3.7 | 3.7 |
| `logic_bench`, and fault `dwa_pointer_short` | 2 (once, and again for the fault) | 30 | 30 | 1.0 | 1.0 |
| `logic_reset` | 1 (once) | 3 | 3 | 0.1 | 0.1 |
| `switch_ron` | 1 (ss_cold) | 10 | 10 | 0.2 | 0.2 |
| `make all`, `make test` | 1 (once) | 34 | 34 | 0.6 | 0.6 |
| sum at tt's cost | | | | 173 | 157 |

So a whole run costs about 186 minutes of CPU before these changes and 169 after, with the other corners' allowance: not yet under the 150 aimed at. On a machine of 2 cores with nothing else on it that is about 85 minutes of wall time, within CI's 120. The whole CI run that confirms it has not been made.

What was cut, and how far each figure moved:
- `model_agreement` releases its transistor run's reset at 2 µs instead of 6 µs (`t_release`, overridden by benches/model_agreement.tcl). The ladder's settling, about 6 µs from the start of the supply ramp, is then covered by the four warm-up frames, which end at 6.4 µs, before the first conversion. The twelve codes were the same at tt (mean 9.3) and at ss_cold (mean 9.5; the transistor deck run by hand with the ss_cold header), so `mean_code_error_lsb` did not move; OTA1's common mode at the end of warm-up, which this bench prints but judges nowhere, read 4.4 mV instead of 0.8 mV at ss_cold. The DC benches whose rows judge that common mode keep the 6 µs release. 21 % less CPU at tt, 8 % at ss_cold.
- `power` stops its analog runs 0.75 frame after its window, 8 frames after the release instead of 10. Every block's figure and the totals were the same to the last printed digit at tt: a run's steps up to the window do not depend on where it stops. 17 % less CPU.
- `comparator_offset` searches the offset in 10 steps instead of 14, to within 0.05 mV instead of 6 µV. At tt the sigma of the 30 samples was 3.651 mV against 3.653 mV, and no sample moved by more than 0.046 mV: the sigma moved by under a thousandth of itself, against the sigma's own sampling spread of about 13 % over 30 samples, so the row is judged as before. It serves the modulator's row and the drawn core's (`comparator_offset_extracted`, signoff/quantizer_core.toml), the same deck on the same extracted comparator. 24 % less CPU.

Ways left, none tried: `modulator_fast` and the comparison repeat the same twelve conversions at every corner (48 CPU minutes between them), which only a change of the specification's rows could join; the planted fault `ota1_sinks_short` reruns the whole model bench, parameters and amplitude sweep, at four corners to fail `sndr_fast` (11 CPU minutes), where a command fault at one corner would show the same; the two comparator offset rows run the same 240 samples twice (27 CPU minutes), which only the locked files could change. KLU, tried on the power deck, took 24 % less time a microsecond with the same figures but stopped on "Timestep too small" at 15.4 µs, after the window, so it is not safe to use; ngspice sets `trtol` to 1 whenever XSPICE devices are present, and an explicit `trtol=7` changed neither the figures nor the time.
