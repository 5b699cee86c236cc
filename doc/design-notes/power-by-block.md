# Power by block

The power bench measured one supply current, so a change of any block showed only as a change of the total. Each block's supply is now on its own pin of the assemblies: `thumod_analog` takes `vdd_ota1`, `vdd_ota2`, `vdd_bias`, `vdd_ref`, `vdd_comp`, `vdd_sw` and `vdd_boot`, and `control` feeds the switch drivers from its own `vdd`; `thumod` joins them all to its one vdd, so every other bench simulates the same circuit as before (the block benches whose decks instantiate an integrator or the quantizer core connect the new pins to vdd; `switch_ron`, `int1_step`, `ota1_startup`, `ota2_startup`, `ota_slew`, `quantizer_levels`, `bootstrap` and `modulator_slow_warmup` gave the same figures to the last printed digit at tt as before the change). Every pin of `thumod_analog` belongs on the analog supply and `control`'s on the digital one, so the split into vdda and vddd joins the first group to one pin and the second to the other.

`benches/power.tcl` takes `thumod`'s own body from spice/thumod.sp, puts each block's supply pin on its own net, and feeds each net from the supply ramp through a 0 V sense source (benches/power_analog.inc); the bench's 1 µA bias current is drawn through the bias mirror's source. Each block's figure is its branch's average current over the same two frames as before, times the supply. The bench fails if a block of `thumod` would stay on the shared vdd, where no branch would count it, or if the blocks' sum differs from the whole supply's by more than 0.01 µW. The logic's share comes from OpenSTA as before (logic-power.md).

| block (power bench, tt, ngspice with the extracted core; this branch before merge) | fast µW | slow µW |
|---|---|---|
| OTA1 | 28.48 | 8.85 |
| OTA2 | 10.80 | 3.26 |
| bias mirror, with the 1 µA it sinks | 7.30 | 3.48 |
| reference ladder | 10.94 | 10.93 |
| comparator | 1.40 | 0.35 |
| switch rails: the DAC's rail, the switches' n-wells | 0.57 | 0.14 |
| bootstrapped input switches | 0.86 | 0.22 |
| switch drivers | 5.88 | 1.47 |
| analog part, sum | 66.23 | 28.70 |
| logic (OpenSTA, synthesised netlist) | 42.20 | 10.55 |
| total | 108.43 | 39.25 |

The analog sum is the single supply's figure of the same revision before the split (66.231 and 28.695 µW) within 0.001 µW. Two things stand out. The reference ladder draws the same 6.1 µA in both modes, so it is more than a quarter of the slow-mode total; it is the one block that the `slow` input does not scale. The CMFBs take nothing from the supply but their switches' well current (on the switch rails): their charge comes from vcm, vbn and the OTA outputs, so what they cost is in the ladder's, the bias mirror's and the OTAs' figures.
