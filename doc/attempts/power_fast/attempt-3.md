# power_fast at 85 µW, attempt 3: the fast reference ladder at higher resistance

Change (xschem/ref_ladder.sch): the fast ladder's 90 res_high_po units 0.75 × 13 µm instead of 1.1 × 13 µm, same taps, the slow ladder, the switches and the decoupling unchanged. With the two ladders in parallel a unit is 4.25 kΩ at tt instead of 3.2 kΩ, and the ladder draws 4.71 µA in fast mode instead of 6.21 µA (operating points of the ladder alone, schematic: 4.37 µA instead of 5.75 µA at ss, 1.62 V, 0 °C), 24 % less, 2.72 µW less at tt. vrefp − vrefn keeps its ratio (159.97 mV at tt, 143.97 mV at ss_cold).

## Why

Attempt 2 left the fast ladder at its old resistance because `loop_large_code_error` read 0.245 LSB at ss_cold against 0.25; with the two-ladder taps and OTA2 at half current it read 0.198 LSB, and `vcm_error` 2.60 mV at worst against 10 mV. threshold-error-cost.md shows that SNDR does not size the ladder, so these rows do.

What the ladder's resistance does at a strobe, from the schematic's values: a SAR move takes charge from vrefp into vrefn (an 8C move about 6 fC, half of 160 fF × 80 mV, since the floating top plates follow half the move). The 4 pF across them (with the 1.2 pF of each to the rails, about 4.6 pF differential) takes that as a step of about 1.4 mV, and the taps recover it with the time constant of the ladder's 7.3 units between vrefp and vrefn (8 in parallel with 82) on that capacitance: about 107 ns at 3.2 kΩ a unit, 143 ns at 4.25 kΩ. A strobe comes 62.5 ns after each move, so 56 % of the step is left at the next strobe before and 65 % after; the average of a frame's draw through the taps adds a shift of about 0.4 mV. On a threshold six LSB from the middle either is a few hundredths of an LSB (hand estimates), small beside the 0.198 LSB the row reads, so the higher resistance was expected to leave the code-error rows near where they were.

