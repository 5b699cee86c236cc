# Bootstrapped gate's discharge cascode saw 2.2 V

In the first bootstrapped switch the gate g was discharged through a cascode NMOS (gate at vdd) and a 1/0.15 µm pull-down. `quantizer_levels` at tt printed `boot_max_v` = 2.17 V, over the 1.98 V rating: while `phi1` was high the cascode's source floated low, so the cascode held all of g ≈ vin + vdd across its drain and source. Holding that source at vdd with a PMOS during `phi1` moved the stress to the start of the discharge (2.24 V), because the strong pull-down dropped the source to vss before g had come down.

The pull-down is now 0.42/1 µm, so the cascode stays a source follower while g falls and its drain-source voltage stays near vin plus a threshold. `boot_max_v` is now 1.89 V at tt and 1.95 V at ff_hot (1.98 V supply), schematic-level. The discharge takes a few nanoseconds, which is harmless because the sample is already taken at e3 when the top plates open.

This weak pull-down later turned out to leave the input tied to the boost capacitor for nanoseconds after each sample (`bootstrap-turn-off.md`), and the watched pairs left out the bulks and the edge overshoots (`bootstrap-terminal-stress.md`); both are reworked there.
