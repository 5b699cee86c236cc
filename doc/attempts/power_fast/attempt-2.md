# power_fast at 85 µW, attempt 2: the references and OTA2 sized to need

Change: the reference ladder by mode (xschem/ref_ladder.sch: a slow ladder of four times the resistance always on and the old-resistance fast ladder switched in at its ends and taps in fast mode and through reset and warm-up; doc/design-notes/ladder-slow-mode.md) and OTA2 at half its current (2 µA tail, two sink units a side; doc/design-notes/ota2-current.md), with the switch drivers simulated from their extracted kit layouts (doc/design-notes/switch-driver-junctions.md, +0.44 µW fast).

Run: `power` at tt (schematic but the drawn core, which is extracted), before and after, the logic as synthesised in both; the rows these blocks bear on at every corner (ota2_ac, ota2_noise, ota2_startup, modulator_fast, modulator_slow_warmup, model), all met; figures in the two design notes.

| | analog fast | analog slow |
|---|---|---|
| before (CI run of 58fb33c) | 66.2 µW | 28.7 µW |
| after | 63.28 µW | 19.37 µW |

Slow mode gains 9.4 µW (the ladder 8.3, OTA2 0.9) and fast mode only 2.9 µW (OTA2 3.6, less 0.25 for the ladder's tap switches and 0.44 for the drivers' junctions). The fast ladder keeps its resistance because `loop_large_code_error` read 0.245 LSB at ss_cold against 0.25 before this change; attempt 3 tries it now that the stiffer two-ladder taps read 0.198 LSB. With the routed logic of attempt 1, about 93 µW fast and 27 µW slow: the slow aim met, the fast one not.
