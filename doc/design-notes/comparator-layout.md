# Comparator layout

`layout/comparator.tcl` draws `comparator` (xschem/comparator.sch) in Magic with the kit's MOS generators.
Area 651.7 µm² (about 16.2 × 40 µm); DRC clean in KLayout and in Magic's full rules, LVS matched,
103.8 fF of wiring (`signoff run signoff/quantizer_core.toml --only drawn`).

## Floor plan and matching

- Mirror axis vertical; inp, xp, outm, om1, om2, q on the left, inn, xn, outp, op1, op2, qb on the right.
  inp and inn enter at the bottom edge (third metal), q and qb leave at the top (fourth metal).
- Input pair: two rows of six fingers (W 1.5, L 0.5), D A B B A D over D B A A B D: M1 and M2 are four
  fingers each with a common centroid. The end fingers are dummies with gate, source and drain on the
  row's outer drain net (off at Vgs = 0; LVS drops them as shorted): the upper row's on xp, the lower
  row's on xn, so each side carries two.
- Cross-coupled NMOS M3/M4 and PMOS M5/M6: 2 × 2 cross-quads of W 1 units. Each of outm, outp, xp, xn gets
  one short connection and one crossing of the same length, so the wiring is mirror-symmetric with the
  two nets exchanged.
- Gate lines of the pair: each net has one line next to a row and one beyond the other line, of equal
  lengths (inp 4.6 + 5.4 µm, inn 5.4 + 4.6 µm). clk rises on fourth metal at both sides.

## Wire loads

The schematic had no `cw_*` estimates; nothing was removed. Extracted wiring capacitance
(build/extracted/comparator.spice, sum of each net's wiring capacitors), in fF:
xp 9.27, xn 9.66, outm 11.40, outp 11.15, inp 6.82, inn 7.02, tail 4.47, om1/op1 3.85/3.85,
om2/op2 3.95/3.94, q/qb 7.72/7.84, clk 10.92. Coupling outm–outp 3.9, inp–inn 1.3, clk–inp/inn 0.51/0.49.

## Figures on the extracted layout (signoff sim, 30 fixed-seed samples where a sigma)

| bench | corner | schematic | extracted |
|---|---|---|---|
| comparator_offset (quantizer_core.toml, comparator_offset_extracted) | tt | 3.86 mV | 3.65 mV |
| comparator_offset (thumod.toml) | tt | 3.76 mV (README) | 3.65 mV |
| quantizer_levels code_errors | tt | 1 | 4 |
| quantizer_levels code_errors | ss_hot | 2 | 4 |

quantizer_levels misses more on the extracted cell (gain 18.15 → 17.71 mV/LSB at tt): the extracted
inp/inn wiring (about 7 fF each, with 0.5 fF to clk) loads the adder's top plates and couples the strobe
into them. Open: not mended in this revision; the next step is to shorten the input lines (one gate line
a row instead of two) and shield them from clk.

## Design failures while drawing (cause, fix)

1. Tap contacts too close (licon.2) where rings of two heights abutted (tail W 0.5 beside the caps;
   W 0.5 and W 1 NMOS in the logic row). Fix: 0.6 µm between those devices, their rings tied separately.
2. Second-metal spacing between neighbouring tracks: a via's second-metal pad is 0.36 to 0.38 µm tall,
   more than the 0.30 µm tracks at a 0.50 µm pitch. Fix: tracks 0.38 µm at a 0.55 µm pitch, rails 0.6 µm
   from the last track.
3. First-metal notches between a gate pad (0.29 µm) and a via's pad (0.36 µm) on a 0.23 µm stub. Fix: gate
   stubs as wide as the via pad.
4. Third-metal minimum area on second-to-fourth-metal stacks. Fix: a 0.5 × 0.5 µm third-metal patch.
