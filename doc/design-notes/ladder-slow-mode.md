# Reference ladder sized by mode

The ladder of vcm-loading.md (90 units of 3.3 kΩ, res_high_po 1.4 × 13 µm) drew 6.07 µA, 10.9 µW at tt, in both modes: a third of slow mode's analog power. Its resistance was cut fourfold because the SAR moves pulled vrefp − vrefn down through the taps at ss_cold (quantizer-upper-thresholds.md, held by `loop_code_error` and `loop_large_code_error`, 0.25 LSB). In slow mode every phase is four times longer, so a ladder of four times the resistance settles its taps as far in each phase and draws a quarter of the current.

## Circuit

`ref_ladder` is now two ladders of 90 units with their taps at the same units (vcmi 28, vrefn 41, vcm 45, vrefp 49):

- the slow ladder, res_high_po 0.35 × 13 µm (13.9 kΩ a unit at tt), always on;
- the fast ladder, res_high_po 0.75 × 13 µm (6.1 kΩ; 1.1 µm, 4.2 kΩ, before the change at the end of this note), joined to vdd, vss and the four taps by switches when `en` = nand(`slow`, `rsti_b`) is high: in fast mode, and in either mode while the integrators are held in reset and warm-up.

Each ladder is uniform, so each divides vdd in the same ratios whatever its sheet resistance does over process and temperature, and the two in parallel keep those ratios. The switches must open the fast ladder at its taps as well as at its ends: with only its ends open, its middle sections would lie across the slow ladder's and pull vrefp and vrefn together.

Sizes:

- **Fast ladder 0.75 µm wide.** First drawn 1.1 µm wide: the two in parallel gave 3.22 kΩ a unit at tt and 3.17 kΩ at ss (the single ladder: 3.30 and 3.27 kΩ), 2 to 3 % stiffer than before, so that the tap switches' resistance left the fast taps no softer than the single ladder's. At 0.75 µm they give 4.25 kΩ at tt and 4.12 kΩ at ss (below).
- **Tap switches, lvt NMOS 20/0.15 µm.** The taps sit at 0.5 to 1 V; at ss_cold, 1.62 V, vrefp is at 0.88 V with the body at vss, and a 2/0.15 µm switch measured 38 kΩ there (operating point, gds), 40 % of the fast ladder's own 92 kΩ at that tap. At 20 µm it is 2.1 kΩ (beside 133 kΩ of fast ladder at 0.75 µm). When open (slow conversion) its gate is at vss and both sides sit at 0.5 to 1 V, so Vgs is below −0.5 V.
- **End switches, PMOS 40/0.15 and NMOS 16/0.15 µm.** They carry the fast ladder's 4.8 µA, and their drop is a ratio error of the fast ladder alone, which the tap switches then share with the slow one. At 20/0.15 and 8/0.15 µm vrefp − vrefn was 0.07 % short of its ratio at ss_cold; at the sizes kept, 0.035 % at ss_cold and 0.03 % at tt, and vcm within 0.1 mV of VDD/2 (operating points of the ladder alone).
- **The enable** is a minimum NAND and inverter: the switches' gates are static within a mode.

Power-up is unchanged in either mode: the fast ladder is on while `rsti` is high, so the DC benches' six microseconds of reset (`t_release`, benches/modulator_stimulus.inc) still charge the plates that reset holds on vcm and vcmi through the fast taps, and no bench timing had to change. At the end of warm-up in slow mode the fast ladder leaves; the taps do not move, since both ladders hold the same ratios, and only the tap switches' channel charge (about 15 fC each at 20/0.15 µm) lands on picofarads of decoupling.

## Why fast mode first kept its resistance

The large-input run at ss_cold reads 0.245 LSB against the 0.25 of `loop_large_code_error` (CI run of 58fb33c), so fast mode has no margin for a softer ladder. The droop that row sees is mostly a DC shift: at large codes every move of a frame draws charge the same way, and the average of that charge over the frame flows through the tap's resistance whatever its decoupling (quantizer-upper-thresholds.md saw vrefp − vrefn 5 to 9 % low in the first conversions and recover only over several frames). More MIM would smooth the ripple within a frame but not that shift, so a higher resistance would need a lower resistance elsewhere or a buffer. Each trial costs a 20-minute `modulator_fast` run at ss_cold; none was made here.

## Figures (schematic of the ladder, this branch before merge)

Operating points of the ladder alone, tt, 1.8 V:

