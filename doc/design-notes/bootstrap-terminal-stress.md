# Bootstrapped switch: terminal pairs the first check did not watch

The first stress check in `quantizer_levels` watched four pairs of one switch (the switches' Vgs, the cascode's Vds, g − vdd, ctop − x) and read 1.95 V at ff_hot. It missed two kinds of pair:

- **Bulks.** The NMOS devices gated by g (M8 to M11) and the cascode M3 had their bulk on vss, so in `phi1` their gate or drain sat vin + 0.95 vdd above it: 3.05 V across M3's drain and bulk at ff_hot in `bootstrap` (first cell, +0.3 V differential). These devices now sit in a p-well in deep n-well: M8 to M11 on C1's bottom plate (vin in `phi1`, vss otherwise), M3 on its own source gm. The wells' junctions to the deep n-well are estimated as 8 fF and 2 fF to vdd. With the body on the source side the switches also lose their body effect, so their resistance no longer rises with vin.
- **Edges.** The control edges kick the weakly held nodes past the rails for tens of picoseconds. In the first cell g went to −0.08 V at each `phi1` rise with ctop at 2.01 V (2.09 V across M1 and M5, ff_hot). A `.tran` with trapezoidal integration and a 1 ns step limit shows the same kind of overshoot at points where it is only ringing of the integration, so `bootstrap` runs with gear integration, which resolves the 100 ps edges with steps of a few picoseconds.

The check is now `bootstrap`'s `stress_v`: every pair of terminals of every device (d, g, s, b of each MOS, both plates of each MIM) of both switches, over four frames, at +0.3 and +0.6 V differential. The figure it is held to is 1.98 V, the top of the supply range: no rating of the 1.8 V devices for a margin above that was found in the kit's files under PDK_ROOT.

## What was changed for it

- M4 (gm's pull-down) discharges into C1's bottom plate instead of vss, which also cures the turn-off fault (`bootstrap-turn-off.md`); gm no longer floats while M12 lets go of it, which had kicked it to 2.14 V.
- 10 fF MIM capacitors on x (M5's gate), gm and n9 (between the input gate pair and M9) hold them near the rails on the edges: x had reached 2.09 V as `phi1` rose through M6 and M7, n9 −0.13 V as `phi1_b` fell through M9p.
- A 25 fF capacitor on g was tried to lower the boost and damp the kicks on g; a MIM from g to vss carries the full vin + 0.95 vdd, 2.9 V, and fails the check itself, so it was dropped.

## Where it stands

| run (schematic) | `stress_v` | worst pair |
|---|---|---|
| first cell, ff_hot | 3.05 V | M3 drain to bulk (g to vss) |
| this cell, tt | 1.885 V | |
| this cell, ss_cold | 1.768 V | |
| this cell, ss_hot | 1.730 V | |
| this cell, ff_hot | 2.039 V | M2 gate to source: `phi1_b` itself |

The worst pair is now a control net: the switch drivers' `phi1_b` output overshoots the 1.98 V supply to 2.039 V on its edges, and `phi1` to 2.006 V and −0.021 V, the Miller kick of the kit inverter and buffer that drive them. Every device gated by `phi1_b` sees it, here and in the rest of the modulator. Leaving out the pairs with a control net, the switch's own worst pair is 2.031 V (x against cbot on the `phi1` rise; gm reaches 2.023 V), coupled from the same edges. At the corner crossings (`sweeps/crossings.toml`) the same holds: with a 1.98 V supply the worst pair is again a control net, `phi1` at 2.064 V across M9n's gate and bulk at ss_cold_high and `phi1_b` at 2.039 V at ff_hot_highrc; with 1.62 V it is 1.695 V at ff_hot_low and 1.768 V at ss_cold_lowrc. The row stays listed in signoff/pending until the drivers' overshoot is dealt with.
