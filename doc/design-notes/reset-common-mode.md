# OTA common mode left at the rail through reset

With `rst_n` low only `cma` was high, so the CMFB's refresh capacitors sat on vcm and vbn and never reached the OTA outputs: nothing set the charge of the sense capacitors, and both OTA outputs sat at 0.01 V when the reset was released. The CMFB takes about a third of the error out each frame once it runs, so the four warm-up frames started from the rail: a `modulator_fast` run at tt read the common mode at −865, −768, −316, −117 and −37 mV at successive frame starts, and CI printed 36.9 to 50.5 mV (OTA1) and 23.6 to 39.9 mV (OTA2) at the end of warm-up. `ota1_startup` did not show it, because it held reset for one frame with the phases and vcm from ideal sources and ran the refresh from the first frame.

## Fix

While `rst_n` is low the CMFB now refreshes every clock: `cma` is `clk` and `cmb` its complement (the only two outputs of the logic that are not a flop's during reset). With `rsti` shorting the outputs together, the common mode converges at the CMFB's own rate eight times a frame, so the outputs reach the common mode that the CMFB holds long before the release; at the release the flops take over with `cma` high and `cmb` low, the levels of the idle CMFB. The clock must run while `rst_n` is low.

The same reset puts every other plate on a reference (doc/blocks.md): Cs's left plates on vcm (`phi2d`), the Cs and DAC top node on vcmi and the adder's top plates on vcm (`phi1e`), Cs2 on vcm and vcmi (`phi2b`), the adder's bottom plates on vcm (`mid`, `hold`), and the DAC plates at the rails, as many at vdd on one side as at vss on the other (`dac_up`), so that the first frame after the release takes almost no net charge from the ladder. `phi1` stays low so that the bootstrapped switches charge their capacitors. The reset levels end in two steps so that none overlaps `phi1`: the falling-edge nets at the falling edge before e0, the rising-edge nets at e0, half a clock before `phi1` rises at e1. The asynchronous reset of the counter, SAR register, pointer, `code` and `valid` is kept; `make logic-reset` reads no unknown output, and `control_frame` checks the reset levels (0 errors at tt).

`ota1_startup` and `ota2_startup` now run the modulator's sequence: the logic in d_cosim (each control net through 200 Ω from a bench bridge, as the switch drivers' output resistance), the real bias mirror and reference ladder, reset held for the modulator's 6 µs and released through the synchroniser, four warm-up frames, then zero-input frames (codes 8 and 7 in turn), with the common mode read against the ladder's vcm.

## First attempt: a clamp through the CMFB

The first fix raised `cma` and `cmb` together through reset, which joins each refresh capacitor from vcm to an OTA output and from vbn to the control node: a clamp of both outputs to vcm that also precharges the sense capacitors to vcm − vbn. It needed no clock, and `modulator_fast` read 2.8 and 3.2 mV at tt, 0.02 and 0.44 mV at ss_cold at the end of warm-up. But a clamp carries each OTA's current imbalance at vcmc = vbn (the CMFB's own offset, a few mV of vcmc) into vcm for as long as the reset is held: `vcm_ripple` read vcm 50 mV low at a 6 µs release at ss_hot, so warm-up began with vcm itself unsettled. The clocked refresh draws only switched charge, which settles.

## Figures (schematic)

Common mode of each OTA against vcm just before the first conversion's e0, OTA1 / OTA2 (the ss_cold and ss_hot runs of the clocked refresh were made before the DAC's vcm switches got their 1 µm PMOS, vcm-loading.md; tt read 4.34 / 4.79 mV then):

| run | before (CI) | clamp (first attempt) | clocked refresh |
|---|---|---|---|
| `modulator_fast` tt | 36.9 mV (OTA1) | 2.75 / 3.22 mV | 4.37 / 4.84 mV |
| `modulator_fast` ss_cold | 45.6 mV (OTA1) | 0.02 / 0.44 mV | 2.14 / 2.51 mV |
| `modulator_fast` ss_hot | 35.4 mV (OTA1) | | 0.07 / 0.30 mV |
| `modulator_fast` ff_hot | 50.5 mV (OTA1) | | 2.08 / 2.73 mV |
| `modulator_slow` tt | | | 6.15 / 6.69 mV |
| `modulator_slow` ss_cold | | | 3.97 / 4.49 mV |

vcm at the release (`vcm_release_mv`): with the clamp −50.5 mV at ss_hot; with the clocked refresh +2.2 mV at tt, +0.1 mV at ss_cold, +2.1 mV at ss_hot and +1.8 mV at ff_hot.

Start-up benches with the modulator's sequence, 30 frames after power-up: `ota1_startup` 8.83 mV at ff_hot in slow mode from vss (11.5 mV at the end of warm-up); `ota2_startup` at its worst 5.89 mV at tt, 4.85 at ss_cold, 4.05 at ss_hot and 7.58 mV at ff_hot, each in slow mode from vss, over both modes and both rails.
