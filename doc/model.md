# Real-number model

The model is the conversion logic as written (`rtl/thumod_ctrl.sv`) around a real-number loop (`model/thumod_analog.sv`), built by Verilator (`make model`) with the bench's clock, reset and input in `model/thumod_model.sv`. The loop moves on the control nets' edges, so the frame, the SAR, the thermometer code and the DWA pointer are the product's own. Its parameters come from the block benches at the same corner, run by the command benches `model` and `model_agreement` through `benches/model_params.tcl`; nothing is typed in from an earlier run.

## What it computes

Every signal is differential, in volts. At e3 the input U and the integrator outputs are sampled, and the quantizer input is

    Y = (1 + εU) U + 2 (1 + εX1) X1 + (1 + εX2) X2

with the adder's sub-array errors ε of one mismatch sample. At each strobe the comparator decides whether Y, in LSB of 80 mV · VDD/1.8, lies above the threshold that the moved sub-arrays set; the 15 thresholds are where `quantizer_levels` finds them at that corner, and the comparator adds its offset (one fixed-seed mismatch sample of `comparator_offset`) and a Gaussian noise a decision, both referred to Y by the quantizer's gain (`gain_mv_per_lsb`).

At e14 the DAC takes the selection of `dac_up`/`dac_dn`, each element contributing ±VDD/45 (1 + εi) to U, with εi the element's error in one mismatch sample of `unit_caps_sample`. The integrators then transfer charge:

    X1 ← p1 X1 + g1 (U + nU − V + (Cs + Cdac)/Cs · (vos1 + vn1))      (settles from e14 to e16)
    X2 ← p2 X2 + g2 (X1 + vos2 + vn2)                                 (settles from e5 to e15)

where the OTA of DC gain A leaves the pole p = Ci(1 + 1/A) / (Ci(1 + 1/A) + Ctot/A) and the gain g = Cs / (Ci(1 + 1/A) + Ctot/A), and each step settles with the time constant 1/(2π fc) of the loop-gain crossover `ota_ac` measures in the integrating state, after slewing at the rate `ota_slew` measures. Reset shorts both integrators; the four warm-up frames run as the logic runs them.

## Noise (estimates from `.noise`)

| term | from | how the model carries it |
|---|---|---|
| kT/C of the φ1 sample | `sampling_noise` | white, one Gaussian sample a frame at U |
| OTA1 wideband noise folded by the sampling, with the φ2 kT/C | `ota1_noise` (`sampled_uv`) | white a frame, its 1/OSR share in band equal to the bench's figure |
| OTA1 thermal and flicker noise in band | `ota1_noise` (spots, `inband_uv`) | thermal floor from a fit to the spots, 1/f density set so that the in-band integral from 1 Hz equals `inband_uv`; a sum of first-order sections two a decade apart from 1 Hz |
| OTA2 | `ota2_noise` | thermal and 1/f fitted to its spots, at X1 |
| comparator | `comparator_noise` | Gaussian a decision |

ngspice has no periodic noise analysis and its devices are silent in transient, so every one of these is an estimate from `.noise` at one operating point, as [noise-budget.md](design-notes/noise-budget.md) explains. Note that a 65536-frame record sees nothing below about 100 Hz, where half of a 1/f noise's in-band power from 1 Hz lies; the benches' in-band figures count it, the SNDR does not.

## Runs

| bench | what it runs | figures |
|---|---|---|
| `model` | the full parameter set, then a 470 Hz tone at −3 dBFS (0 dBFS is 1.2 Vppd whatever the supply) in each mode, 65536 codes after 256 frames; the same tone through the ideal loop; an amplitude sweep from −80 to −1 dBFS in fast mode | `sndr_fast_db`, `sndr_slow_db`, `dr_fast_db`, the noise budget terms |
| `model_agreement` | `benches/model_agreement.sp` (the fast DC run, +150 mV, twelve conversions from reset) on the transistors, and beside it the fast-mode parameters without noise or mismatch, then the model on the same input | `mean_code_error_lsb` on codes 3 to 12 |

SNDR and DR are measured by `meas/spectrum.tcl`: a 7-term Blackman-Harris window, a radix-2 FFT, the tone's lobe of ±7 bins, the band from the eighth bin to fs/100, harmonics counted as distortion. DR is minus the input at which the noise-limited part of the sweep reaches 0 dB SNDR.

## What it leaves out

The OTA outputs have no swing limit in the model (at −3 dBFS X1 stays within ±80 mV, far inside the stage's swing); the adder's thresholds carry no mismatch beyond the comparator's; the input source impedance and the bootstrapped switch's charge are not modelled; the references follow VDD exactly.
