# Quantizer core and references

The quantizer core (`spice/quantizer_core.sp`) holds the two bootstrapped input switches, the adder array and the comparator, and nothing else, so it can be drawn as one cell. The references come from `ref_ladder`, which sits outside the core. All figures below are schematic-level; the bench and corner are named with each.

## Adder array and sign convention

Each side of `adder_array` is a 16-unit binary array of 20 fF cap_mim_m3_1 units (3 × 3 µm, one instance per unit): X1 on 8C, U on 4C, X2 on 2C plus a fixed C + C. Each side samples its own signals, so after the bottom plates go to vcm the top plates carry

    topp − topn = −(4U + 8X1 + 4X2) · C / C_T = −4Y · C / C_T

and the comparator reads them crossed (`inp` = topn, `inn` = topp), so `q` is high when Y is above the threshold. `up<b>` moves the p-side sub-array from vcm to vrefp and the n-side one to vrefn, which lowers topn − topp by 2 · C_b · (vrefp − vcm) / C_T and raises the threshold by 4, 2 or 1 LSB for the 8C, 4C and 2C. `dn<b>` does the reverse.

With the comparator's input capacitance and 10 fF of estimated wire on each top plate, `quantizer_levels` measures a gain of 18.8 mV at the comparator for one LSB of Y at tt (17.1 mV at 1.62 V), against the 17 mV budgeted.

| switch | Wn/Wp (µm, L = 0.15) | Ron at ss_cold | load | Ron·C | phase/5 |
|---|---|---|---|---|---|
| top plate to vcm (phi1e) | 3 / 1 | 28 kΩ | 380 fF | 10.8 ns | 25 ns |
| X1 sample (phi1) | 2 / 3 | 45 to 86 kΩ (vcm to vcm + 0.1 V) | 170 fF | 7.7 to 14.6 ns | 37.5 ns |
| X2 sample, 2C and C + C (phi1) | 1 / 1.5 | 128 to 142 kΩ | 45 fF | 6.4 ns | 37.5 ns |
| fixed X2 units to vcm (hold) | 1 / 1 | 130 kΩ | 45 fF | 5.9 ns | 12.5 ns |
| 8C to vcm (mid2) | 3 / 1 | 28 kΩ | 170 fF | 4.8 ns | 12.5 ns |
| 4C to vcm (mid1) | 1.5 / 1 | 70 kΩ | 88 fF | 6.1 ns | 12.5 ns |
| 2C to vcm (mid0) | 1 / 1 | 130 kΩ | 45 fF | 5.9 ns | 12.5 ns |
| 8C to vrefp | 1 / 10 | 57 kΩ | 170 fF | 9.7 ns | 12.5 ns |
| 4C to vrefp | 1 / 5 | 99 kΩ | 88 fF | 8.7 ns | 12.5 ns |
| 2C to vrefp | 1 / 3.5 | 125 kΩ | 45 fF | 5.6 ns | 12.5 ns |
| 8C to vrefn | 1 / 1 | 31 kΩ | 170 fF | 5.3 ns | 12.5 ns |
| bootstrapped Cs switch (first cell, bulk on vss) | 3 (NMOS) | 350 to 380 Ω (vin 0.54 to 1.08 V) | 1.03 pF + 1 kΩ source | 1.4 ns | 37.5 ns |

The loads are the whole sub-array plus its estimated wire, which overstates what a bottom-plate switch sees with the top plates floating. The Ron figures come from an operating-point deck at ss (1.62 V, 0 °C) with each switch at the level it passes (vcm 0.81 V, vrefp 0.882 V, vrefn 0.738 V); that deck is not a project bench. Regular-Vt devices reach every limit, so no low-Vt device is used and the leakage condition on low-Vt switches does not arise.

## Bootstrapped switch

