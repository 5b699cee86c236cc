# What the SAR thresholds' errors cost in SNDR

The reference ladder was cut to a quarter of its resistance (C3, quantizer-upper-thresholds.md) because the SAR moves made its taps droop and pulled the upper thresholds low. Before sizing the ladder by mode for power, this asks what the loop itself needs of the thresholds.

Method: `make threshold-study CORNER=...` runs `model` at the corner (parameters from the block benches, among them the 15 thresholds that `quantizer_levels` measures on the extracted core), then `sweeps/threshold_error.tcl` reruns the model with every threshold's error against its ideal level multiplied by a factor (0 is the ideal quantizer, 1 the measured one), 470 Hz at −3 dBFS, 65536 codes, the same seeds, noise and mismatch as `model`. Model figures, parameters of main at bf42497, run here by hand:

| corner | error factor | worst threshold error | SNDR fast | SNDR slow |
|---|---|---|---|---|
| tt | 0 | 0 | 79.49 dB | 79.73 dB |
| tt | 1 (measured) | 0.035 LSB | 79.47 dB | 79.72 dB |
| tt | 2 | 0.070 LSB | 79.53 dB | 79.65 dB |
| tt | 4 | 0.141 LSB | 79.69 dB | 79.27 dB |
| ss_cold | 0 | 0 | 80.04 dB | 80.31 dB |
| ss_cold | 1 (measured) | 0.087 LSB | 79.96 dB | 80.17 dB |
| ss_cold | 2 | 0.174 LSB | 80.01 dB | 80.29 dB |
| ss_cold | 4 | 0.349 LSB | 79.81 dB | 80.04 dB |
| ss_cold | 8 | 0.698 LSB | 79.19 dB | 79.49 dB |
| ss_cold | 16 | 1.396 LSB | 79.23 dB | 78.37 dB |

The measured errors cost at most 0.14 dB against the ideal quantizer, and twice them moves SNDR by −0.07 to +0.12 dB against the measured ones, in both directions, so no systematic cost shows at that size. A threshold error sits at the quantizer, where the NTF (1 − z⁻¹)² shapes it as it shapes quantization error. Only past about 0.7 LSB of error (factor 8 at ss_cold) does SNDR fall by about a dB. The spread of one 65536-code record over other seeds was not run, so differences of a tenth of a dB here are not resolved.

So SNDR does not size the ladder. What does is the loop's own DC behaviour: `loop_code_error` and `loop_large_code_error` hold each code against U + 2·X1 + X2 to 0.25 LSB, which C3 showed to be the first row the droop breaks (0.45 LSB low at ss_cold before the ladder was cut), and `vcm_error` holds vcm to 10 mV. A ladder sized by mode keeps those rows met in the mode it serves; the SNDR rows are not the constraint.
