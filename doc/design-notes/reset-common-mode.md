# OTA common mode left at the rail through reset

With `rst_n` low only `cma` was high, so the CMFB's refresh capacitors sat on vcm and vbn and never reached the OTA outputs: nothing set the charge of the sense capacitors, and both OTA outputs sat at 0.01 V when the reset was released. The CMFB takes a third of the error out each frame once it runs, so the four warm-up frames started from the rail: a `modulator_fast` run at tt read the common mode at −865, −768, −316, −117 and −37 mV at successive frame starts, and CI printed 36.9 to 50.5 mV (OTA1) and 23.6 to 39.9 mV (OTA2) at the end of warm-up. `ota1_startup` did not show it, because it held reset for one frame with the phases from ideal sources and vcm from an ideal source, and started the CMFB from a rail with the refresh already running.

The fix holds the OTA outputs on vcm while the reset is held, with the CMFB's own switches. In reset the logic now raises `cma` and `cmb` together, so each refresh capacitor joins vcm to an OTA output through two switches in series and vbn to the control node vcmc. The outputs are clamped to vcm (the integrators' `rsti` already shorts them together) and the sense capacitors are charged to vcm − vbn, which is the charge the CMFB holds in steady state, so the OTAs leave reset at their settled common mode. The same reset levels put every other plate on a reference (blocks.md): Cs's left plates on vcm (`phi2d`), the Cs and DAC top node on vcmi and the adder's top plates on vcm (`phi1e`), Cs2 on vcm and vcmi (`phi2b`), the adder's bottom plates on vcm (`mid`, `hold`), and the DAC plates at the rails, as many at vdd on one side as at vss on the other (`dac_up`), so that the first frame takes almost no net charge from the ladder. `phi1` stays low so that the bootstrapped switches charge their capacitors. The asynchronous reset of the counter, SAR register, pointer, `code` and `valid` is unchanged, and `make logic-reset` reads no unknown output.

The reset levels end in two steps so that none overlaps `phi1`: the falling-edge nets at the falling edge before e0, the rising-edge nets at e0, half a clock before `phi1` rises at e1. `control_frame` checks the reset levels and the frames (0 errors at tt).

`ota1_startup` and `ota2_startup` now run the modulator's sequence: the real control block (logic in d_cosim, switch drivers), the real bias mirror and reference ladder, reset held for the modulator's 3 µs and released through the synchroniser, then four warm-up frames and zero-input frames (codes 8 and 7 in turn), with the common mode read against the ladder's vcm.

Figures (schematic):

| run | before | after |
|---|---|---|
| `modulator_fast` tt, OTA1 / OTA2 common mode at the end of warm-up | 36.9 / 23.6 mV | see below |
| `ota1_startup` tt, mode 0, start_rail 0, 30 frames after power-up | | 1.03 mV (1.74 mV at the end of warm-up) |

The first `modulator_fast` run with the new reset and the first ladder read 7.3 and 7.0 mV at tt: the clamp carries the OTAs' current imbalance into vcm while the reset is held, which pulled the 315 kΩ vcm tap 110 mV low (`vcm_ripple`, tt), and the OTAs followed vcm's recovery through warm-up one frame behind. The ladder's mend is in vcm-loading.md.
