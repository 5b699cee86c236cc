# Logic power as routed: the clock trees cost more than the logic

The power bench costed `thumod_ctrl` as synthesised, behind one `clkbuf_16` with 10 fF on every net, while `logic_flow` signed off a different netlist: the stock flow's routed one, with 532 cells, 19 `clkbuf_16` in three clock trees, 42 hold delay cells, 55 port buffers and 1.73 pF of wire. The power bench now costs that routed netlist with its extracted parasitics (method in logic-power.md), and on it the logic of commit bf42497 takes 78.6 µW in fast mode and 19.7 µW in slow mode at tt, against a share of about 15 and 4 µW that the power budget leaves the logic beside the analog part (about 66 and 29 µW), and against 42.2 and 10.6 µW as costed before. Almost half of it, 37.8 µW, was the clock network.

## Fix, step by step

Each row is one run of the stock flow (`make -s -C $FLOW_HOME ... finish` with flow/config.mk, the variables named overridden on the command line, one core), costed by the power bench's own procedure (`sta_logic_power` in benches/power.tcl: a gate-level run of that run's 6_final.v, eight frames after warm-up with the decision toggling every clock, then OpenSTA at tt on 6_final.v and 6_final.spef), and its slack read by flow/slack.tcl. The gating row ran this branch's RTL and constraints with `CTS_ARGS= HOLD_SLACK_MARGIN=0.1 DONT_BUFFER_PORTS=0 CORE_UTILIZATION=25 PLACE_DENSITY=0.5` (main's flow settings), each later row drops the first override still left, and the last is the build of `make all`; the first row is main's RTL and flow. All figures are from the routed netlist with its extracted parasitics, liberty-level estimates, this branch before merge; each row adds its change to the row above.

| step | fast | slow | clock network, fast | registers, fast | the rest, fast | cells | clock buffers | delay cells | wire | setup, hold slack |
|---|---|---|---|---|---|---|---|---|---|---|
| main at bf42497 | 78.63 µW | 19.66 µW | 37.83 µW | 29.49 µW | 11.31 µW | 532 | 27 | 97 | 1.730 pF | 29.08, 0.098 ns |
| clock gating, no clock tree on the reset path | 66.34 | 16.59 | 40.45 | 14.03 | 11.86 | 526 | 35 | 86 | 1.773 | 28.30, 0.086 |
| clock trees of `clkbuf_1` and `clkbuf_2`, unbalanced, no dummy loads | 33.75 | 8.44 | 7.64 | 13.92 | 12.19 | 510 | 17 | 91 | 1.754 | 28.71, 0.101 |
| hold margin 0.05 ns in place of 0.1 | 33.49 | 8.37 | 7.53 | 13.95 | 12.02 | 504 | 17 | 85 | 1.707 | 28.73, 0.045 |
| no port buffers | 30.64 | 7.66 | 7.59 | 14.51 | 8.54 | 441 | 17 | 25 | 1.689 | 29.03, 0.048 |
| 40 % utilisation, 0.65 placement density | 30.13 | 7.53 | 7.09 | 14.50 | 8.55 | 442 | 17 | 27 | 1.552 | 29.13, 0.056 |
| 45 % utilisation, 0.7 placement density (the build) | 29.88 | 7.47 | 7.00 | 14.08 | 8.80 | 443 | 17 | 27 | 1.500 | 29.05, 0.059 |

"Clock buffers" counts the `clkbuf`, `clkinv` and `bufinv` cells (the trees, their dummy loads and the latency-balancing buffers), "delay cells" the `dlygate` and `clkdlybuf` cells (hold repair, and the port buffers, which the flow had made `clkdlybuf4s15_1`). Every run routed with 0 violations.

