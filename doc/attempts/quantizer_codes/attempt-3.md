# quantizer_codes, attempt 3: kick-cancelling devices at the comparator inputs

Change: an NMOS of 3/0.5 µm under each comparator input, drain and source on the strobe, whose channel charge returns to the input as the input pair takes charge from it; with it, the reference ladder at a quarter of its resistance, against the reference droop under the SAR moves.

Run: `quantizer_levels`, schematic, at every corner; the kept design's CI run gives the same figures.

| tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|
| 1 | 0 | 2 | 1 |

The common-mode kick 1 ns after the strobe fell from 12.4 to 1.2 mV at ss_cold. The errors left are the comparator's own on 1.6 to 2 mV at its input, at test points 0.1 LSB past a threshold. The next remedy, equal bottom-plate impedances on both sides by construction, is a change to the adder array not tried. Details in doc/design-notes/quantizer-kickback.md.
