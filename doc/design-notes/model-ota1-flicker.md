# Model: OTA1's flicker noise

## The fit read low

The model first took OTA1's input noise as a thermal floor W plus a 1/f part F²/f, fitted by `benches/model_params.tcl` to the spot densities that `ota1_noise` prints from 1 Hz to 1 MHz. The kit's flicker falls slower than 1/f, so the fitted spectrum, integrated from 1 Hz to the band edge and referred to U by (Cs + Cdac)/Cs, gave 14.2 µV at tt in fast mode where the bench integrates 17.7 µV from its own spectrum (`signoff sim signoff/thumod.toml model --corner tt`, schematic, `.noise` estimates). The model's SNDR was about 0.5 dB high for it.

Fix: the model keeps the fitted thermal floor and sets the 1/f density so that the in-band integral equals the bench's `inband_uv` exactly (`ota1_flicker_in_band` in model/thumod_analog.sv). OTA2's noise, 1.6 µV at U, keeps the fit.

## The planted fault was not caught

The circuit fault that the model must see was first OTA1's folding sinks at L 0.25 and mult 8 (the first cut's gate area, 12 µm² a side). `ota1_noise` read 48.5 µV in band at tt, which alone exceeds what 76 dB allows, yet the model read 76.3 dB in fast mode at tt, just above the row.

Cause: a record of 65536 frames is 65.5 ms long at 1 MS/s, and the window's DC lobe takes the first seven bins, so the measured band starts near 107 Hz. Half the in-band power of a 1/f noise between 1 Hz and 10 kHz lies below 100 Hz (ln 100 / ln 10⁴), and the spectrum cannot see it. The noise bench's figure, from 1 Hz, is the pessimistic one; the SNDR row sees what a 65 ms measurement would.

Fix: the planted slip is now the sinks at the kit's minimum length (L 0.15, W 0.9, mult 8, the same W/L, 4.3 µm² a side): `ota1_noise` reads 70.3 µV in band at tt, and the model reads 73.4 to 74.0 dB in fast mode at tt and ff_hot, so `sndr_fast` fails as it must. The fault's patch is tests/faults/ota1_sinks_short.patch.
