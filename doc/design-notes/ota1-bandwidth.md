# OTA1 bandwidth in the integrating state

With an 8 µA tail, `ota1_ac` at tt gave a loop crossover of 3.9 MHz in the integrating state (phi2 with phi2d), where β is about 0.41 and the fixed next-stage load of 0.36 pF a side is on the outputs. That is a time constant of 41 ns against the 125 ns that phi2d leaves, so about 5 % of each step would be left unsettled. The LVT pair reaches only gm/Id ≈ 19, so the plan's 80 µS took more current than budgeted.

The tail is now 12 µA (8 sink units a side, 2 µA folding branches). `ota1_ac` at tt gives a 5.3 MHz loop crossover in that state, and `int1_step` at tt gives a first step within 0.4 % of the ideal. The AC bench keeps the next-stage load on in every state, which is pessimistic for phi2d: in the frame, Cs2 and the adder take X1 only in phi1.

The noise and offset sizes (`ota1-noise-and-offset.md`) load the folding node and add 50 fF across the outputs, so `ota1_ac` now gives a 4.41 MHz loop crossover in the integrating state at tt (3.73 MHz at ss_hot). `int1_step` (schematic) gives a first step within 0.24 % of the ideal at tt and 1.2 % at ss_hot, and equal steps within 0.041 mV: the DC gain rose from 65 to 74 dB with the longer sinks, which more than pays for the lower crossover at tt.
