# power_fast at 85 µW, attempt 1: the logic designed for power and costed as routed

The aim: 85 µW in fast mode and 28 µW in slow mode at tt, a third of margin under the locked 120 and 40 µW.

Change (rtl/thumod_ctrl.sv, flow/config.mk, flow/thumod_ctrl.sdc): the registers that change on a few edges of a frame clock-gated by three kit gates (`sky130_fd_sc_hd__dlclkp_1`); the reset-time clock selections of `cma` and `cmb` as named cells whose clock arcs the constraints cut, so no clock tree is built behind them; clock trees of `clkbuf_1` and `clkbuf_2` with no latency balancing and no dummy loads; hold margin 0.05 ns; no port buffers; 45 % utilisation and 0.7 placement density.

Run: the stock flow once a step, each routed netlist costed by the power bench's own procedure (gate-level Icarus run of 6_final.v, OpenSTA at the tt liberty with 6_final.spef), liberty-level estimates; the step-by-step table is in doc/design-notes/logic-power-routed.md.

| | logic fast | logic slow |
|---|---|---|
| routed netlist of main at bf42497 | 78.63 µW | 19.66 µW |
| after this attempt (the build of `make all`) | 29.88 µW | 7.47 µW |

With the analog part of that revision (66.2 µW fast, 28.7 µW slow, extracted core) the totals were 96.1 and 36.2 µW: both locked limits met, neither aim. What is left in the logic is mostly its registers (14.1 µW fast, 11 flops still on every clock and 30 DAC selection flops that pulse once a frame) and 7.0 µW of clock network.
