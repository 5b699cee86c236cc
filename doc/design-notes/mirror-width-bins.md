# Mirrors scaled by width

In the first DC run of ota1 with an ideal common-mode loop, a tail of W = 16 µm mirrored from a 2 µm diode carried 4.9 µA instead of 8 µA, and the top sources were 25 % low as well. The kit's `pfet_01v8` and `nfet_01v8` models are binned in width, and the two widths fall in bins with different thresholds, so currents do not scale with W.

Every mirror device is now a repeated unit instance of one size (`nfet_01v8` 1.5/1 and `pfet_01v8` 2/1, 1 µA each in fast mode). The same run then gave 8.06 µA for an 8-unit tail. Separate instances also keep separate mismatch draws.
