# OTA1 flicker noise and random offset

## Cause

The first OTA1 (lvt pair 60/0.5, sinks of 8 × 1.5/1 a side, top sources of 2 × 2/1 a side) was sized for bandwidth and headroom; its noise and its mismatch were not run.

- **Noise.** `ota1_noise` (schematic, tt) on that cut gave 9.8 µV/√Hz at 1 Hz, 1.42 at 100 Hz, 0.54 at 1 kHz and 0.21 at 10 kHz, input-referred at the OTA, and 59.9 µV (fast) and 54.4 µV (slow) in the band referred to U, against the 20 µV of `noise-budget.md`: 99 % flicker. A `.noise` run at 100 Hz with each device's share put 92 % of it in the folding sinks, 3 % in the top sources, 3 % in the pair and 1.4 % in the NMOS cascodes.
- **Offset.** 30 fixed-seed samples of `ota1_mismatch` (schematic, tt) with the first cut's pair, on the longer sinks of attempt 9 below, gave σ = 3.6 mV referred to U. The threshold difference of the pair alone, read from the same 30 operating points, is 3.8 mV at U and correlates at −0.98 with the offset: the pair (2.9 mV of ΔVth at 30 µm²) is nearly the whole of it, and the rest is 0.8 mV.

A sink's flicker current at a fixed current and overdrive falls as 1/L², so the sinks need length at a fixed W/L. Its input-referred share goes as (gm_sink/gm_pair)², and the pair's gm is set by its 6 µA, so nothing else helps much.

## What was tried

Attempts 1 and 2 are device runs (one transistor at V_DS = 0.2 V, each corner); 3, 7 and 10 are `ota1_ac`, `ota1_noise` and `ota1_mismatch` on the schematic; 4 to 6, 8, 9 and 11 are the same decks run in a scratch copy with the OTA netlist edited by hand (tt, and ff_hot for 8, 9 and 11).