Decoupling: the across capacitance sets the step and, with the resistance, what is left of it at the strobe, so more MIM would lower the droop (8 pF across: the step falls to 53 %, and with a time constant of 267 ns 79 % of it is left at the strobe, 42 % of today's step against 65 %). That was run as a side case on the second core, 4 pF more across vrefp and vrefn (one more cap_mim_m3_1 25 × 39.61 µm, MF 2, about 2000 µm²), at ss_cold only; it moved no code-error row (below), so it was not kept. No MIM was added on vcm: `vcm_error` is the average of the plates' charge through the vcm tap, which capacitance does not change.

Switches: the tap switches (lvt 20/0.15 µm, about 3.8 kΩ at vrefp at ss_cold) now sit beside 133 kΩ of fast ladder at that tap instead of 92 kΩ, and the end switches carry 3.3 µA instead of 4.8 µA, so both matter less than before and keep their sizes.

## Runs

`signoff sim signoff/thumod.toml BENCH --corner CORNER`, one run a bench and corner, schematic of every block but the drawn quantizer core, which is extracted; this branch before merge. "Before" is main at e363658 (doc/design-notes/ota2-current.md, same benches).

`modulator_fast`, ss_cold:

| row | limit | before | 0.75 µm | 0.75 µm and 8 pF across (not kept) |
|---|---|---|---|---|
| modulator_dc | ≤ 3 %FS | 1.50 | 1.50 | 1.50 |
| loop_code_error | ≤ 0.25 LSB | 0.101 | 0.1005 | 0.1005 |
| loop_large_code_error | ≤ 0.25 LSB | 0.198 | 0.197 | 0.1969 |
| loop_x1_step, loop_large_x1_step | ≤ 4 mV | 1.07, 3.36 | 1.071, 2.965 | 1.071, 3.355 |
| loop_x2_step, loop_large_x2_step | ≤ 4 mV | 0.945, 0.932 | 0.942, 0.930 | 0.938, 0.927 |
| ota1_cm_warmup, ota2_cm_warmup | ≤ 20 mV | 1.34, 1.42 | 1.471, 1.459 | 1.542, 1.450 |
| vcm_error | ≤ 10 mV | 1.55 | 1.683 | 1.657 |

`power`, tt (the logic's share from the synthesised netlist, 42.2 and 10.55 µW, as in the bench; not the routed logic of attempt 1):

| | analog fast | analog slow | total fast | total slow |
|---|---|---|---|---|
| before | 63.28 µW | 19.37 µW | 105.5 µW | 29.9 µW |
| 0.75 µm | 60.56 µW | 19.37 µW | 102.76 µW | 29.92 µW |

The saving in fast mode, 2.72 µW, is the ladder's alone, as its operating points gave; slow mode does not change, since the fast ladder is off there after warm-up. With the routed logic of attempt 1 (29.88 µW) fast mode comes to about 90.4 µW, still over the 85 µW aim.

`modulator_fast`, tt:

| row | limit | before | 0.75 µm |
|---|---|---|---|
| modulator_dc_typical, modulator_dc | ≤ 3 %FS | 0.50 | 0.50 |
| loop_code_error, loop_large_code_error | ≤ 0.25 LSB | 0, 0.143 | 0, 0.1417 |
| loop_x1_step, loop_large_x1_step | ≤ 4 mV | 0.97, 2.82 | 0.973, 2.818 |
| loop_x2_step, loop_large_x2_step | ≤ 4 mV | 0.448, 0.310 | 0.447, 0.310 |
| ota1_cm_warmup, ota2_cm_warmup | ≤ 20 mV | 3.47, 3.55 | 3.352, 3.416 |
| vcm_error | ≤ 10 mV | 1.83 | 1.981 |

`modulator_slow_warmup`, ff_hot (the fast ladder holds the taps through slow mode's reset and warm-up):

| row | limit | before | 0.75 µm |
|---|---|---|---|
| ota1_cm_warmup_slow, ota2_cm_warmup_slow | ≤ 20 mV | 3.62, 6.89 | 3.568, 7.035 |

`modulator_fast` at the other two corners, run on the spare core once the rows above were met (ff_hot is the worst corner of `vcm_error`):

| row | limit | ss_hot before | ss_hot 0.75 µm | ff_hot before | ff_hot 0.75 µm |
|---|---|---|---|---|---|
| modulator_dc | ≤ 3 %FS | 1.50 | 1.50 | 1.83 | 1.833 |
| loop_code_error, loop_large_code_error | ≤ 0.25 LSB | 0.104, 0.183 | 0.1035, 0.1823 | 0.062, 0.132 | 0.0615, 0.1308 |
| loop_x1_step, loop_large_x1_step | ≤ 4 mV | 1.32, 3.16 | 1.317, 3.161 | 1.36, 3.51 | 1.361, 3.511 |
| loop_x2_step, loop_large_x2_step | ≤ 4 mV | 0.429, 0.405 | 0.428, 0.404 | 0.345, 0.676 | 0.344, 0.676 |
| ota1_cm_warmup, ota2_cm_warmup | ≤ 20 mV | 1.99, 0.64 | 2.071, 0.565 | 2.18, 1.71 | 2.206, 1.822 |
| vcm_error | ≤ 10 mV | 1.79 | 1.978 | 2.60 | 2.695 |

Every row of every run is met. `vcm_error` rises by 0.10 to 0.19 mV, the plates' average charge through a vcm tap of 96 kΩ instead of 72 kΩ; the code-error rows move by at most 0.002 LSB, as the estimate above expected. `loop_large_x1_step` at ss_cold read 2.965 mV with the change alone and 3.355 mV with the extra capacitance (3.36 mV before); that difference is not explained here, and is inside its row either way.

`quantizer_levels` (the quantizer core alone on the ladder in fast mode; its row is pending, out of reach), main's ladder and this one, run side by side on this branch:

| corner | code errors, 1.1 µm | code errors, 0.75 µm | threshold error, 1.1 µm | threshold error, 0.75 µm |
|---|---|---|---|---|
| tt | 4 | 4 | 0.0497 LSB | 0.0565 LSB |
| ss_cold | 5 | 5 | 0.1184 LSB | 0.1293 LSB |

The miscoded points do not change; the worst threshold error rises by 0.007 and 0.011 LSB, which the model takes as its thresholds. threshold-error-cost.md found twice the measured errors moving SNDR by −0.07 to +0.12 dB.

`model`, ss_cold (its parameters from the block benches at that corner, the thresholds above among them; model figures):

| row | limit | before | 0.75 µm |
|---|---|---|---|
| sndr_fast, sndr_slow | ≥ 76 dB | 79.96, 80.25 | 79.94, 80.24 |
| dr_fast | ≥ 81 dB | 82.93 | 82.94 |

Not run with this change: `modulator_slow` (the fast ladder is off in slow conversion, so only the hand-over at the end of warm-up bears on it, which `modulator_slow_warmup` covers at ff_hot alone), `modulator_slow_warmup` at the other corners, `bootstrap`, `ota_slew`, `ota1_startup`, `ota2_startup` and `sampling_noise` (which include the ladder), `model` at the other corners and `model_agreement`, `power` at the other corners (the row is at tt only).

## Conclusion

Kept. The fast ladder at 0.75 µm saves 2.72 µW in fast mode at tt (analog 60.56 µW instead of 63.28 µW) and costs nothing in slow mode; every row run is met, the code-error rows within 0.002 LSB of their figures before. The aim of 85 µW is not reached: about 90.4 µW with the routed logic of attempt 1. Since the code-error rows do not follow the ladder's resistance at this size, a further step (fewer units or narrower still) is open, held by `vcm_error` and by the intra-frame droop estimate, which grows with the resistance; not tried here.

The whole CI run of 7ddb5df, with this ladder, the routed logic of attempt 1 and the changes of attempt 2, ran every row at every corner: all met but the two out-of-reach rows; `power` 90.44 µW fast (analog 60.56, logic 29.88) and 26.84 µW slow at tt. After three attempts the fast-mode aim of 85 µW stands unmet in signoff/pending as `power_margin`; a further narrowing of the fast ladder looked possible (the code-error rows hardly moved) and was not tried.
