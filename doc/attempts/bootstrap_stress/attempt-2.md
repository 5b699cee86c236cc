# bootstrap_stress, attempt 2: a slew-limited pre-driver

Change: `inv_1`, then a long-channel inverter (0.42/0.5 µm NMOS, 0.84/0.5 µm PMOS), in front of the `buf_8` and `inv_8` of `phi1` and `phi1_b`; the pre-driver sets their input edge itself.

Run: `bootstrap`, schematic, ff_hot, vdiff 0.3 and 0.6.

| `trtol` | vdiff 0.3 | vdiff 0.6 | worst pair |
|---|---|---|---|
| default | 1.9986 V | 2.0061 V | x (C2) and gm (C3) |
| 1 | 2.0147 V | | gm (C3) on the `phi1_b` rise |

`phi1_b` now stays at 1.990 V; the switch's own x and gm are the worst nodes. The bench runs at `trtol=1` from here on, which agrees with `reltol=1e-4` within 1.3 mV. Details in doc/design-notes/bootstrap-terminal-stress.md.
