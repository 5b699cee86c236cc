# bootstrap_stress, attempt 3: more capacitance on x and gm

Change: attempt 2 with 20 fF instead of 10 fF on x (C2) and on gm (C3), against the kicks coupled into them from the control edges.

Run: `bootstrap`, schematic, `trtol=1`, ff_hot, and the crossing ss_cold_high from sweeps/crossings.toml.

| cell | ff_hot, vdiff 0.3 / 0.6 | ss_cold_high | worst pair at ff_hot |
|---|---|---|---|
| 20 fF on x and gm | 2.0018 / 2.0020 V | 2.121 V | gm (C3); `phi1` 2.001 V |
| 10 fF on x, 20 fF on gm (kept) | 2.0059 / 2.0019 V | 2.062 V | x (C2) and gm (C3) |

At ff_hot the limit is the supply itself and a node held at a rail is kicked past it on every edge, by a step that only vanishes with infinitely slow edges; a drivers-only deck still read 3 mV of overshoot with a 2 µm pre-driver, whose 4.4 ns delay at ss_cold breaks the edge order the switch needs. x stays at 10 fF because 20 fF made the ss_cold_high crossing 58 mV worse. Details in doc/design-notes/bootstrap-terminal-stress.md.
