# Model parameters: the run time at a corner is over its target

`benches/model_params.tcl` runs the decks of a corner two at a time. Each deck's wall time, with the machine shared, is in the run folder's `times.txt`; ngspice runs on one thread, so the sum is the CPU time.

| set | target | tt | ss_cold | wall (two slots) |
|---|---|---|---|---|
| full (15 decks) | about 180 s | 198 s | 190 s | 103, 99 s |
| deterministic (7 decks) | about 90 s | 126 s | 125 s | 65, 63 s |

Cause: `quantizer_levels` alone takes 57 to 63 s (a 20-frame transient of the extracted core at a 2 ns step) and `ota1_ac` 17 to 21 s a mode; both are the figures' own benches, whose steps set printed figures and stay as they are. The new decks were made short: `ota_slew` at a step of th/10 (11 to 14 s a mode, its figures within 0.5 % of th/20, which took 16 s), the noise, capacitor and comparator-noise decks at 0.3 to 1.6 s.

Not mended. Faster ways left: a `quantizer_levels` of fewer cases for the parameters alone, or one transient shared by `ota1_ac` and `ota1_noise`.
