# Bootstrapped switch drew charge from the input at turn-off

In the first bootstrapped switch, `phi1_b` turned on M2 and pulled the bottom of the boost capacitor C1 to vss at once, while the weak discharge path (M4, 0.42/1 µm, made weak against cascode stress) still held the gate g high. M9, gated by g, joined the input to C1's bottom plate, so for a few nanoseconds the input was shorted to vss through M9 and M2; and because M5 keeps ctop on g whenever vin is above a PMOS threshold, C1 itself was discharged through the same M9 as g came down. `bootstrap` (schematic, four frames, +0.3 V differential through 1 kΩ a side, the real switch drivers, Cs with the DAC and the adder's U sub-array as loads) reads 0.86 pC drawn from the input per frame after phi1 falls at ff_hot with the first cell.

Releasing the bottom plate only after the gate has fallen, as first proposed, is not enough on its own: while g falls slowly, ctop falls with it through M5, and C1 still takes (vin − |Vtp|) · C1, about 0.4 pC at ff_hot, through M9 from the input. A trial with a delayed release (an inverter with a long PMOS on phi1) read 0.38 pC.

## Fix

The path from the input to C1's bottom plate now has a transmission gate (M9n, M9p) in series with M9, driven by phi1 and phi1_b themselves. It opens on the same edge as the sampling phase ends, before g has moved, so nothing C1, ctop or g do afterwards is tied to the input. M9 stays gate-driven from g, so at turn-on cbot still follows g up to vin rather than racing ahead of it. With the input cut off, M2 takes cbot to vss at once, ctop and g follow it down through C1 to about vdd, and M3 with M4 finish g. M4 now discharges gm into cbot instead of vss: since cbot falls with g, g − gm never exceeds the C1 voltage, so M4 no longer needs to be weak. No new control net is used.

`bootstrap`, schematic, worst side and frame, +0.3 and +0.6 V differential:

| corner | first cell, +0.3 V | fixed cell |
|---|---|---|
| tt | not run | 0.0086 pC |
| ss_cold | not run | 0.0081 pC |
| ss_hot | not run | 0.0079 pC |
| ff_hot | 0.86 pC | 0.0093 pC |

The limit of 0.05 pC a frame: the sampling itself takes Cs · ΔU, up to about 0.3 pC a frame at full scale, and that charge is drawn while the switch is closed and settles through the source within phi1. Charge drawn after the sample is a signal-dependent input current of its own: 0.05 pC at 1 MS/s is 50 nA, or 50 µV across a 1 kΩ source, under the 67 µV rms of noise that 76 dB SNDR allows at full scale, and a sixth of the sampling charge. The remaining few fC are the channel charge of M10 and M11 turning off, which any switch releases.
