# thumod datasheet

thumod is a second-order feed-forward sigma-delta modulator for EMG and ECG sensing on SKY130 (sky130A, 1.8 V devices). Two switched-capacitor integrators feed a 4-bit SAR quantizer whose capacitor array also forms the feed-forward sum Y = U + 2·X1 + X2, and a 15-element DAC selected by data-weighted averaging closes the loop. It converts a 10 kHz band at 1 MS/s from an 8 MHz clock (fast mode) or a 2.5 kHz band at 250 kS/s from 2 MHz with every bias current divided by four (slow mode), at OSR 50 in both. The output is the 4-bit code with a `valid` strobe a frame, for a decimation filter that follows.

Every figure below names its source: **model** (the real-number model of [model.md](model.md), with its parameters from the block benches at the same corner), **schematic** (ngspice on the xschem leaves), or **extracted core** (the same with the drawn comparator, adder array and bootstrapped switches extracted by Magic, capacitance only). Figures come from the sign-off run of commit 058da5e (`signoff run signoff/thumod.toml` in `.ci/run`, clean clone, 8 cores), at the four corners of the specification: tt (1.8 V, 27 °C); ss_cold (1.62 V, 0 °C); ss_hot (1.62 V, 85 °C); ff_hot (1.98 V, 85 °C). Noise figures are estimates from `.noise`, since ngspice has no periodic noise analysis.

## Main figures

| figure | condition | typical (tt) | worst | at | limit | source |
|---|---|---|---|---|---|---|
| SNDR, fast mode | 470 Hz, −3 dBFS, 10 kHz band | 79.48 dB | 78.75 dB | ff_hot | ≥ 76 dB | model |
| SNDR, slow mode | 470 Hz, −3 dBFS, 2.5 kHz band | 79.75 dB | 78.76 dB | ff_hot | ≥ 76 dB | model |
| dynamic range, fast mode | amplitude sweep, 470 Hz | 82.46 dB | 81.56 dB | ff_hot | ≥ 81 dB (stretch) | model |
| DC error, fast mode | +150 mV, mean of codes 3 to 12 from reset | 0.50 %FS | 1.83 %FS | ff_hot | ≤ 3 %FS | extracted core |
| model against transistors | the same DC run, mean code | 0.00 LSB | 0.10 LSB | ss_cold, ff_hot | ≤ 0.3 LSB | model and extracted core |
| power, fast mode | total, 1.8 V | 94.1 µW | | tt | ≤ 120 µW | extracted core and drivers, routed logic in OpenSTA |
| power, slow mode | total, 1.8 V | 27.9 µW | | tt | ≤ 40 µW | extracted core and drivers, routed logic in OpenSTA |
| Schreier FoM, fast and slow mode | SNDR + 10 log10(BW / P), both at tt | 159.8, 159.3 dB | | tt | | model and power |
| comparator offset | σ of 30 fixed-seed samples, untrimmed | 3.65 mV | | tt | ≤ 8 mV | extracted core |
| OTA1 unity-gain bandwidth | fast mode, loaded by Cs2 and the adder array | 10.98 MHz | 9.09 MHz | ss_hot | ≥ 5 MHz | schematic OTA, extracted adder |
| OTA2 unity-gain bandwidth | fast mode, loaded by the adder array | 10.68 MHz | 8.76 MHz | ss_hot | ≥ 5 MHz | schematic OTA, extracted adder |

Full scale is 1.2 Vppd at 1.8 V and ratiometric to VDD, because the DAC switches between the rails (1.08 Vppd at 1.62 V, 1.32 Vppd at 1.98 V). The SNDR rows hold the input at −3 dBFS of the nominal 1.2 Vppd, 0.425 V peak, at every supply, so the tone reads −2.1 dBFS of the converter's own full scale at 1.62 V and −3.8 dBFS at 1.98 V.

## Operating modes

