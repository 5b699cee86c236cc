# Logic power: the transistor-level run timed out in CI

The power bench took the logic's share from a transistor-level run of the synthesised `thumod_ctrl` (374 kit cells with `.options trtol=1`, see gate-level-trtol.md), 7 µs of simulated time. Alone at tt it took about 25 minutes; in the CI run it shared the machine with seven other simulations and had not finished after the bench's 60 minutes, so `power_fast` and `power_slow` gave no value and CI failed.

The logic's power now comes from OpenSTA, the usual way for a synthesised block, and it now costs the netlist that is built: the stock flow's routed `thumod_ctrl` (`build/flow/results/sky130hd/thumod_ctrl/base/6_final.v`, a product of `make all`, with its clock trees, clock gates, hold cells and all) with the parasitics extracted from its routing (`6_final.spef`). `benches/power_logic_tb.sv` runs that routed netlist in Icarus with the kit's functional cell models and a unit delay a cell, with reset, the four warm-up frames and a decision that toggles every clock, as in benches/power_logic.inc; it fails unless valid rises once a frame. Its VCD holds eight frames from the first conversion. `benches/power_logic.tcl` reads the typical-corner liberty (tt, 1.8 V, 25 °C), the routed netlist, its SPEF, the propagated clock and the VCD, and prints the internal, switching and leakage power of every cell, split into clock network, registers and the rest. Each output carries the input capacitance of the switch-driver cells it drives (build/netlist/switch_drivers.spice names them, the liberty gives their pins; code and valid one buf_1 input); the wire to each output pin is in the SPEF. It fails if the routed netlist or its SPEF is missing, if a routed net has no parasitics, unless every pin has its activity from the VCD, and unless the decision's toggle rate read back is one a clock, which catches a wrong window or time unit. Each mode runs at its own clock, 125 ns and 500 ns, so the slow-mode share is measured rather than scaled. The two runs take a few seconds. The routed figures, before and after the logic was designed for power, are in logic-power-routed.md.

The table below is the earlier method (the synthesised netlist behind one clkbuf_16, 10 fF a net), kept for the record:

| `power` at tt | fast | slow |
|---|---|---|
| analog part, ngspice, logic in d_cosim | 61.0 µW | 27.4 µW |
| logic, OpenSTA with the gate-level activity | 42.2 µW | 10.6 µW |
| total | 103.2 µW (≤ 120) | 38.0 µW (≤ 40) |

Those logic figures were liberty-level estimates with the wires left out (the outputs carried the constraints' 10 fF each), and a zero-delay run has no glitches; the unit-delay run of the routed netlist still shows few of them. Of the fast-mode 42.2 µW, 30.8 µW is the 81 flops and 6.5 µW the clock buffer and the clock pins it drives. The slow-mode margin is 2 µW, so the logic is the first place to look if the analog part grows.

The transistor-level run stays available as a cross-check, bench `power_logic_transistor` (`tclsh benches/power.tcl --logic-transistor`, by hand with `signoff sim`; about 25 minutes alone on the first cut). On the first cut (345 cells) it gave 22.5 µW in fast mode; on this revision a run at tt beside seven other simulations had not finished in its 60 minutes, so there is no transistor-level figure for the present logic. The two methods are not expected to agree closely: the kit's SPICE netlist of the cells has no junction areas and no parasitic capacitance (dfrtp_1, for one, is 28 bare transistors), so the transistor-level run counts only the gate and load charge, while the liberty tables are the kit's own characterisation of each cell. The switch drivers, which are kit cells in the analog part, carry the same gap for their internal nodes; their loads, the analog blocks' switches, have their junctions.
