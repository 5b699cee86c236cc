# quantizer_codes, attempt 2: reference gates matched at ss_cold

Change: the vrefp and vrefn gates of each weight in the adder's bottom-plate switches widened so that both sides hang on similar resistances at ss_cold (vrefp 1/10, 1/5, 1/3.5 µm; vrefn 1/1, 0.55/1, 0.42/1), against kickback turned differential by unequal impedances.

Run: `quantizer_levels`, schematic, `signoff sim` at every corner.

| tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|
| 1 | 4 | 0 | 2 |

The PMOS gates came out at 57 kΩ rather than the 30 kΩ aimed for, so the sides stayed unequal. Details in doc/design-notes/quantizer-kickback.md.