| item | fast mode | slow mode |
|---|---|---|
| `slow` | 0 | 1 |
| clock `clk` | 8 MHz, 50 % duty | 2 MHz, 50 % duty |
| conversion rate | 1 MS/s, 8 clocks a frame | 250 kS/s |
| signal band (OSR 50) | 10 kHz | 2.5 kHz |
| bias | 1 µA into `ibias`, internal currents × 1 | × 1/4 |
| supply, temperature | 1.62 to 1.98 V, 0 to 85 °C | same |

## Output spectrum

![output spectra](datasheet_spectrum.png)

A 470 Hz tone at −3 dBFS in each mode at tt, 65536 codes, 7-term Blackman-Harris window, each bin's power in dBFS (the tone's power is spread over the window's main lobe, so its highest bin reads about 4 dB below its level), drawn by `meas/plots.tcl` from the model runs of 058da5e. The noise floor rises 40 dB a decade out of the band, as the second-order NTF (1 − z⁻¹)² shapes the quantization error, and in the band the first integrator's input-referred noise dominates, white above a few hundred hertz and rising below with OTA1's flicker noise. The ideal loop at the same tone reaches 94.4 dB (fast) and 94.5 dB (slow) at tt.

## SNDR against input amplitude

![SNDR against amplitude](datasheet_sndr_amplitude.png)

Fast mode, every corner, model. The dashed line is the stretch goal's 81 dB of dynamic range. DR is minus the input at which the noise-limited part of each curve reaches 0 dB SNDR.

SNDR and DR come from the model, the comparison from the model and the extracted-core transistor run, the DC error (fast mode, +150 mV, against the nominal full scale) from the extracted-core transistor run of `modulator_fast`.

| corner | SNDR fast, dB | SNDR slow, dB | DR fast, dB | model against transistors, LSB | DC error, %FS |
|---|---|---|---|---|---|
| tt | 79.48 | 79.75 | 82.46 | 0.0 | 0.50 |
| ss_cold | 79.93 | 80.31 | 82.96 | 0.1 | 1.50 |
| ss_hot | 79.17 | 79.17 | 81.87 | 0.0 | 1.50 |
| ff_hot | 78.75 | 78.76 | 81.56 | 0.1 | 1.83 |

## Noise budget (estimate)

In-band noise at the input U, µV rms, at tt and at ff_hot, the corner of the lowest SNDR. The terms come from the `.noise` benches as [design-notes/noise-budget.md](design-notes/noise-budget.md) describes; quantization is the ideal loop's in-band error at the same tone. The sum is the terms added in power; the model's figure is what its spectrum reads in the band with the tone taken out, noise and distortion, with every term and the loop's own errors acting together.

| term | tt fast | tt slow | ff_hot fast | ff_hot slow |
|---|---|---|---|---|
| kT/C of the φ1 sample | 13.7 | 13.7 | 16.4 | 16.4 |
| OTA1 wideband noise folded by the sampling, with the φ2 kT/C | 23.0 | 22.6 | 25.0 | 24.5 |
| OTA1 in band, thermal and flicker, from 1 Hz | 17.7 | 18.0 | 18.9 | 19.0 |
| OTA2 in band, through the first integrator | 1.6 | 1.3 | 1.7 | 1.4 |
| quantization (ideal loop) | 5.7 | 5.6 | 6.4 | 5.6 |
| sum of the terms | 32.6 | 32.5 | 36.0 | 35.5 |
| model, measured in its spectrum | 31.9 | 30.9 | 34.7 | 34.7 |

The model reads 0.7 to 1.5 µV below the sum because the benches integrate the flicker noise from 1 Hz, and a 65536-frame record sees nothing below about 100 Hz. A −3 dBFS tone carries 0.0902 V² against these 30 to 35 µV, which is the 79 to 80 dB of SNDR; the ideal loop would give about 94 dB.

## Power

![power by block](datasheet_power.png)