**Clock gating** (rtl/thumod_ctrl.sv). 81 flops took every clock, and each costs about 0.33 µW at 8 MHz by its clock pin alone (tt liberty, `dfrtp_1`, `dfstp_1` and `dfrtn_1` alike). Most change on a few edges of a frame, so three kit clock gates (`sky130_fd_sc_hd__dlclkp_1`, latch-based, glitch-free; a behavioural latch and AND in simulation) now clock them only there: 47 rising-edge flops (the DAC selection, valid, code, pointer, phi2d, and the rising-edge halves of up, dn and phi2) at e14 and e0; 7 (the release synchroniser, running, the warm-up count, rsti) until the first conversion, then never; 16 falling-edge flops (the SAR register, mid, hold and the falling-edge halves of strobe, phi2, up and dn) at e5 to e13. The gate passes one whole high half of clk or none, so a falling edge is passed only if the high half before it was; the falling-edge gate's enable is therefore formed before the rising edge, from the state that edge will set. 11 flops still take every clock. The registers' power halved (29.5 to 14.0 µW), but the clock network grew, since the flow balanced each gated tree against the ungated one with `clkbuf_16` delay buffers.

**No clock tree on the reset path.** While rst_n is low, cma and cmb follow the clock through a selection. The flow treated it as a clock path and built a tree of three `clkbuf_16` behind the selection's gate and two more, with a `clkbuf_16` delay buffer, ahead of it, all toggling in operation. The two selections are now kit cells of fixed names (`cma_reset_mux`, `cmb_reset_mux`), and flow/thumod_ctrl.sdc cuts their clock arcs: that path only matters while no frame runs. They now hang on a leaf of the main tree with no tree of their own.

**Clock trees of small buffers.** `CTS_BUF_LIST` of `clkbuf_1`, `clkbuf_2` and `clkbuf_4` alone (tried on the first gated RTL) brought the fast-mode total from 66.3 to 44.8 µW, but the flow still balanced the gated trees' latency with 13 `clkbuf_4` delay buffers on the main clock and put a `bufinv_16` dummy load (2.1 µW) on one tree. `CTS_ARGS` now also gives `-delay_buffer_derate 0 -no_insertion_delay -dont_use_dummy_load` and the buffers are `clkbuf_1` and `clkbuf_2`: the clock network fell from 40.5 to 7.6 µW. The skew left between the gated and ungated trees is repaired as hold on the paths that need it, a few delay cells that switch with their data rather than with every clock.

**Hold margin.** The flow's hold margin was 0.1 ns. `signoff help closing` finds the flow's last slack within 25 ps of sign-off's on a small block, so 0.05 ns is kept as margin: six fewer delay cells, 0.26 µW.

**No port buffers.** The flow put a buffer on every port and hold repair made the 53 output buffers `clkdlybuf4s15_1`, each switching with its output. The outputs drive only the switch drivers' inputs, 2 to 27 fF, and the inputs come from cells of the modulator, so `DONT_BUFFER_PORTS = 1`: 2.9 µW.

**Denser placement.** 40 % utilisation and 0.65 placement density in place of 25 % and 0.5 routes clean and shortens the wire by 0.14 pF; 45 % and 0.7 routes clean too and takes another 0.05 pF off. 55 % and 0.8 (tried on the first gated RTL, with the tree above) routed clean but gave more wire than 40 % (1.60 against 1.49 pF) and 0.3 µW more, so 45 % is kept. A tree of `clkbuf_1` alone (on the 40 % build) took 0.5 µW off the clock network but needed seven more hold cells and came to 30.28 µW, so `clkbuf_2` stays in the list.

The build (`make all` on this branch, NUM_CORES = 2) gave the same netlist as its one-core trial: bench `power` at tt (`signoff sim`) printed logic_fast_uw = 29.881 and logic_slow_uw = 7.4719, with the analog part's 66.231 and 28.695 µW a total of 96.11 µW fast and 36.17 µW slow (limits 120 and 40); bench `logic_flow` read 0 route violations, 29.053 ns of setup slack and 0.059 ns of hold slack.

## What is left

The build's 29.9 µW fast and 7.5 µW slow are twice the share that the budget gives the logic, though the locked limits on the total (120 and 40 µW) are met with the analog part as it stands. Of the fast-mode figure, the registers are 14.1 µW: the 11 flops that take every clock (the frame counter, phi1e, phi2b, cmb and the halves of phi1, cma and strobe) are about 3.6 µW by their clock pins alone, the 47 frame-end flops about 3.9 µW and the three gates about 1 µW. The next saving is in the frame itself: fewer flops that take every clock (a frame counter that drives the outputs' halves more directly), and the 30 DAC selection flops, which pulse for one clock a frame and so take two clocks a frame. The activity is the worst case for the SAR path (the decision toggles every clock).
