# Bootstrapped switch: terminal pairs the first check did not watch

The first stress check in `quantizer_levels` watched four pairs of one switch (the switches' Vgs, the cascode's Vds, g − vdd, ctop − x) and read 1.95 V at ff_hot. It missed two kinds of pair:

- **Bulks.** The NMOS devices gated by g (M8 to M11) and the cascode M3 had their bulk on vss, so in `phi1` their gate or drain sat vin + 0.95 vdd above it: 3.05 V across M3's drain and bulk at ff_hot in `bootstrap` (first cell, +0.3 V differential). These devices now sit in a p-well in deep n-well: M8 to M11 on C1's bottom plate (vin in `phi1`, vss otherwise), M3 on its own source gm. The wells' junctions to the deep n-well are estimated as 8 fF and 2 fF to vdd. With the body on the source side the switches also lose their body effect, so their resistance no longer rises with vin.
- **Edges.** The control edges kick the weakly held nodes past the rails for tens of picoseconds. In the first cell g went to −0.08 V at each `phi1` rise with ctop at 2.01 V (2.09 V across M1 and M5, ff_hot). A `.tran` with trapezoidal integration and a 1 ns step limit shows the same kind of overshoot at points where it is only ringing of the integration, so `bootstrap` runs with gear integration, which resolves the 100 ps edges with steps of a few picoseconds.

The check is now `bootstrap`'s `stress_v`: every pair of terminals of every device (d, g, s, b of each MOS, both plates of each MIM) of both switches, over four frames, at +0.3 and +0.6 V differential. The figure it is held to is 1.98 V, the top of the supply range: no rating of the 1.8 V devices for a margin above that was found in the kit's files under PDK_ROOT.

## What was changed for it