Each block's supply on its own branch of the power bench (`power`, tt, 1.8 V, 27 °C, two frames after warm-up with +150 mV in, the logic in d_cosim for the analog run), CI run of 058da5e. The analog blocks are ngspice figures on the schematic with the drawn core extracted and the switch drivers' kit cells extracted from the kit's layouts; the logic is the routed `thumod_ctrl` (the stock flow's netlist with its extracted parasitics) in OpenSTA at the tt liberty, with the activity of a gate-level run of that netlist at each mode's clock, a liberty-level estimate.

| block | fast mode | slow mode |
|---|---|---|
| OTA1 | 28.48 µW | 8.85 µW |
| OTA2 | 10.80 µW | 3.26 µW |
| bias mirror, with the 1 µA it sinks | 7.30 µW | 3.48 µW |
| reference ladder (by mode) | 8.48 µW | 2.59 µW |
| comparator | 1.40 µW | 0.35 µW |
| switch rails (the DAC's rail, the switches' n-wells) | 0.57 µW | 0.14 µW |
| bootstrapped input switches | 0.86 µW | 0.21 µW |
| switch drivers | 6.30 µW | 1.58 µW |
| analog part | 64.19 µW | 20.47 µW |
| logic, routed: clock network, registers and gates, the rest | 29.88 µW (7.00, 14.08, 8.80) | 7.47 µW (1.75, 3.52, 2.20) |
| total | 94.07 µW (limit 120) | 27.94 µW (limit 40) |

Schreier figure of merit, SNDR + 10 log10(BW / P), with the model's SNDR and this power, both at tt (`tclsh meas/fom.tcl` on the run's values): 159.8 dB in fast mode (79.48 dB, 10 kHz, 94.07 µW) and 159.3 dB in slow mode (79.75 dB, 2.5 kHz, 27.94 µW). For comparison, the paper that the loop follows ("A 22.4 µW 80 dB SNDR ΣΔ Modulator with Passive Analog Adder and SAR Quantizer for EMG Application") comes to 166.5 dB by the same formula.

Slow mode meets the aim of about a third of margin under its limit (27.9 µW against the 28 µW aimed at); fast mode does not (94.1 µW against 85 µW), after three recorded attempts (doc/attempts/power_fast/): the logic designed for power and costed as routed (78.6 to 29.9 µW), the references sized by mode and OTA2 at half its current, and the fast ladder narrowed by a quarter. OTA2's current has since gone back to its 4 µA tail (3.6 µW more in fast mode, 1.1 µW in slow), since at half current it missed its bandwidth row on the drawn adder array (design-notes/ota2-drawn-load.md). The logic's clock-gated registers and its clock trees are in doc/design-notes/logic-power-routed.md, the ladder in ladder-slow-mode.md, what the thresholds' errors cost in threshold-error-cost.md.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.8 V ± 10 % |
| inp, inn | input | common mode VDD/2, 1.2 Vppd full scale at 1.8 V; the benches drive each side through 1 kΩ |
| ibias | input | 1 µA sunk by an internal diode-connected NMOS |
| clk | input | 8 or 2 MHz, 50 % duty; must run while `rst_n` is low |
| rst_n | input | asynchronous reset, active low; release taken at the third rising clock edge |
| slow | input | 0 fast mode, 1 slow mode |
| code[3:0] | output | code k stands for (k − 7.5) × 80 mV × VDD/1.8 differential at the input |
| valid | output | one clock high a frame |

## Input

Each side samples onto the first integrator's Cs (45 units of 22.2 fF, 1.0 pF) and the adder's U sub-array (4C, 4 × 20 fF), about 1.08 pF a side, through its bootstrapped switch. Cs's left plate is returned to vcm in φ2d (e14 to e16) and the adder's bottom plates in the hold phase, so every frame the source recharges 1.08 pF a side from vcm to the input: 0.32 pC a side at full scale (0.3 V from vcm), a mean input current of 0.32 µA a side at 1 MS/s (0.08 µA at 250 kS/s). To the source this is a switched-capacitor resistor to vcm of 1/(C·fs), about 0.93 MΩ a side in fast mode and 3.7 MΩ in slow mode (1.85 and 7.4 MΩ differential); the figures are arithmetic on the drawn capacitors, not a separate run.

