# Upper SAR thresholds read low at ss_cold on a large input

`modulator_fast` with +450 mV in place of +150 mV (a scratch copy of the deck; schematic, ss_cold) coded 14 14 13 14 13 14 14 14 14 13 14 13: six frames whose Y = U + 2·X1 + X2 lay 0.3 to 0.45 LSB under the 13|14 or 12|13 threshold were coded one step high (`code_error_lsb` 0.449 against the 0.25 of `loop_code_error`; 0.202 at ff_hot, 0 at tt). Saving the top plates, every bottom plate and the references of that run and reading them 1 ns before each strobe separates two causes.

The top plates are an exact linear function of the bottom-plate voltages (charge conservation holds to 0.1 mV), and X1, X2 and U reach the bottom plates within 0.3 mV by e3, so neither the sampling nor top-plate charge is at fault.

1. **Reference droop.** vrefp − vrefn, 144 mV at rest at 1.62 V, read 130 to 137 mV during the first conversions and 140 to 141 mV by the twelfth. A SAR move to vrefp, vrefn takes charge through ladder taps of about 300 kΩ Thevenin (ninety 14 kΩ units), and at large codes every move of a frame goes the same way, so the draw is at its largest and the ladder's recovery after the release of reset is slow at ss_cold (res high, cap high). A threshold at k LSB then reads k times that fraction low: 0.34 LSB at the 13|14 threshold in the second conversion.
2. **Comparator kickback made differential.** The comparator decided q = 1 on inputs of −0.9 to −5.1 mV after two or three up moves, and q = 0 on −4.2 mV elsewhere. This is the mechanism of `quantizer-kickback.md`: the strobe edge pulls both top plates down, and after up moves the two sides' bottom plates hang on different reference gates (PMOS-heavy vrefp gates on the p side, NMOS vrefn gates on the n side), so part of the kick turns differential, in the direction that reads Y high.

## Fix

- The comparator gives back the kickback charge at its source (attempt 3 of `quantizer-kickback.md`): an NMOS of 3/0.5 µm under each input with drain and source on the strobe. The common-mode kick 1 ns after the strobe on 340 fF inputs falls from 12.4 to 1.2 mV at ss_cold and from 20 to 5 mV at tt (scratch kick deck).
- The reference ladder needs about a quarter of its resistance. This is outside the quantizer core; it was tested in a scratch copy of `ref_ladder` with every unit 1.41 µm wide instead of 0.35 µm (same length, about a quarter of the resistance: 6.1 µA instead of 1.44 µA at tt in an operating point of the scratch ladder, 8.4 µW more from 1.8 V, against 44 µW of headroom in fast mode and 15 µW in slow mode).

Runs of the +450 mV scratch deck (`code_error_lsb`, schematic):

| cells | ss_cold | ff_hot |
|---|---|---|
| first cut | 0.449 | 0.202 |
| comparator and bootstrapped switch of this cut, ladder unchanged | 0.820 | 0 |
| comparator and bootstrapped switch of this cut, ladder at a quarter of its resistance | 0 | 0 |

With the ladder unchanged, the comparator change alone mends ff_hot but not ss_cold: the first two conversions still see vrefp − vrefn 5 to 9 % low, and one of them (Y = 3.60 LSB, coded 12) is now decided high on −1.2 mV. With the stiffer ladder vrefp − vrefn stays within 1.1 % of 144 mV in every conversion and every decision follows the sign of the comparator input, down to 0.9 mV.

Both changes are needed. With the stiff ladder and without the kickback devices, `quantizer_levels` at ss_cold still miscodes 3 of its 16 cases (0 with them); the threshold error read before the strobes is then 0.048 LSB, so those three are the comparator's.

The +150 mV run (`modulator_fast`, ss_cold, schematic) is not made worse. With this cut's core and the ladder unchanged it reads 1.50 %FS, `code_error_lsb` 0.092, X1 and X2 step errors 0.91 and 0.07 mV, as in the last CI run (1.50 %FS, 0.09 LSB). With both changes: 0.83 %FS of DC error (1.50 %FS in the last CI run), `code_error_lsb` 0.015 (0.09), X1 step error 0.87 mV, X2 step error 0.04 mV. The stiffer ladder also brings the OTA common modes at the end of warm-up closer to vcm: 28.7 and 15.8 mV in the +450 mV run at ss_cold, against 49.0 and 35.5 mV with the ladder unchanged.
