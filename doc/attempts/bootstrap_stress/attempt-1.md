# bootstrap_stress, attempt 1: a kit cell in front of the phi1 drivers

Change: a kit `buf_1` between `d_phi1` and the `buf_8` and `inv_8` that drive `phi1` and `phi1_b`, so that their input edge comes from a kit cell rather than straight from the logic's 100 ps edge.

Run: `bootstrap`, schematic, ff_hot, vdiff 0.3, default `trtol` (which reads edge peaks up to 12 mV low), the deck as signoff wrote it with the drivers' lines edited.

| worst terminal pair | figure | first drivers |
|---|---|---|
| `phi1` against vss | 2.004 V | 2.039 V |

`phi1_b`'s fall stretched from 50 to 120 ps (10 to 90 %) and every kick halved, but the row's 1.98 V is still passed. Details in doc/design-notes/bootstrap-terminal-stress.md.
