# First comparator sizing missed the offset limit

The first comparator had a 4/0.5 µm input pair (2 µm², the least the architecture allows), 1/0.15 µm cross-coupled NMOS and 1/0.3 µm cross-coupled PMOS. `comparator_offset` at tt over 30 samples gave a sigma of 8.27 mV, over the specification's 8 mV.

The cross-coupled devices were too small: their mismatch, referred back through the input pair's gain, was about as large as the pair's own. Raising the pair to 6/0.5 µm and both cross-coupled pairs to 2/0.3 µm gave 6.4 mV, and slowing the tail (see `comparator-latch-memory.md`) gave 3.86 mV at tt and 3.90 mV at ss_cold, all schematic-level. The drawn core will be judged again after extraction.
