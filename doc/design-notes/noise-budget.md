# Noise budget

The specification asks 76 dB SNDR at −3 dBFS in each mode. Every noise figure of a clocked circuit here is an estimate from `.noise` in one switch state, not a measurement of the clocked circuit; the model carries them over the full record ([model.md](../model.md)).

## What the band allows

Full scale is 1.2 Vppd, so −3 dBFS is a sine of 0.425 V peak, differential, and 0.0902 V² of power. 76 dB leaves 0.0902 / 10^7.6 = 2.26e-9 V² of noise and distortion in the band (10 kHz fast, 2.5 kHz slow), referred to the differential input U. The rows leave 3 dB of that to distortion and to what `.noise` does not see, so they share 1.13e-9 V².

## Fixed terms

**kT/C of the sampling network.** From `spice/integrator1.sp`: Cs = 45 and the DAC 15 units of 22.2 fF a side (0.999 pF and 0.333 pF at tt), and the MIM bottom plates face the driven nodes, so the summing-node side carries only Cs and the DAC. The top-plate node (Cs right plates with the DAC top plates) is sampled with Cs + Cdac on it in phi1 (reset to vcmi in phi1e) and again when phi2 opens, so each side leaves 2 kT (Cs + Cdac) of charge noise a frame, which is 2 kT (Cs + Cdac)/Cs² referred to its input. Both sides, at 85 °C (kT = 4.94e-21 J):

    4 kT (Cs + Cdac)/Cs² = 4 × 4.94e-21 × 1.333e-12 / (0.999e-12)² = 2.64e-8 V²

spread over half the frame rate, of which 1/OSR = 1/50 falls in the band: **5.3e-10 V²** (23 µV rms). The slow mode has the same OSR and the same capacitors, so the same term.

**Quantization.** The 4-bit quantizer's step is 1.2 V / 15 = 80 mV, so Δ²/12 = 5.33e-4 V², and an ideal second-order loop at OSR 50 leaves Δ²/12 · π⁴/(5 · OSR⁵) = **0.33e-10 V²** in the band.

## What is left for the OTAs

1.13e-9 − 5.3e-10 − 0.33e-10 = 5.7e-10 V². It is split as

| block | in-band noise at U, 1 Hz to the band edge | rms | row |
|---|---|---|---|
| OTA1 | ≤ 4e-10 V² | 20 µV | `ota1_noise` |
| OTA2 | ≤ 1e-10 V² | 10 µV | `ota2_noise` |

which leaves 0.7e-10 V² for the references and the bias. The numbers recomputed from the capacitors agree with the plan's (5.3e-10 and about 0.4e-10), so the split stands as planned.

## Referral factors

- **OTA1.** In phi2 the summing node takes Cs and the DAC from their phi1 levels, so an OTA input error vn moves (Cs + Cdac) vn into Ci against Cs U from the input: referred to U the noise is vn (Cs + Cdac)/Cs = 60/45 = 4/3 (×1.78 in power), for frequencies far below the frame rate. The integrator has no correlated double sampling, so the OTA's flicker noise passes at that factor.
- **OTA2.** In phi2b only Cs2 moves onto its summing node, so an OTA2 input error acts as an error vn at the second integrator's input, X1. Between X1 and U stands the first integrator, X1 = (Cs/Ci) z⁻¹/(1 − z⁻¹) U with Cs = Ci, so in the band (loop gain well above one) the error referred to U is vn |1 − e^(−j2πfT)| = vn · 2 sin(πfT), T one frame: −24 dB at the band edge in either mode and falling 20 dB a decade below it.

## What the benches count, and what they leave out

`ota1_noise` and `ota2_noise` run `.noise` of each OTA in its integrator, in its integrating state, with the DC levels of a clocked transient, and integrate the input-referred density from 1 Hz to the band edge with the factors above. That holds the in-band thermal and flicker noise of the OTA.

