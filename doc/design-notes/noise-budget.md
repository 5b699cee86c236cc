# Noise budget

The specification asks 76 dB SNDR at −3 dBFS in each mode. Every noise figure of a clocked circuit here is an estimate from `.noise` in one switch state, not a measurement of the clocked circuit; the model will carry the full record.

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

FIGURES
