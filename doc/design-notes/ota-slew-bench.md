# OTA slew bench: a collapsed common mode, then the switches' kicks read as slewing

`benches/ota_slew.sp` steps X1 by U + 7.5 LSB (full-scale input, code 0) and back by the DAC alone (code 15), with ota2 integrating the first X1, and reads each OTA's peak output slope.

**Common mode at the rail.** The first deck held the CMFB's refresh capacitors on vcm and vbn only until the release, as the AC benches do before their eleven frames. Two warm-up frames later both OTAs' outputs still sat at 20 to 40 mV: X1 moved by 0.06 V instead of 1.2 V. Cause: from the DC point the switched-capacitor CMFB needs many frames unless it is refreshed. Fix: before the release the CMFB refreshes every clock, cma with the clock high and cmb with it low, as the logic does in reset (as `int1_step` does); the outputs are within 3 mV of 0.9 V by the first step.

**Kicks read as slewing.** The peak of dV/dt then gave 152 V/µs for ota1 and 108 V/µs for ota2 at tt fast, and the same ota1 figure in both modes (9.4 V/µs) though slow mode divides the bias by four. Cause: the switch edges (phi2's fall, cmb's rise, the DAC drive) kick the outputs within a nanosecond, and the kick after phi2d relaxes with the switches' RC in the step's own direction (13 V/µs at ss_cold, against a plateau of 7.6). Fix: the slope is averaged over th/8 (7.8 ns fast, 31 ns slow) and its peak taken from one such window after the kick's extreme to 2 ns before the next switching edge. Schematic, tt: ota1 9.46 and 2.68 V/µs, ota2 13.9 and 3.84 V/µs (fast, slow); the modes now differ by 3.5 to 3.6.

Seen on the way: the 1.2 V step of X1 stops at 0.81 V at tt (x1n at 0.43 V, the output stage's floor), and after that the slope halves as one output side stands still. The real-number model has no output swing limit among its parameters.
