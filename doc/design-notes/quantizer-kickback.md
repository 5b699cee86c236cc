# Kickback through unequal reference switches miscodes near thresholds

`quantizer_levels` still miscodes cases that lie 0.1 to 0.2 LSB from a threshold: 1 at tt, 4 at ss_cold, 0 at ss_hot and 2 at ff_hot, schematic-level. The measured thresholds are within 0.15 LSB, so these are decisions made against the comparator's input.

At ss_cold the strobe edge pulls both top plates down by about 16 mV in common mode (the input pair's source falls when the tail turns on). After the first SAR move the bottom plates of the two sides hang on different switches, one side on the PMOS-heavy vrefp gates and the other on the NMOS vrefn gates, with Ron·C of several nanoseconds. The two top plates then see different impedances for the fast common-mode kick, and about 13 mV of it turned differential in the case traced (Y = 5.4 LSB, third comparison), more than the input.

What was tried, each with the whole bench:

1. Comparator outputs buffered before the latch and a slower tail (see `comparator-latch-memory.md`): tt went from 7 to 2 errors, ss_cold stayed at 4.
2. Reference gates widened so the vrefp and vrefn gates of each weight match at ss_cold (vrefp 1/10, 1/5, 1/3.5 µm, vrefn 1/1, 0.55/1, 0.42/1): tt 1, ss_cold 4, ss_hot 0, ff_hot 2. The PMOS gates came out at 57 kΩ rather than the 30 kΩ aimed for, so the sides are still unequal.

The remedies left for the next cut are to cut the common-mode kick at its source (a kickback-cancelling capacitor driven by the strobe, or a smaller input pair with a preamplifier) or to make the two sides' bottom-plate impedances equal by construction. Quantizer errors of this size are shaped by the loop, so the modulator's DC figure should not depend on them, but the bench will keep printing the count.
