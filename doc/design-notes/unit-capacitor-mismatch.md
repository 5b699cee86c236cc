# Unit capacitor mismatch budget

The feedback DAC, Cs and Ci are built of one 22.2 fF unit (cap_mim_m3_1, 3.18 × 3.18 µm), the adder of a 20 fF unit (3 × 3 µm). The kit's MIM mismatch model gives each instance a relative error of σ = 0.47 % / √(area in µm²), drawn area plus the model's 0.15 µm edge allowance: 0.141 % for the DAC unit and 0.149 % for the adder unit. `unit_cap_mismatch` draws every unit as its own instance (15 DAC units, 16 adder units), measures each one's capacitance with a 1 MHz `.ac`, and prints the error of the first unit against the mean of its array; the row takes the sigma over 30 fixed-seed samples.

| figure | limit | schematic, tt, 30 samples |
|---|---|---|
| `dac_unit_error_pct` σ | 0.5 % | 0.159 % |
| `adder_unit_error_pct` σ | 0.75 % | 0.144 % |

Like every sampled row, these run at the typical corner; the kit's MIM mismatch term does not depend on the corner.

## DAC unit: first-order shaped by data-weighted averaging

With data-weighted averaging the DAC error is the first difference of the running sum of unit errors along the pointer. For N = 15 units of relative error σ_u and a unit step V_u = 80 mV (at 1.8 V), that running sum is a bridge whose mean power is N · σ_u² · V_u² / 6, and the (1 − z⁻¹) shaping leaves π² / (3 · OSR³) = 2.6 · 10⁻⁵ of it in the band at OSR 50. Against a full-scale sine (0.18 V²):

    SNR_mismatch = 0.18 / (2.6e-5 · 15 · σ_u² · 0.0064 / 6) = 102 dB at σ_u = 0.5 %

The dynamic range asks for 81 dB, so the noise floor allowed is −81 dBFS; a mismatch floor under −100 dBFS adds less than 0.05 dB to it. σ_u = 0.5 % meets that with 2 dB to spare for the tones that a white-noise estimate of data-weighted averaging leaves out. The kit's 0.14 % (the figure the architecture assumed) sits 11 dB further down.

## Adder unit: errors at the quantizer, second-order shaped

An adder unit error moves the weights of U, X1 and X2 and the SAR thresholds, all of which act at the quantizer input, where the loop shapes them like quantization noise (second order). They matter for the loop only through the size of the threshold and weight errors against the loop's code budget (`loop_code_error`, 0.25 LSB). The largest term is the weight of U, carried on 4 units, on a full-scale U of ±7.5 LSB: 7.5 · σ_u / √4 = 3.75 σ_u LSB; the X1 weight (8 units) and the 4 and 2 LSB thresholds add about 1.4 σ_u each, so σ_Y ≈ 4.3 σ_u LSB. Keeping 3σ_Y to 0.1 LSB, which leaves 0.15 LSB of the code budget to kickback and reference settling, gives σ_u ≤ 0.78 %; the row takes 0.75 %.
