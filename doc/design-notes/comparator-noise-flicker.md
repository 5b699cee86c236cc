# Comparator noise: the input pair's flicker noise reaches tens of MHz

`benches/comparator_noise.sp` first took the input-referred density at the integration's noise bandwidth B = 1/(2 T_int) alone: 14.1 nV/√Hz at 520 MHz, 322 µV for one decision at tt.

The density from 1 kHz to 10 GHz at the same point showed it is not flat below B: 43 nV/√Hz at 1 MHz, 21 at 10 MHz, 15 at 100 MHz. The 6/0.5 µm input pair's flicker noise reaches a corner near 30 MHz, so a white figure leaves part of the decision-to-decision noise out.

Fix: the deck integrates the density from the frame rate up with a first-order weight of the same noise bandwidth (corner 1/(π T_int)); noise slower than a frame is left to the offset. Schematic, bench `comparator_noise`: 334 µV at tt (322 white alone), 277 µV at ss_cold, 414 µV at ff_hot. It is an estimate from `.noise`, with the latch's regeneration noise left out.
