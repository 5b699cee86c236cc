# OTA input pair headroom at ss_cold

The first sizing of the OTAs used a regular `pfet_01v8` input pair, as the plan's headroom budget assumed a source-gate drop near 0.8 V. A device characterization run (a scratch deck, not kept as a bench) gave |V_GS| = 1.07 V at ss, 1.62 V, 0 °C for W/L = 40/1 at 4 µA, and 1.01 V at tt. With the inputs at vcmi ≈ 0.55 V the pair's source would sit at the supply, leaving nothing for the tail.

The pair is now `pfet_01v8_lvt`, each device in its own well tied to the tail node. At ss_cold its source sits near 1.05 V with the gate at 0.55 V, so the tail keeps about 0.57 V. Its transconductance efficiency tops out near gm/Id = 19 (21 deep in weak inversion) in the same run, so a given gm costs more current than the plan counted: see `ota1-bandwidth.md`.

OTA1's pair later went to 90/1.5 in 10 fingers for its random offset (see `ota1-noise-and-offset.md`). A DC run of OTA1 alone (the `ota1_mismatch` deck without mismatch) at ss_cold with the inputs at vcmi (0.495 V at 1.62 V) put its source at 1.10 V with V_SG = 0.61 V, so the tail keeps 0.52 V against a saturation voltage of 0.12 V.