| | before | fast mode | slow mode (after warm-up) |
|---|---|---|---|
| current | 6.07 µA | 6.21 µA | 1.44 µA |
| power | 10.9 µW | 11.2 µW | 2.6 µW |
| vrefp − vrefn | 160.0 mV | 159.95 mV | 160.0 mV |

The benches run with this ladder, with OTA2 at half its current beside it, and the power that each change saved are listed in ota2-current.md. In short: `loop_large_code_error` at ss_cold reads 0.198 LSB (0.245 before, the fast taps being 2 to 3 % stiffer), the slow warm-up common modes at ff_hot 3.6 and 6.9 mV (8.4 and 12.5 before), and slow mode's analog power at tt falls from 28.8 to 19.4 µW.

## Fast ladder at 0.75 µm

With the two ladders in place `loop_large_code_error` read 0.198 LSB at ss_cold, so the fast ladder's units were narrowed from 1.1 to 0.75 µm (doc/attempts/power_fast/attempt-3.md). A hand estimate from the decoupling explains why the row hardly moves: a SAR move steps vrefp − vrefn by its charge over the 4.6 pF between them, and the taps recover it with a time constant of 107 ns at 3.2 kΩ a unit and 143 ns at 4.25 kΩ, so 56 % and 65 % of the step are left at the strobe 62.5 ns later, a few hundredths of an LSB on the upper thresholds either way. By that estimate most of the row's 0.2 LSB is not the ladder's. Doubling the capacitance across vrefp and vrefn, run beside it at ss_cold, moved no row and was not kept. The tap and end switches keep their sizes: the tap switches sit beside 133 kΩ of fast ladder at vrefp instead of 92 kΩ, and the end switches carry 3.3 µA instead of 4.8 µA.

Operating points of the ladder alone, fast mode (schematic, this branch before merge):

| | 1.1 µm, tt | 0.75 µm, tt | 1.1 µm, ss_cold | 0.75 µm, ss_cold |
|---|---|---|---|---|
| current | 6.21 µA | 4.71 µA | 5.75 µA | 4.37 µA |
| vrefp − vrefn | 159.95 mV | 159.97 mV | 143.95 mV | 143.97 mV |

Benches run with it, one `signoff sim` run each, schematic but the drawn core (extracted), this branch before merge:

| bench | corner | figure | 1.1 µm (main at e363658) | 0.75 µm | limit |
|---|---|---|---|---|---|
| `modulator_fast` | ss_cold | loop_code_error, loop_large_code_error | 0.101, 0.198 LSB | 0.1005, 0.197 LSB | ≤ 0.25 LSB |
| `modulator_fast` | ss_cold | vcm error | 1.55 mV | 1.68 mV | ≤ 10 mV |
| `modulator_fast` | ss_hot | loop_code_error, loop_large_code_error | 0.104, 0.183 LSB | 0.1035, 0.1823 LSB | ≤ 0.25 LSB |
| `modulator_fast` | ss_hot | vcm error | 1.79 mV | 1.98 mV | ≤ 10 mV |
| `modulator_fast` | tt | loop_code_error, loop_large_code_error | 0, 0.143 LSB | 0, 0.1417 LSB | ≤ 0.25 LSB |
| `modulator_fast` | tt | vcm error | 1.83 mV | 1.98 mV | ≤ 10 mV |
| `modulator_fast` | ff_hot | loop_code_error, loop_large_code_error | 0.062, 0.132 LSB | 0.0615, 0.1308 LSB | ≤ 0.25 LSB |
| `modulator_fast` | ff_hot | vcm error | 2.60 mV | 2.70 mV | ≤ 10 mV |
| `modulator_slow_warmup` | ff_hot | OTA1, OTA2 common mode after warm-up | 3.62, 6.89 mV | 3.57, 7.04 mV | ≤ 20 mV |
| `quantizer_levels` | tt, ss_cold | code errors (pending row); worst threshold error | 4, 5; 0.050, 0.118 LSB | 4, 5; 0.057, 0.129 LSB | 0 (out of reach, pending) |
| `model` | ss_cold | SNDR fast, slow; DR fast | 79.96, 80.25; 82.93 dB | 79.94, 80.24; 82.94 dB | ≥ 76; ≥ 81 dB |

The other rows of these runs (DC error, X1 and X2 steps, common modes after warm-up) are in the attempt's record, all met.

Saving: `power` at tt gives 60.56 µW of analog power in fast mode (63.28 µW at 1.1 µm), 2.72 µW less, the ladder's own 8.47 µW against 11.18 µW; slow mode is unchanged at 19.37 µW.