It leaves out the OTA's wideband thermal noise that the sampling folds into the band. `ota1_noise` prints an estimate of it as `sampled_uv`: the differential noise of OTA1's summing node in phi2d from the band edge to 1 GHz, sampled once a frame, referred to U by 4/3 and with 1/OSR of it in the band. That figure also holds the phi2 half of the switches' kT/C (2.6e-10 V², 16 µV), which the fixed term above already counts. See the figures below for what it leaves for the OTA itself.

## Figures

All from `signoff sim signoff/thumod.toml ota1_noise` and `ota2_noise` at the four corners, schematic, `.noise` estimates. In-band figures are referred to U, 1 Hz to the band edge; spot figures are input-referred at the OTA; the flicker share is the in-band power above a thermal floor read at 1 MHz.

| OTA1 | in band, µV | 1 Hz, nV/√Hz | 100 Hz | 1 kHz | 10 kHz | flicker share | sampled_uv |
|---|---|---|---|---|---|---|---|
| tt, fast | 17.7 | 2820 | 410 | 157 | 65 | 95 % | 23.0 |
| tt, slow | 18.0 | 3420 | 495 | 191 | 86 | 96 % | 22.6 |
| ss_cold, fast | 16.9 | 2730 | 393 | 150 | 62 | 95 % | 22.4 |
| ss_cold, slow | 17.2 | 3300 | 473 | 182 | 80 | 97 % | 21.8 |
| ss_hot, fast | 17.7 | 2830 | 407 | 156 | 67 | 93 % | 25.6 |
| ss_hot, slow | 17.5 | 3340 | 478 | 187 | 88 | 95 % | 25.0 |
| ff_hot, fast | 18.9 | 2930 | 436 | 167 | 71 | 93 % | 25.0 |
| ff_hot, slow | 19.0 | 3530 | 520 | 203 | 94 | 96 % | 24.5 |

| OTA2 | in band, µV | 1 Hz, nV/√Hz | 100 Hz | 1 kHz | 10 kHz | flicker share |
|---|---|---|---|---|---|---|
| tt, fast | 1.59 | 16900 | 2570 | 972 | 372 | 97 % |
| tt, slow | 1.35 | 18200 | 2750 | 1040 | 404 | 98 % |
| ss_cold, fast | 1.55 | 16700 | 2510 | 951 | 364 | 97 % |
| ss_cold, slow | 1.31 | 17900 | 2680 | 1020 | 393 | 99 % |
| ss_hot, fast | 1.61 | 17200 | 2600 | 983 | 378 | 96 % |
| ss_hot, slow | 1.40 | 19100 | 2850 | 1080 | 423 | 98 % |
| ff_hot, fast | 1.66 | 17300 | 2690 | 1020 | 390 | 96 % |
| ff_hot, slow | 1.43 | 19100 | 2930 | 1110 | 433 | 98 % |

Both rows are met at every corner and in both modes: OTA1 at 19.0 µV worst (ff_hot, slow) against 20, OTA2 at 1.66 µV (ff_hot, fast) against 10. OTA2's flicker is large at its input but the first integrator takes 24 dB or more off it in the band.

**The folded thermal noise.** `sampled_uv` is 22 to 26 µV over the corners (5.0e-10 to 6.5e-10 V²). Taking the phi2 half of kT/C (2.6e-10 V²) out leaves about 2.4e-10 to 3.9e-10 V² for OTA1's own wideband noise folded into the band, which the split above did not count. Added up at the worst corner (ss_hot, fast): kT/C 5.3e-10, OTA1 folded 3.9e-10, OTA1 in band 3.1e-10, quantization 0.33e-10, OTA2 0.03e-10, in all 1.27e-9 V², that is 78.5 dB at −3 dBFS (ff_hot fast gives the same). So 76 dB holds on these estimates with 2.5 dB to spare, not the 3 dB the rows were to leave: the 1.13e-9 V² that the rows share is exceeded by about 1.4e-10 V² once the folded term is in. The rows stand as the split set them. The model now carries the folded term and the phi1 kT/C, which `sampling_noise` measures by `.noise` on the sampling network (about 97 µV rms a frame at U at tt, 14 µV in band, where the hand figure above gave 16 µV); the datasheet's noise budget lists every term at each corner beside the noise that the model's spectrum shows.

