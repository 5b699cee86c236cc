# Spectrum measurement: two faults its tests caught

`meas/spectrum.tcl` measures SNDR, signal and noise levels (dBFS, 0 dBFS a sine of 7.5 LSB peak), dynamic range, mean code and the worst of a set of corners from the model's code records. It windows with the 7-term Blackman-Harris (sidelobes at -180 dB, main lobe ±7 bins, noise bandwidth 2.63 bins), sums a tone over its peak bin ±7, leaves out DC (bins 0 to 6), and counts the rest of the band, harmonics included, as noise and distortion. A 65536-point measurement takes about 1.5 s of tclsh, 1.1 s of it the FFT. The tests in tests/run.tcl met two faults on the first run.

## The dynamic range read 84 dB from a sweep at 85 dB

Cause: the mean of SNDR − amplitude summed `$amplitude / $count` with both integers when a sweep gives its amplitudes as whole dB, and Tcl divides integers to their floor (−70 / 6 is −12), so the mean moved by up to one dB. Fix: the sums divide `double()` values. The test's sweep has whole-dB amplitudes on purpose and reads 85.0 dB now.

## A record with no tone gave an SNDR

Cause: a constant record (a modulator stuck at one code) has only the transform's rounding in the band, about 320 dB under its DC. The largest bin of that rounding was taken for the tone and the rest for the noise, so the script printed a figure instead of failing (0.6 dB for 4096 samples at 0.5 LSB, −4.3 dB for 65536 samples at 7.5 LSB). Fix: a tone less than 10^-20 of the record's mean square (200 dB under it) fails as no tone. The pure-sine leakage test reads 165 dB, its noise at −168 dBFS, so the floor sits far under any record the measurement is meant for.

## Figures of the tests

| test | read | expected |
|---|---|---|
| tone −6.02 dBFS and four spurs of known power, 32768 points | 57.5312 dB | 57.5312 dB |
| the same, band 2.5 kHz at 1 MHz (two spurs left out) | noise −65.0515 dBFS | −65.0515 dBFS |
| tone and uniform white noise, band fs/8, 65536 points | noise −51.16 dBFS | −51.30 dBFS (spread about 0.08 dB from seed to seed) |
| pure 470 Hz sine at −3 dBFS, off its bin, 65536 points, 10 kHz | 164.9 dB | above 120 dB |
| second-order error-feedback loop on the 4-bit levels, −6 dBFS, 10 kHz | 91.60 dB | 91.32 dB for a white quantization error |
| sweep SNDR = A + 85, compressed above −10 dBFS | 85.0 dB | 85 dB |

The noise of the bins under the DC and tone lobes (22 bins of 655 in a 10 kHz band at 65536 points) is left out, not filled in with the band's mean: a second-order shaped noise is lowest there, and a white noise reads at most 0.15 dB low in that band.