The charge is taken in the tracking window from φ1's rise at e1 to the top plates' opening at e3, two half-clocks: 125 ns in fast mode and 500 ns in slow mode. Settled to 2⁻¹⁴ of the step (ln 2¹⁴ ≈ 9.7 time constants), the source resistance plus the switch's must stay under about 12 kΩ a side in fast mode and 48 kΩ in slow mode; incomplete settling with a linear source is a gain error, so this bound is conservative. Every transistor bench drives each side through 1 kΩ from an ideal source at VDD/2 plus half the differential input, and no bench has run a source of higher impedance.

What the bootstrapped switches draw after the sample is a separate figure: `bootstrap_input_charge`, the charge drawn from the input per frame after φ1 falls, worst side, at +0.3 and +0.6 V differential through 1 kΩ a side (row limit 0.05 pC; 0.0142 pC at worst on the extracted core, ff_hot, CI run of 058da5e). It is mostly the channel charge of the sampling switches turning off (doc/design-notes/bootstrap-turn-off.md): 0.0142 pC a frame at 1 MS/s is 14 nA, 14 µV across the benches' 1 kΩ.

## Timing

A frame is eight clocks, 16 edges e0 to e15 (e0 rising). The input is sampled at e3 on the bottom plates of Cs and the adder, the SAR decides at e7, e9, e11 and e13, and `code` and `valid` change at e14, so `code` is valid from the rising edge of `valid` to the next one, one frame, with a latency of 11 edges (5.5 clocks) from the sampling instant. After the release of `rst_n` four warm-up frames run with the integrators held, and the first `valid` follows the first conversion after them. The control nets and their edges are in [blocks.md](blocks.md).

## Layout of the quantizer core

![quantizer core layout](quantizer_core_layout.png)

The comparator (652 µm²), the common-centroid adder array (12 570 µm²) and the two bootstrapped switches (1 208 µm² each) are drawn in Magic (`make layout`) and pass DRC and LVS in `signoff run signoff/quantizer_core.toml`; the core cell places them but draws no wire between them yet (`core_wiring` in signoff/pending). The other blocks are schematic.

## How to run

```
make all                                                      # netlists, layout, logic, model
signoff sim signoff/thumod.toml model --corner tt             # SNDR, DR and the noise budget at tt
signoff sim signoff/thumod.toml model_agreement --corner tt   # the model against the transistors
signoff run signoff/thumod.toml                               # every row at every corner
make datasheet-plots RUN=build/signoff/thumod/spec LABEL="run of <commit>"
```

The plots need gnuplot (Debian's `gnuplot-nox`). In the CI run of 058da5e, eight simulations at once, a `model` run took about 6 minutes at a corner, most of it in the block benches that give the model its parameters, and `model_agreement` about 13 minutes, most of it in the transistor DC run (doc/design-notes/ci-runtime.md).

## Known limits

Two project rows are not met and stand in signoff/pending with three recorded attempts each: the quantizer core alone miscodes a few sweep points within 0.1 LSB of a threshold (`quantizer_codes`), and the bootstrapped switches see up to 2.06 V across a device pair at ff_hot (`bootstrap_stress`, limit 1.98 V). Fast-mode power is 94.1 µW against the 85 µW aimed at for a third of margin (the locked 120 µW is met), after three recorded attempts. Full scale follows the supply, 1.08 Vppd at 1.62 V against the specification's 1.2 Vppd, and the analog part, the references, the DAC and the logic share one supply pin, whose rejection is not yet measured. The extracted netlist lacks part of the bootstrapped switch's p-well junction capacitance. Each of these is listed in signoff/pending.
