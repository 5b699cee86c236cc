# Kickback through unequal reference switches miscodes near thresholds

`quantizer_levels` still miscodes cases that lie 0.1 to 0.2 LSB from a threshold: 1 at tt, 4 at ss_cold, 0 at ss_hot and 2 at ff_hot, schematic-level. The measured thresholds are within 0.15 LSB, so these are decisions made against the comparator's input.

At ss_cold the strobe edge pulls both top plates down by about 16 mV in common mode (the input pair's source falls when the tail turns on). After the first SAR move the bottom plates of the two sides hang on different switches, one side on the PMOS-heavy vrefp gates and the other on the NMOS vrefn gates, with Ron·C of several nanoseconds. The two top plates then see different impedances for the fast common-mode kick, and about 13 mV of it turned differential in the case traced (Y = 5.4 LSB, third comparison), more than the input.

What was tried, each with the whole bench:

1. Comparator outputs buffered before the latch and a slower tail (see `comparator-latch-memory.md`): tt went from 7 to 2 errors, ss_cold stayed at 4.
2. Reference gates widened so the vrefp and vrefn gates of each weight match at ss_cold (vrefp 1/10, 1/5, 1/3.5 µm, vrefn 1/1, 0.55/1, 0.42/1): tt 1, ss_cold 4, ss_hot 0, ff_hot 2. The PMOS gates came out at 57 kΩ rather than the 30 kΩ aimed for, so the sides are still unequal.
3. The common-mode kick cut at its source: an NMOS of 3/0.5 µm under each comparator input, drain and source on the strobe. While the strobe is low its channel holds charge from the input; as the strobe rises the channel goes and that charge returns to the input just as the input pair, turning on, takes charge from it. On 340 fF inputs through 20 kΩ the kick 1 ns after the strobe falls from 12.4 to 1.2 mV at ss_cold and from 20 to 5 mV at tt (scratch deck). 4/0.5 and 5/0.5 µm over-cancel at ss_cold (1 and 2 errors against 0 with 3/0.5 µm, stiff ladder below).

Attempt 3 also showed that, once the comparator's kick is cut, most of what is left is not the comparator's: `threshold_error_lsb`, read from the comparator input before each strobe, is 0.119 LSB at tt, 0.144 at ss_cold, 0.154 at ss_hot and 0.104 at ff_hot with the ladder as it is, so test points 0.1 LSB from the 4 and 7 LSB thresholds are coded past them whatever the comparator decides. The references droop under the SAR moves through the ladder's 300 kΩ taps (see `quantizer-upper-thresholds.md`). With a scratch copy of `ref_ladder` at a quarter of its resistance the threshold error falls to 0.040, 0.057, 0.047 and 0.043 LSB.

| run (schematic) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| attempt 2 | 1 | 4 | 0 | 2 |
| attempt 3, ladder as it is | 2 | 1 | 3 | 0 |
| attempt 3, ladder at a quarter of its resistance (scratch) | 1 | 0 | 2 | 1 |

The row stays listed in signoff/pending. With the ladder as it is, most of its errors are reference droop, which lies outside the quantizer core; the attempt-3 runs also carry the reworked bootstrapped switch (`bootstrap-turn-off.md`). The errors left with the stiff ladder are the comparator's own, on 1.6 to 2 mV at its input: Y = 3.9 and 6.9 LSB after up moves read high at tt and ss_hot (kick still turned differential), Y = 7.1 LSB reads low at ff_hot (the cancelling devices give back a little more than the pair takes there). Without the cancelling devices the same stiff-ladder run miscodes 3 cases at ss_cold and 1 at tt. Equal bottom-plate impedances on the two sides by construction remain the next remedy for the core itself. Quantizer errors of this size are shaped by the loop, but `loop_code_error` in the large-input run does see them.

## On the drawn core
With the three cells of the core drawn and extracted (capacitance only), the CI run of c83da4c reads
4, 5, 4, 5 miscoded points at tt, ss_cold, ss_hot and ff_hot. The top plates' wiring to vss (about
17 fF a side, doc/design-notes/adder-array-layout.md) divides the residue before the comparator by 8 to
9 % more than the schematic's 10 fF estimate did, so more points sit within the comparator's kickback
of a threshold. The row stays out of reach with the three attempts above; the next remedy is unchanged.