A 0.5 pF capacitor C1 is charged to vdd while `phi1` is low and is then placed between `vin` and the gate node g, so g sits at vin + 0.95 vdd. Two NMOS switches share g: 3 µm to `cs` (Cs, 1 pF) and 1 µm to `add` (the U sub-array). C1's top-plate wells (M1, M5) sit on its top plate; the NMOS devices whose gate is g (M8 to M11) sit in a p-well in deep n-well tied to C1's bottom plate, which is vin in `phi1` and vss otherwise, and the cascode M3 in one tied to its own source, so no two terminals of any device, bulk included, are more than about vdd apart. The bottom plate reaches vin through M9 and a transmission gate driven by `phi1` itself, which cuts it from the input on the edge that ends the sampling phase; g is then brought down through C1 as M2 takes the bottom plate to vss, and finished by M3 and M4 into the bottom plate (see `bootstrap-turn-off.md`). Small capacitors on x, gm and the gate's input node hold those nodes inside the rails on the control edges (see `bootstrap-terminal-stress.md`). `bootstrap` prints the charge drawn from the input after each sample and the largest voltage across any two terminals of any device of both switches.

## Comparator

A StrongARM latch with an NMOS input pair of 6/0.5 µm (3 µm² each) and a 1/0.5 µm tail, followed by two inverters a side and a NAND set-reset latch. The inverters keep the state-dependent input load of the NAND latch off the regenerating nodes. An NMOS of 3/0.5 µm under each input, with drain and source on the strobe, gives back as the strobe rises about the charge the input pair takes when its tail turns on (see `quantizer-kickback.md`). The latch runs on `clk` alone, so the comparator has no `clk_b` port.

| figure | value | source |
|---|---|---|
| offset sigma, 30 samples | 3.76 mV (tt) | `comparator_offset`, schematic |
| offset without mismatch | 0.003 mV (tt) | `comparator_offset --samples 0`, schematic |
| hysteresis after two decisions of one sign | ±0.6 mV (earlier 2/0.15 tail) | hand run of the offset deck, tt |
| input capacitance while evaluating | 24 fF | hand deck, tt |
| common-mode kickback 1 ns after the strobe, 340 fF inputs through 20 kΩ | 5 mV (tt), 1.2 mV (ss_cold); 20 and 12.4 mV without the cancelling devices | scratch deck |

## Reference ladder

Ninety res_high_po units (0.35 × 13 µm, about 14 kΩ each) from vss to vdd, with vcmi at 28 units (0.56 V at 1.8 V), vrefn at 41, vcm at 45 and vrefp at 49. The current is 1.44 µA at tt. Each level has MIM decoupling split between vdd and vss in the ladder's own ratio, so the levels follow vdd from the first instant of power-up; a 4 pF capacitor across vrefp and vrefn supplies the charge that the SAR moves take from one and give to the other. Only the difference vrefp − vrefn has to settle through the resistors after power-up: it is within 0.6 mV of its final value 2.5 µs after a 0.5 µs supply ramp (hand run, tt).

In steady conversion at 1 MS/s the SAR moves draw about 24 nA from vrefp into vrefn, which lowers vrefp − vrefn by about 2.4 mV (1.5 %). That scales every threshold towards zero by the same fraction, about 0.1 LSB at ±7 LSB, and is shaped by the loop like any other quantizer error. In slow mode the draw and the error are four times smaller. At large codes every move of a frame goes the same way and the droop is larger: 5 to 9 % in the first conversions of a +450 mV run at ss_cold, enough to code Y past the 13|14 threshold (see `quantizer-upper-thresholds.md`); a ladder at a quarter of this resistance holds it within 1.1 %.

## Levels of the whole core

`quantizer_levels` runs the core with the ladder, a Cs load on each bootstrapped switch, a 1 kΩ input and 10 kΩ on X1 and X2, through three warm-up frames and 16 conversions. Test points sit 0.1 LSB (8 mV of Y) from a threshold, both ends are overranged, and X1 and X2 are non-zero in most cases.

| corner | code_errors | threshold_error_lsb |
|---|---|---|
| tt | 2 | 0.119 |
| ss_cold | 1 | 0.144 |
| ss_hot | 3 | 0.154 |
| ff_hot | 0 | 0.104 |

Every miscoded case lies 0.1 LSB inside the 4, 7 or −2 LSB threshold and is coded past it. The threshold error is taken from the comparator input just before each strobe, so it contains the reference droop and the sampling but not the comparator's own decision; at 0.10 to 0.15 LSB it accounts for these cases. With a scratch ladder at a quarter of its resistance it falls to 0.04 to 0.06 LSB and the count to 1, 0, 2 and 1: see `quantizer-kickback.md`.
