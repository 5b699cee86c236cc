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
