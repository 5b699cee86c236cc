# Reference ladder settled slowly after power-up

The first ladder split each level's decoupling between vdd and vss with the ratio inverted: vcmi, which sits at 31 % of vdd, had 69 % of its capacitance to vdd. At the end of a 0.5 µs supply ramp vcmi read 0.97 V instead of 0.56 V and needed about 10 µs to settle, and `quantizer_levels` saw references still moving in its first conversions.

A level's capacitive divider gives vdd · C_vdd / (C_vdd + C_vss), so the capacitance to vdd must be the level's own fraction of the total. With that corrected, every level follows vdd during the ramp, and only vrefp − vrefn, which the 4 pF capacitor across them holds at zero at the start, settles through the resistors (within 0.6 mV 2.5 µs after the ramp, tt).

The same bench showed a second start-up effect that is not the ladder's: the first phi1 after power-up moves Cs's left plates from wherever they floated to the input, and with the right plates on vcmi that charge pulls every level of the ladder for a few microseconds. The bench therefore runs three warm-up frames. In the modulator the Cs plates should be set to vcm while reset is held, or the warm-up frames must cover this recovery.
