# Comparator remembered its last decision

The first comparator fed its NAND set-reset latch straight from the StrongARM outputs. In `quantizer_levels` at tt, a Y of ±0.1 LSB (±1.9 mV at the comparator) was decided with the wrong sign: the first decision of each frame followed the last decision of the frame before.

The NAND gates' input capacitance depends on the latch's state through the Miller effect, so the two regenerating nodes were loaded unequally, and the side that had lost last time fell faster. We put two inverters between each StrongARM output and the latch, so both regenerating nodes see the same load whatever the latch holds. The same two cases then came out right.

A second effect showed in the same bench: with a 2/0.15 µm tail the latch decided within 100 ps of the strobe edge, before the kickback on the floating top plates had settled. A 1/0.5 µm tail slows the start of evaluation; with it the offset sigma also fell from 6.4 to 3.9 mV (`comparator_offset`, tt, 30 samples), because the input pair now dominates the latch's own mismatch.
