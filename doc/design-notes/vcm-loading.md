# vcm pulled by the plates switched onto it

The first ladder was 90 units of 14 kΩ (1.4 µA), so its vcm tap had 315 kΩ behind its 6 pF of decoupling, a time constant near 2 µs against a 1 µs frame. Every frame switches plates onto vcm: the DAC bottom plates in phi1, the adder's top plates in phi1e and its bottom plates in `mid` and `hold`, Cs's left plates in phi2d, Cs2's in phi2b, the CMFB refresh capacitors in `cma`. Each connection and each switch's channel charge moves a few tens of femtocoulombs, and the average of that charge is a DC current that the tap turns into an offset. A `modulator_fast` run at tt read vcm at 0.875 V at the release, 0.847 V in the first warm-up frame, 0.908 V at the end of warm-up and 0.887 V after twelve conversions of a constant input.

## What a vcm error costs

The loop is differential, and vcm reaches it only as a common mode:
- DAC: both plates of an element start each frame on vcm and go to opposite rails, so the differential charge is C · VDD whatever vcm is. An error δ adds a code-independent common-mode charge, and with Cs's left plates moving from the input's common mode (VDD/2) to vcm it shifts OTA1's input common mode by about δ/2 (charge balance on the top node that phi1e resets to vcmi). Through a 0.5 % mismatch of the two sides, 10 mV of δ is 50 µV differential, under a thousandth of an LSB.
- Adder threshold: a SAR step moves a sub-array from vcm to vrefp on one side and to vrefn on the other, so it is vrefp − vrefn whatever vcm is; δ moves only the comparator's input common mode.
- OTA common mode: the CMFB holds each OTA's output common mode at vcm plus its own offset and follows a change of vcm by two thirds a frame. The output swing, the adder's sampling switches and the start-up rows' 20 mV are planned around VDD/2, so vcm's error against VDD/2 adds to the CMFB's own offset, which is up to 10 mV at ff_hot (cmfb-common-mode-offset.md).

The row `vcm_error` therefore holds vcm within 10 mV of VDD/2, half of the OTAs' 20 mV common-mode budget, the other half being the CMFB's offset.

## Bench

The figures below were made by `vcm_ripple`, which ran the whole modulator in fast mode with its real ladder, four warm-up frames and eight conversions whose codes swing from the top of the range to the bottom (+450 mV for four, then −450 mV). Its figure `vcm_error_mv` is the worst deviation of vcm from VDD/2 1 ns before each of the 128 clock edges of the conversions, where a switch that opens takes vcm onto a plate. It also printed the release value, the worst of warm-up, the worst instant (`vcm_peak_mv`, the switching spikes between edges) and the ripple of vcmi and of vrefp − vrefn.

That run repeated the 6 µs power-up and the warm-up of `modulator_fast` at every corner, so its check now lives in `modulator_fast`, whose input ends with four conversions at −450 mV after six at +450 mV. `modulator_dc.inc` prints `vcm_error_mv` over all 22 conversions (352 clock edges), with `vcm_warmup_mv` and `vcm_peak_mv`; `modulator_slow` prints the same figures over its twelve.

## Fix and figures (schematic)

The ladder's units are now 1.4 µm wide instead of 0.35 µm, a quarter of the resistance: 79 kΩ at the vcm tap, 6.07 µA and 10.9 µW at tt (an `.op` of the ladder alone), 8.2 µW more than before. Added to the last `power` figures (76.0 µW fast, 24.8 µW slow, tt) that is about 84 µW and 33 µW, under the 120 µW and 40 µW limits; `power` has not been rerun with it. With the reset levels of reset-common-mode.md the plates that reset holds on vcm and vcmi are charged before the release, so the first frame no longer pulls the ladder.

| `vcm_ripple` run | ladder | reset | release | vcm at the first conversion | vcm_error_mv | peak |
|---|---|---|---|---|---|---|
| tt, 6 µs | 90 × 14 kΩ | clamp | −110 mV | −20.9 mV | | 30.4 mV |
| tt, 6 µs | 90 × 3.5 kΩ | clamp | −3.2 mV | −5.3 mV | | 17.9 mV |
| tt, 3 µs | 90 × 3.5 kΩ | clamp | −38.5 mV | −5.3 mV | 6.42 mV | 17.9 mV |
| ss_cold, 3 µs | 90 × 3.5 kΩ | clamp | −123 mV | −4.3 mV | 5.03 mV | 20.5 mV |
| ss_hot, 6 µs | 90 × 3.5 kΩ | clamp | −50.5 mV | −3.8 mV | 4.45 mV | 17.8 mV |
| tt, 6 µs | 90 × 3.5 kΩ | clocked refresh | +2.2 mV | −5.4 mV | 6.43 mV | 17.9 mV |
| ss_cold, 6 µs | 90 × 3.5 kΩ | clocked refresh | +0.1 mV | −4.4 mV | 5.12 mV | 20.5 mV |
| ss_hot, 6 µs | 90 × 3.5 kΩ | clocked refresh | +2.1 mV | −3.9 mV | 4.50 mV | 17.9 mV |
| ff_hot, 6 µs | 90 × 3.5 kΩ | clocked refresh | +180 mV | +37 mV | 39.2 mV | 42.2 mV |
| ff_hot, 6 µs, DAC vcm PMOS 1 µm long | 90 × 3.5 kΩ | clocked refresh | +1.8 mV | −6.5 mV | 8.04 mV | 19.4 mV |
| tt, 6 µs, DAC vcm PMOS 1 µm long | 90 × 3.5 kΩ | clocked refresh | +0.1 mV | −5.8 mV | 6.82 mV | 18.1 mV |

All rows but the last two ran with the DAC's vcm switches as first drawn (PMOS 0.35 µm long, see below). "Clamp" is the first reset fix, which held the OTA outputs on vcm through the CMFB's switches and so carried the OTAs' current imbalance into vcm while the reset was held; the clocked refresh that replaced it draws only switched charge, and vcm is settled at the release.

The reset is held 6 µs from the start of the supply ramp (`t_release` in benches/modulator_stimulus.inc). A 3 µs release was tried (with the clamp): vcm was 38.5 mV low at tt, of which about 35 mV was still the ladder charging the plates that reset holds on vcm and vcmi (Cs alone is 2 pF between them), recovering with a time constant of 0.6 to 0.7 µs, so warm-up did not start settled. Six microseconds leaves the 1 µs supply ramp and about seven time constants.

The switching spikes between edges (18 to 20 mV at their peak) are charge that the decoupling absorbs within a few nanoseconds; they are not on any plate when its switch opens. The settled offset of about −5 mV is the average of the switches' charge into the 79 kΩ tap.

## Leakage of the DAC's vcm switches at ff_hot

The first `vcm_ripple` run at ff_hot read vcm 180 mV high at the release and 37 mV high through the conversions (`vcm_error_mv` 39.2 mV). The DAC's vcm switches were `pfet_01v8_lvt` 0.42/0.35 µm beside an lvt NMOS. With its plate at vdd the PMOS has Vsg = 0 and Vsd = VDD/2, and an `.op` at ff_hot gives 215 nA through one such device (55 pA through the NMOS with its plate at vss, 1.7 nA for the PMOS at 1 µm, 1 pA for a regular-Vt PMOS). Every element has one plate at vdd while the DAC drives (e14 to e16, an eighth of the frame), so fifteen devices push about 0.4 µA into vcm on average, and 3 µA while the reset holds the plates at the rails. The PMOS is now 1 µm long: the lvt NMOS still turns the switch on at ss_cold, and the 22 fF plate settles in nanoseconds of the 190 ns phi1.
