# Reference ladder sized by mode

The ladder of vcm-loading.md (90 units of 3.3 kΩ, res_high_po 1.4 × 13 µm) drew 6.07 µA, 10.9 µW at tt, in both modes: a third of slow mode's analog power. Its resistance was cut fourfold because the SAR moves pulled vrefp − vrefn down through the taps at ss_cold (quantizer-upper-thresholds.md, held by `loop_code_error` and `loop_large_code_error`, 0.25 LSB). In slow mode every phase is four times longer, so a ladder of four times the resistance settles its taps as far in each phase and draws a quarter of the current.

## Circuit

`ref_ladder` is now two ladders of 90 units with their taps at the same units (vcmi 28, vrefn 41, vcm 45, vrefp 49):

- the slow ladder, res_high_po 0.35 × 13 µm (13.9 kΩ a unit at tt), always on;
- the fast ladder, res_high_po 1.1 × 13 µm (4.2 kΩ), joined to vdd, vss and the four taps by switches when `en` = nand(`slow`, `rsti_b`) is high: in fast mode, and in either mode while the integrators are held in reset and warm-up.

Each ladder is uniform, so each divides vdd in the same ratios whatever its sheet resistance does over process and temperature, and the two in parallel keep those ratios. The switches must open the fast ladder at its taps as well as at its ends: with only its ends open, its middle sections would lie across the slow ladder's and pull vrefp and vrefn together.

Sizes:

- **Fast ladder 1.1 µm wide.** The two in parallel give 3.22 kΩ a unit at tt and 3.17 kΩ at ss (the single ladder: 3.30 and 3.27 kΩ), 2 to 3 % stiffer than before, so that the tap switches' resistance leaves the fast taps no softer than the single ladder's.
- **Tap switches, lvt NMOS 20/0.15 µm.** The taps sit at 0.5 to 1 V; at ss_cold, 1.62 V, vrefp is at 0.88 V with the body at vss, and a 2/0.15 µm switch measured 38 kΩ there (operating point, gds), 40 % of the fast ladder's own 92 kΩ at that tap. At 20 µm it is 2.1 kΩ. When open (slow conversion) its gate is at vss and both sides sit at 0.5 to 1 V, so Vgs is below −0.5 V.
- **End switches, PMOS 40/0.15 and NMOS 16/0.15 µm.** They carry the fast ladder's 4.8 µA, and their drop is a ratio error of the fast ladder alone, which the tap switches then share with the slow one. At 20/0.15 and 8/0.15 µm vrefp − vrefn was 0.07 % short of its ratio at ss_cold; at the sizes kept, 0.035 % at ss_cold and 0.03 % at tt, and vcm within 0.1 mV of VDD/2 (operating points of the ladder alone).
- **The enable** is a minimum NAND and inverter: the switches' gates are static within a mode.

Power-up is unchanged in either mode: the fast ladder is on while `rsti` is high, so the DC benches' six microseconds of reset (`t_release`, benches/modulator_stimulus.inc) still charge the plates that reset holds on vcm and vcmi through the fast taps, and no bench timing had to change. At the end of warm-up in slow mode the fast ladder leaves; the taps do not move, since both ladders hold the same ratios, and only the tap switches' channel charge (about 15 fC each at 20/0.15 µm) lands on picofarads of decoupling.

## Why fast mode keeps its resistance

The large-input run at ss_cold reads 0.245 LSB against the 0.25 of `loop_large_code_error` (CI run of 58fb33c), so fast mode has no margin for a softer ladder. The droop that row sees is mostly a DC shift: at large codes every move of a frame draws charge the same way, and the average of that charge over the frame flows through the tap's resistance whatever its decoupling (quantizer-upper-thresholds.md saw vrefp − vrefn 5 to 9 % low in the first conversions and recover only over several frames). More MIM would smooth the ripple within a frame but not that shift, so a higher resistance would need a lower resistance elsewhere or a buffer. Each trial costs a 20-minute `modulator_fast` run at ss_cold; none was made here.

## Figures (schematic of the ladder, this branch before merge)

Operating points of the ladder alone, tt, 1.8 V:

| | before | fast mode | slow mode (after warm-up) |
|---|---|---|---|
| current | 6.07 µA | 6.21 µA | 1.44 µA |
| power | 10.9 µW | 11.2 µW | 2.6 µW |
| vrefp − vrefn | 160.0 mV | 159.95 mV | 160.0 mV |

The benches run with this ladder, with OTA2 at half its current beside it, and the power that each change saved are listed in ota2-current.md. In short: `loop_large_code_error` at ss_cold reads 0.198 LSB (0.245 before, the fast taps being 2 to 3 % stiffer), the slow warm-up common modes at ff_hot 3.6 and 6.9 mV (8.4 and 12.5 before), and slow mode's analog power at tt falls from 28.8 to 19.4 µW.