- M4 (gm's pull-down) discharges into C1's bottom plate instead of vss, which also cures the turn-off fault (`bootstrap-turn-off.md`); gm no longer floats while M12 lets go of it, which had kicked it to 2.14 V.
- 10 fF MIM capacitors on x (M5's gate), gm and n9 (between the input gate pair and M9) hold them near the rails on the edges (gm now has 20 fF, below): x had reached 2.09 V as `phi1` rose through M6 and M7, n9 −0.13 V as `phi1_b` fell through M9p.
- A 25 fF capacitor on g was tried to lower the boost and damp the kicks on g; a MIM from g to vss carries the full vin + 0.95 vdd, 2.9 V, and fails the check itself, so it was dropped.

## The drivers' edges: three attempts at ff_hot

At ff_hot the figure is held to the supply itself (1.98 V), so any node that a device holds at a rail and an edge kicks past it fails the row. The first cell's drivers, `buf_8` for `phi1` and `inv_8` for `phi1_b` fed straight from the bench's 100 ps edge, read 2.039 V (`bootstrap`, ff_hot, both vdiff, schematic): `phi1_b` went to 2.039 V 30 ps into the rise of `d_phi1`, the Miller kick of `inv_8`'s own input through its gate-drain capacitance, while its PMOS still held it at vdd; `phi1` went to 2.006 V at the start of its fall, the same kick from `buf_8`'s fast inner stage, and to −0.022 V at the end of it. The switch's own nodes (x on the `phi1` rise, gm on the `phi1_b` rise) are held the same way, by M6 and M12 against M7 and M4, and are kicked by the same edges. Each of these kicks is about C_gd · dV/dt · R_on of the device holding the node, so the remedy is slower edges into the final stages and more capacitance on the switch's held nodes.

The product feeds `d_phi1` from a kit cell of the synthesised logic (`xor2_1`), not from a 100 ps ideal edge, but what the final stages see should not depend on that cell, so the drivers now set their own input edge and the bench's source is unchanged.

**Bench accuracy.** With the default `trtol` of 7, gear integration straddles the edges' peaks: attempt 2 read 1.9986 V in its `signoff sim` run and 2.0037 V with its drivers edited into the first cell's deck (the two netlists differ only in the pre-driver's nrd and nrs), then 2.0147 V with `trtol=1` and 2.0160 V with `reltol=1e-4` (ff_hot, vdiff 0.3). `bootstrap` now runs with `trtol=1`, which makes each run about 1.5 times as long. Figures below marked "default" were run before that change and read up to 12 mV low. The rows with a vdiff 0.6 figure are `signoff sim` runs of the schematic; the others are the same deck, as signoff wrote it at ff_hot, vdiff 0.3, with the drivers' lines edited.

| attempt (schematic, ff_hot) | vdiff 0.3 | vdiff 0.6 | worst pair |
|---|---|---|---|
| first cell, default | 2.039 V | 2.039 V | M2 gate to source: `phi1_b` |
| first cell, `trtol=1` | 2.044 V | not run | M9n gate to bulk: `phi1` at the start of its fall; `phi1_b` 2.039 V |
| 1: a kit `buf_1` in front of `buf_8` and `inv_8` (a staged chain), default | 2.004 V | not run | M9n gate to bulk: `phi1` at 2.004 V; `phi1_b` 2.003 V, gm 2.003 V |
| 2: a slew-limited pre-driver: `inv_1`, then an inverter of 0.42/0.5 µm NMOS and 0.84/0.5 µm PMOS, then `buf_8` and `inv_8`, default | 1.9986 V | 2.0061 V | M7 drain to source (x against cbot) at 0.3 V, C3 (gm) at 0.6 V |
| 2, `trtol=1` | 2.0147 V | not run | C3 (gm, 2.015 V on the `phi1_b` rise); `phi1` 2.004 V, x 2.007 V |
| 3: attempt 2 with 20 fF on x (C2) and on gm (C3), was 10 fF, `trtol=1` | 2.0018 V | 2.0020 V | C3 (gm on the `phi1_b` rise); `phi1` 2.001 V, x 1.996 V, `phi1_b` under 1.996 V |
| 3 as kept: 20 fF on gm only, x back to 10 fF (see the crossings below), `trtol=1` | 2.0059 V | 2.0019 V | C2 (x to vss, on the `phi1` rise) at 0.3 V; C3 (gm) and M9 gate to source (g against cbot) at 0.6 V; `phi1` 2.001 V |

Attempt 1 stretched `phi1_b`'s fall from 50 to 120 ps (10 to 90 %) and halved every kick; attempt 2's long-channel stage, driving about 24 fF of `buf_8` and `inv_8` inputs, stretched it to 0.2 ns, brought `phi1_b` to 1.990 V and left the switch's own x and gm as the worst nodes; attempt 3 holds those, and what is left is gm at 2.002 V and `phi1` at 2.001 V, the kick from `buf_8`'s inner stage, whose edge no pre-driver slows. As kept, with x at 10 fF, x reaches 2.006 V.

**A failed variant of attempt 3: the order of the edges.** Both outputs were given an `inv_8` behind a slow stage of their own (`phi1` through `buf_1`, `phi1_b` through `inv_1`), which took `phi1` and `phi1_b` to 1.995 and 1.994 V in the bench, but the switch read 2.072 V (M1 drain to gate, `trtol=1`, vdiff 0.3), and 2.061 V with `phi1_b`'s rise put behind `phi1`'s fall. In that chain `phi1` rose about 30 ps before `phi1_b` fell: M7 emptied x (C2) into cbot while M2 was still letting it go, cbot jumped 0.18 V and lifted ctop to 2.15 V through C1 with g still near 0. The switch needs `phi1_b` to fall before `phi1` rises, and `phi1` to fall before `phi1_b` rises; the `buf_8` and `inv_8` pair gives that order by its stage count, so it stays, behind one shared pre-driver. With the pre-driver, in a deck of the `phi1` drivers alone on 160 fF a side (the load `control_frame` estimates), 100 ps input edges, `trtol=1`, at ss_cold: `phi1_b` falls 1.35 ns after `d_phi1` rises (was 0.12 ns), `phi1` rises after 1.46 ns (0.33), `phi1` falls after 0.85 ns (0.25) and `phi1_b` rises after 0.95 ns (0.29). Both edges move about 1.2 ns later at turn-on and 0.6 ns at turn-off, against half-periods of 62.5 ns; `phi1` still falls a full half after `phi1e`. At ff_hot `phi1` falls 42 ps before `phi1_b` rises (was 15 ps).

**Why the row stays out of reach.** A CMOS stage's output at a rail goes past it by about C_gd · dV/dt · R_on of the device holding it for as long as its input takes to reach a threshold, so the figure at ff_hot tends to 1.98 V only as the edges become infinitely slow. In the same drivers-only deck the overshoot of an `inv_8` behind its own slow stage (the variant above) is 11 mV with 0.5 µm channels in that stage, 6 mV with 1 µm and 3 mV with 2 µm (ff_hot), while the delay at ss_cold grows to 4.4 ns and the two outputs' edges drift apart by 2 ns, which breaks the order above. The switch's own held nodes (x, gm, n9) behave the same way.

## Where it stands

Drivers of `phi1` and `phi1_b`: `inv_1`, the slow inverter, then `buf_8` and `inv_8` (xschem/switch_drivers.sch); the switch with 20 fF on gm and 10 fF on x (xschem/bootstrap_switch.sch). `bootstrap` at `trtol=1`, schematic:

| corner | `stress_v`, vdiff 0.3 / 0.6 | worst pair | before (default `trtol`) |
|---|---|---|---|
| tt | 1.837 / 1.841 V | M9n gate to bulk (`phi1`); M9 gate to source (g against cbot) | 1.885 V |
| ss_cold | 1.682 / 1.683 V | M1 drain to gate (ctop against g) | 1.768 V |
| ss_hot | 1.658 / 1.658 V | M9n gate to bulk | 1.730 V |
| ff_hot | 2.006 / 2.002 V | C2 (x to vss); C3 (gm to vss) | 2.039 V (2.044 V at `trtol=1`) |

The input charge a frame after `phi1` falls (`bootstrap_input_charge`) is 0.0081 to 0.0127 pC over these runs and the crossings, against 0.05 pC (0.0106 pC at ff_hot; it was 0.0099 pC). The row stays in signoff/pending and carries the three attempts as `out_of_reach` in signoff/thumod.toml.

**20 fF on x fails at a crossing.** At ss_cold_high (ss, 1.98 V, 0 °C; `signoff sim sweeps/crossings.toml bootstrap`) attempt 3 read 2.121 V, M1 drain to gate, against 2.064 V for the first cell (default `trtol`). At turn-on `phi1_b` falls first and lets cbot go; then `phi1` rises and M7 empties x into cbot before M5 has brought ctop onto g: cbot jumped 0.47 V and lifted ctop through C1 to 2.43 V with g at 0.3 V. With 20 fF on x that charge is twice as large; with 10 fF the same run reads 2.062 V. x is back at 10 fF, which costs 4 mV at ff_hot (2.006 against 2.002 V) and saves 58 mV at ss_cold_high. What is left there is the same turn-on step, M7 faster than M5; its remedy (for example a weaker M7, so that x falls no faster than M5 brings ctop onto g) is a change to the switch not tried here.

At the corner crossings, `signoff sim sweeps/crossings.toml bootstrap --corner ss_cold_high,ff_hot_low,ss_cold_lowrc,ff_hot_highrc` (and `--corner ff_hot,ss_cold_high` for the kept cell), schematic, `trtol=1`:

| crossing | this cell, vdiff 0.3 / 0.6 | worst pair | attempt 3 (20 fF on x) | first cell (default `trtol`) |
|---|---|---|---|---|
| ss_cold_high (ss, 1.98 V, 0 °C) | 2.062 / 2.063 V | M1 drain to gate | 2.121 V | 2.064 V |
| ff_hot_low (ff, 1.62 V, 85 °C) | 1.643 / 1.651 V | C2; M9 gate to source | 1.647 V | 1.695 V |
| ss_cold_lowrc (ss, 1.62 V, 0 °C, low RC) | 1.679 / 1.679 V | M9n gate to bulk | 1.680 V | 1.768 V |
| ff_hot_highrc (ff, 1.98 V, 85 °C, high RC) | 2.001 / 2.006 V | M9n gate to bulk; M9 gate to source | 2.039 V | 2.039 V |

With a 1.62 V supply every crossing is met; with 1.98 V the row misses as at ff_hot, and ss_cold_high (2.063 V, at turn-on) is the worst case of the whole range.

Cost elsewhere: `quantizer_codes` (`quantizer_levels`, tt, the kept cell) is unchanged at 1 case, threshold error 0.040 LSB; `switch_ron_cs` (`switch_ron`, ss_cold) reads 1.81 kOhm against 5 kOhm. Both benches drive the switches from the bench, not through `switch_drivers`, and `switch_ron` has no bootstrapped switch. `control_frame` (tt, the logic in d_cosim through the drivers) has no frame errors, and its slowest driver edge is 0.42 ns. For `power` (not run): the pre-driver and the slower edges into `buf_8` and `inv_8` draw 49 fC more from vdd per `phi1` cycle on 160 fF a side (tt, 693 against 644 fC), 0.09 µW at 1 MS/s, and the extra 10 fF on gm of both switches, recharged by about vdd each frame, 0.06 µW more; a quarter of both in slow mode, against the 120 µW of `power_fast`.

## On the drawn core
With the core drawn and extracted, the CI run of c83da4c reads 1.899 V at tt, 1.724 V at ss_cold,
1.706 V at ss_hot and 2.066 V at ff_hot (both vdiff within 0.3 mV): the drivers of phi1/phi1_b now
also charge the extracted wiring of the adder array and both switches, and the worst pair at ff_hot is
a gate-to-source pair on the p side. The row stays out of reach with the three attempts above.
