# OTA2 at half its current

OTA2 had a 4 µA tail and folding sinks of 3 µA a side (6 µA from vdd, 10.8 µW in fast mode at tt). Its rows had room: 11.4 MHz of loaded unity-gain bandwidth at ss_hot against 5 MHz, 1.7 µV of in-band noise against 10 µV, phase margin 76.7° against 60° (CI run of 58fb33c). The second integrator's errors are divided by the first's gain in the loop, so the plan gave it the looser rows.

## Change

- Tail 2 units (2 µA) instead of 4. The 30/0.5 µm lvt pair runs at 1 µA a side in weak inversion, so gm falls to about 0.6 of its value, not a half.
- Folding sinks 2 units a side instead of 3: the pair's 1 µA and the cascode branch's 1 µA, so the CMFB holds vcmc where it was (vbn's level) and no device's headroom moves.
- Cascodes and top sources unchanged (1 µA): the pole at the folding node stays where it was, and with a lower crossover the phase margin rises.

OTA2 now draws 4 µA from vdd: 3.6 µW less in fast mode and 0.9 µW less in slow mode at tt.

The bias mirror was left as it is. Its branches are one unit each (1 µA in fast mode, a quarter in slow), each setting a bias voltage that every OTA and the CMFB share, so a change there moves OTA1's rows as well, and it would save at most 1.8 µW in fast mode and 0.45 µW in slow mode (the vbnc and vbpc branches at half current).

## Figures (schematic, this branch before merge)

| bench | corner | figure | before (CI run of 58fb33c) | now | limit |
|---|---|---|---|---|---|
| `ota2_ac` | ss_hot | ugbw, fast | 11.4 MHz | 6.34 MHz | ≥ 5 MHz |
| `ota2_ac` | ss_hot | phase margin, both modes | 76.7° | 82.1° | ≥ 60° |
| `ota2_ac` | ff_hot | ugbw, fast | | 7.80 MHz | ≥ 5 MHz |
| `ota2_ac` | ff_hot | phase margin, both modes | | 82.0° | ≥ 60° |
| `ota2_noise` | ff_hot | in-band, fast and slow | 1.66 µV | 2.50, 2.19 µV | ≤ 10 µV |
| `ota2_ac` | tt, ss_cold | ugbw, fast | | 7.84, 7.62 MHz | ≥ 5 MHz |
| `ota2_ac` | tt, ss_cold | phase margin, both modes | | 82.4° or more | ≥ 60° |
| `ota2_noise` | tt, ss_cold, ss_hot | in-band, worst of both modes | | 2.43 µV (ss_hot) | ≤ 10 µV |

## Benches run on this branch

With the three changes of this branch together: the switch drivers extracted (switch-driver-junctions.md), the ladder by mode (ladder-slow-mode.md) and OTA2 at half its current; schematic of every block but the drawn core, which is extracted; one `signoff sim` run a bench and corner. "Before" is the CI run of 58fb33c where it printed that figure at that corner.

| bench | corner | figure | before | now | limit |
|---|---|---|---|---|---|
| `modulator_fast` | ss_cold | loop_code_error, loop_large_code_error | 0.111, 0.245 LSB | 0.101, 0.198 LSB | ≤ 0.25 LSB |
| `modulator_fast` | ss_cold | x1, large x1 step error | | 1.07, 3.36 mV | ≤ 4 mV |
| `modulator_fast` | ss_cold | x2, large x2 step error | large 0.233 mV | 0.945, 0.932 mV | ≤ 4 mV |
| `modulator_fast` | ss_cold | DC error | 0.83 %FS | 1.50 %FS | ≤ 3 %FS |
| `modulator_fast` | ss_cold | OTA1, OTA2 common mode after warm-up; vcm error | | 1.34, 1.42 mV; 1.55 mV | ≤ 20; ≤ 10 mV |
| `modulator_fast` | ss_hot | loop_code_error, loop_large_code_error | | 0.104, 0.183 LSB | ≤ 0.25 LSB |
| `modulator_fast` | ss_hot | x1, large x1 step error | | 1.32, 3.16 mV | ≤ 4 mV |
| `modulator_fast` | ss_hot | x2, large x2 step error | | 0.429, 0.405 mV | ≤ 4 mV |
| `modulator_fast` | ss_hot | DC error | 1.50 %FS | 1.50 %FS | ≤ 3 %FS |
| `modulator_fast` | ss_hot | OTA1, OTA2 common mode after warm-up; vcm error | | 1.99, 0.64 mV; 1.79 mV | ≤ 20; ≤ 10 mV |
| `modulator_fast` | tt | loop_code_error, loop_large_code_error | | 0, 0.143 LSB | ≤ 0.25 LSB |
| `modulator_fast` | tt | x1, large x1 step error | | 0.97, 2.82 mV | ≤ 4 mV |
| `modulator_fast` | tt | x2, large x2 step error | | 0.448, 0.310 mV | ≤ 4 mV |
| `modulator_fast` | tt | DC error | 0.50 %FS | 0.50 %FS | ≤ 3 %FS |
| `modulator_fast` | tt | OTA1, OTA2 common mode after warm-up; vcm error | | 3.47, 3.55 mV; 1.83 mV | ≤ 20; ≤ 10 mV |
| `modulator_fast` | ff_hot | loop_code_error, loop_large_code_error | | 0.062, 0.132 LSB | ≤ 0.25 LSB |
| `modulator_fast` | ff_hot | x1, large x1 step error | 1.37, 3.54 mV | 1.36, 3.51 mV | ≤ 4 mV |
| `modulator_fast` | ff_hot | x2, large x2 step error | 0.297 mV | 0.345, 0.676 mV | ≤ 4 mV |
| `modulator_fast` | ff_hot | DC error | 1.83 %FS | 1.83 %FS | ≤ 3 %FS |
| `modulator_fast` | ff_hot | OTA1, OTA2 common mode after warm-up; vcm error | 5.07, 5.25 mV; 2.36 mV | 2.18, 1.71 mV; 2.60 mV | ≤ 20; ≤ 10 mV |
| `modulator_slow` | tt | DC error; code error; x1, x2 step error | 0.50 %FS | 0.50 %FS; 0.083 LSB; 1.07, 0.156 mV | ≤ 3 %FS |
| `modulator_slow_warmup` | tt | OTA1, OTA2 common mode after warm-up | | 3.58, 6.57 mV | ≤ 20 mV |
| `modulator_slow_warmup` | ff_hot | OTA1, OTA2 common mode after warm-up | 8.39, 12.45 mV | 3.62, 6.89 mV | ≤ 20 mV |
| `ota2_startup` | tt, ff_hot; ss_cold, ss_hot | cm error, worst of both modes and rails | 7.58 mV (ff_hot) | 5.72, 7.37 mV; 4.70 mV (ss_cold) | ≤ 20 mV |
| `ota1_startup` | ff_hot | cm error, worst of both modes and rails | 4.47 mV | 4.94 mV | ≤ 20 mV |
| `quantizer_levels` | tt, ss_cold, ss_hot, ff_hot | code errors | 4, 5, 4, 5 | 4, 5, 4, 5 | 0 (out of reach, pending) |
| `bootstrap` | tt | input charge; stress | 0.0138 pC; 1.899 V | 0.0140 pC; 1.891 V | ≤ 0.05 pC; ≤ 1.98 V |
| `bootstrap` | ff_hot | input charge; stress | stress 2.066 V | 0.0142 pC; 2.063 V | ≤ 0.05 pC; ≤ 1.98 V (out of reach, pending) |
| `model` | ff_hot | SNDR fast, slow; DR fast | 78.76, 78.82; 81.59 dB | 78.65, 78.80; 81.61 dB | ≥ 76; ≥ 81 dB |
| `model` | ss_hot | SNDR fast, slow; DR fast | 78.98, 79.31; 81.97 dB | 78.99, 79.22; 81.95 dB | ≥ 76; ≥ 81 dB |
| `model` | ss_cold | SNDR fast, slow; DR fast | 79.96, 80.17; 82.99 dB | 79.96, 80.25; 82.93 dB | ≥ 76; ≥ 81 dB |
| `model` | tt | SNDR fast, slow; DR fast | 79.47, 79.72; 82.50 dB | 79.61, 79.74; 82.42 dB | ≥ 76; ≥ 81 dB |

The X2 step error rose at ss_cold (0.23 to 0.93 mV after the large steps), as OTA2's lower bandwidth leaves more of each step unsettled; it is a quarter of its row. The fast DC error at ss_cold moved by one step of the mean (0.1 code, 0.67 %FS); the mean of codes 3 to 12 moves in such steps with a few mV of offset (architecture, DC accuracy).

## Power (`power`, tt, both modes)

| run | analog, fast | analog, slow | total with the logic, fast | slow |
|---|---|---|---|---|
| CI run of 58fb33c | 66.2 µW | 28.7 µW | 108.4 µW | 39.2 µW |
| this branch, drivers extracted only | 66.6 µW | 28.8 µW | 108.8 µW | 39.4 µW |
| this branch, with the ladder by mode and OTA2 at half current | 63.3 µW | 19.4 µW | 105.5 µW | 29.9 µW |

From the blocks' operating points: the ladder saves 8.3 µW in slow mode and costs 0.25 µW in fast mode, OTA2 saves 3.6 and 0.9 µW; together 3.35 µW fast and 9.2 µW slow, against 3.37 and 9.4 µW measured by `power`. The extracted drivers cost 0.4 and 0.1 µW.

## Undone

The bandwidth margin above was read on the 80 fF that stood for the adder. On the drawn adder array OTA2 at 2 µA reads 4.89 MHz at ss_hot, under its 5 MHz row, and its tail is back at 4 units with 3 sink units a side (ota2-drawn-load.md).