| attempt | change | figure (schematic) |
|---|---|---|
| 1 | sinks one 6/4 device a unit (W and L × 4) | Vgs at 1 µA and V_DS 0.2 V is 44 mV below the 1.5/1 vbn unit's at tt: the CMFB sets the output common mode vcmc − vbn above vcm (`cmfb-common-mode-offset.md`), so this is a 44 mV common-mode offset; not kept |
| 2 | sinks one 3/4 device a unit | Vgs within 4 mV of the unit at tt, 11 mV at ff_hot: too close to the common-mode budget; not kept |
| 3 | each sink unit 4 strings of 4 × 1.5/1 in series (a 6/4 of the unit's own bin) | Vgs within +2.1 to +4.2 mV of the unit at 1 µA and −1.5 to −2.0 mV at 0.25 µA over the four corners; flicker current 1/16 of a unit's; in-band noise 18.6 µV at tt; phase margin 55.9° fast, 53.4° slow at tt (from 70°) |
| 4 | attempt 3, pair in 10 fingers | +1.7°: the shared drains halve the pair's junction on the folding node |
| 5 | attempt 3, NMOS cascode 2/0.5 or 8/0.5 or 4/0.25 | −3.5° to +1°: the cascode is in weak inversion, its gm is set by its 2 µA |
| 6 | attempt 3, folding branches 3 µA (9 sink units, 3 top units) | +3.8°, noise +5 % |
| 7 | attempt 4 with 50 fF across the outputs | 64.6° fast and 61.1° slow at tt, 60.9° at ff_hot slow (with 75 fF and the top sources of attempt 9, 63.3°; the loop crossover in phi2d fell to 4.81 MHz at tt): the margin was lost in the idle state, where β is near 1 and the loop crosses over near 50 MHz |
| 8 | attempt 7, pair 60/0.75 and 60/1 | in-band noise unchanged: the pair's flicker falls but so does its gm, and the sinks' share grows |
| 9 | attempt 7, top sources 3 strings of 3 × 2/1 a unit | top sources' share 8.9 % to about 4 % at ff_hot slow, 19.66 to 19.3 µV |
| 10 | attempt 9, pair 60/1.5 | offset σ 2.34 mV at tt and 2.35 at ss_cold (30 samples); phase margin 66.1° at worst (ff_hot slow), 4° up (larger Cgs, lower β); in-band noise 19.83 µV at ff_hot fast, the pair's gm lower |
| 11 | attempt 10, pair 90/1.5 | the pair's gm back up against the other devices' noise, its area up for offset; the run in a scratch copy at ff_hot gave 0.6 µV less in-band noise and 1.9° more margin than attempt 10 |

The long sinks load the folding node with four drains a unit and the pole there (the cascode gives it 40 µS at 2 µA) moved down into the idle state's crossover. The cascode's gm is fixed by its current in weak inversion, so the fold pole was left where it is and the crossover in the light states was brought down instead, by a 50 fF capacitor across the outputs and the pair's larger gate (attempts 10 and 11). In the integrating state, where the load is already 0.36 pF a side and Ci, this costs about 15 % of the loop crossover.

## Sizes

| device | size | reason |
|---|---|---|
| pair | lvt 90/1.5 in 10 fingers | 135 µm² for the random offset, width for gm against the other devices' noise; 10 fingers for the folding node; source 1.10 V at ss_cold with the tail keeping 0.52 V |
| sinks | 8 units a side, each 4 strings of 4 × `nfet_01v8` 1.5/1 in series | a 6/4 at the vbn unit's Vgs; flicker current 1/16 of a 1.5/1 unit's |
| top sources | 2 units a side, each 3 strings of 3 × `pfet_01v8` 2/1 in series | a 6/3 at the vbp unit's Vsg; flicker 1/9 |
| cascodes | 4/0.5 NMOS and PMOS | unchanged |
| Cc | 50 fF MIM across the outputs | 60° in the idle state with the loaded folding node |

The currents are unchanged (12 µA tail, 2 µA folding branches, 16 µA from the supply in fast mode, 4 µA in slow), so the power is as before.

The schematic first drew every unit as its own instance, 310 transistors in all, which made OTA1 the largest block in every bench that holds it. It now draws each position of a series string once with the kit's `mult` (each of the four sink positions 32 times a side, each of the three top-source positions 6 times, the tail 12 times), so the strings share their series nodes, 21 transistors in all. This is the same circuit for the simulator: `ota1_startup` at tt read the same common-mode error to seven digits (1.0345040 mV fast, rail 0), `ota1_noise` the same 17.7 / 18.0 µV. The kit's mismatch divides each draw by √(W·L·mult), so a position's draw has the spread of the mean of its 32 units; 30 samples of `ota1_mismatch` at tt gave σ = 1.87 mV at U, against 1.95 mV with separate units. The pair and the two sides stay separate instances, as they are the devices that must match.

## Figures

Schematic, `signoff sim signoff/thumod.toml BENCH --corner ...`:

| figure | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| in-band noise at U, fast / slow, µV | ≤ 20 | 17.7 / 18.0 | 16.9 / 17.2 | 17.7 / 17.5 | 18.9 / 19.0 | `ota1_noise` |
| random offset at U, σ of 30 samples, mV | ≤ 3 | 1.95 | 1.96 | | | `ota1_mismatch` |
| phase margin, fast / slow, ° | ≥ 60 | 69.6 / 68.4 | 70.0 / 68.9 | 69.7 / 68.3 | 69.1 / 67.9 | `ota1_ac` |
| unity-gain frequency, fast, MHz | ≥ 5 | 12.0 | 11.5 | 9.9 | 12.0 | `ota1_ac` |
| loop crossover in phi2d, fast, MHz | | 4.41 | 4.36 | 3.73 | 4.24 | `ota1_ac` |
| DC gain, fast, dB | | 74.3 | 75.4 | 75.1 | 72.7 | `ota1_ac` |
| systematic offset, mV | ≤ 3 | 0.006 | 0.004 | 0.004 | 0.009 | `ota1_ac` |

For comparison, the first cut gave 59.9 / 54.4 µV, 70.3°, a 5.30 MHz loop crossover and 65.3 dB at tt, and its pair gave σ = 3.6 mV at U (attempt 9, tt). The integrating state now crosses over about 17 % lower; see `ota1-bandwidth.md` for the step it leaves.

## The idle state's unity-gain frequency

The first `ota1_ac` run of attempt 11 failed at ff_hot: the bench measured a unity-gain frequency in every state and load, and in the idle state with the next stage off the differential gain from the probe to the outputs dips to 1.07 near 56 MHz and rises again above it, as the larger pair's gate capacitance feeds the probe through to the outputs. The measure found no crossing and voided the run. That figure entered nothing (the row takes the lowest unity-gain frequency with the next stage on), so the bench now reads the unity-gain frequency only with the load on and the phase margin in every state; the phase margin in that state was 69.1° in the failed run. The rerun at ff_hot with the bench so changed gives the figures in the table above.


## Common mode after the warm-up

The long sinks put 256 gates of 1.5/1 on vcmc, about 1.3 pF, where the first cut had 16. The switched-capacitor CMFB (50 fF sense, 100 fF refresh caps) moves vcmc by charge sharing each frame, so from a start at a rail the output common mode now converges over more frames. `ota1_startup` (schematic) still meets its row at 30 frames (7.4 mV at tt, 4.2 mV at ss_cold), but at the end of the four warm-up frames the error is 0.8 V at tt with the outputs starting at vss (0.18 V at ss_cold), and it is within 20 mV only after 10 to 12 frames at tt (6 to 9 at ss_cold). The same deck at tt (fast, outputs from vss) with the first cut's OTA1, in a scratch copy, left 17 mV at the end of the warm-up and settled in 5 frames. That start-up ran the first cut's reset, with no refresh while reset is held. Since the CMFB refreshes every clock through reset (reset-common-mode.md), the outputs reach their common mode before the release, and every start-up and warm-up row is met with the CMFB's caps unchanged (README, CI). Scaling those caps with the sink gate would speed the CMFB after a disturbance during conversion; it has not been done.

## int1_step at ff_hot

The CI run of this revision read `int1_equal_steps` 2.61 mV at ff_hot (limit 2 mV): the first step after `rsti` fell was 4 % short (−67.2 mV against −70 mV), the second within 0.3 %. The same bench with the first cut's OTA1 read 0.057 mV at ff_hot. The new OTA1's common mode settles more slowly (1.3 pF of sink gates on vcmc), and `int1_step` still ran the first cut's reset, with no CMFB refresh while reset is held. The bench now refreshes the CMFB every clock through reset, as the logic does (cma with the clock high, cmb with it low): 0.014 mV at tt, 0.0068 at ss_cold, 0.0065 at ss_hot and 0.022 at ff_hot (`signoff sim`, schematic), and the planted fault `dac_top_plates_unreset` still reads 175 mV at ff_hot. The CMFB's caps are still those sized for the first cut's 16 gates; the modulator, which refreshes through reset, meets its warm-up rows with them.
