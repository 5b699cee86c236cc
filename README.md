# thumod

thumod is a second-order feed-forward sigma-delta modulator IP for wearable EMG and ECG sensing on SKY130 (sky130A). Its 4-bit SAR quantizer's capacitor array is also the passive feed-forward adder, so the loop needs no summing amplifier. It converts 10 kHz at 1 MS/s from an 8 MHz clock (fast mode) or 2.5 kHz at 250 kS/s from 2 MHz with the bias divided by four (slow mode), both at OSR 50, with 1.2 Vppd full scale from 1.8 V ± 10 % over 0 to 85 °C.

```
             +------------------- feed-forward: U on 4C ------------------------+
             |                                                                  |
 inp/inn ----+--[bootstrap]--> Cs --> (int1: OTA1, Ci) --X1--+--> (int2: OTA2) --X2--+
                                ^                            |                  |    |
                                |                            +-- 2·X1 on 8C ----+    |
                                |                                               v    v
                         15-unit DAC <---- DWA <---- thumod_ctrl <---- comparator <-- adder array
                         (rail to rail)           (SAR, frame, reset)  (StrongARM)   Y = U + 2·X1 + X2
```

Key features:
- Passive adder: the SAR array samples U on 4C, X1 on 8C and X2 on 2C + C + C, so the residue on its top plates is the feed-forward sum.
- Two switched-capacitor integrators with single-stage folded-cascode OTAs and switched-capacitor common-mode feedback; both OTAs and the CMFB follow one mode-switched bias mirror.
- Bootstrapped input switches shared by the first integrator's Cs and the adder's U sub-array.
- 15-element unit feedback DAC, selected by data-weighted averaging, with Cs and Ci built of the same 22.2 fF units.
- One logic block, `thumod_ctrl`, in synthesisable SystemVerilog on sky130_fd_sc_hd: an 8-clock frame on both clock edges, the SAR register, the DWA pointer, reset and warm-up.

## Results

The quantizer core's three cells (comparator, adder array, bootstrapped input switches) are drawn in Magic and simulated from their extracted layouts (capacitance only), and the switch drivers' eight kit cells from the kit's own layouts, extracted the same way; every other block is simulated from its schematic. The column "netlist" says which: "extracted core" where the bench instantiates the drawn core, "extracted adder" where it loads an OTA with the drawn adder array, "schematic" where it instantiates no drawn cell. The OTA loop-gain benches load each OTA with the extracted adder array as its next stage (OTA1 also with Cs2, 214 fF a side); the OTA start-up, noise and offset benches load the first integrator through a stand-in sampling switch, not the core, and the next stage with lumped capacitors (0.36 pF a side on X1, 80 fF on X2). The figures come from the sign-off run of commit 058da5e (`signoff run signoff/thumod.toml` from `.ci/run` on a clean clone; the commits after it change documents, the datasheet's plots and signoff/pending's text), at the four corners of the limits file (tt; ss 1.62 V 0 °C; ss 1.62 V 85 °C; ff 1.98 V 85 °C). Worst means the worst corner and mode. Noise figures are estimates from `.noise`, since ngspice has no periodic noise analysis. The column "before" gives the figure of the run of 7ddb5df where it differs: since then the OTA loop-gain benches load each OTA with the extracted adder array instead of lumped capacitors, and OTA2's tail is back at 4 µA from 2 µA, since on the drawn array's load it read 4.89 MHz at ss_hot (doc/design-notes/ota2-drawn-load.md).

| figure | limit | worst | where | netlist | before | bench |
|---|---|---|---|---|---|---|
| DC error, fast mode, +150 mV, mean of codes 3 to 12 | ≤ 3 %FS | 1.83 %FS (0.50 at tt) | ff_hot | extracted core | same | `modulator_fast` |
| DC error, slow mode, +150 mV, typical corner | ≤ 3 %FS | 0.50 %FS | tt | extracted core | same | `modulator_slow` |
| each code against U + 2·X1 + X2, at +150 mV and after the steps to +450 and −450 mV | ≤ 0.25 LSB | 0.102, 0.197 LSB | ss_hot, ss_cold | extracted core | 0.104, 0.197 | `modulator_fast` |
| X1 step against U − V, at +150 mV and after the steps | ≤ 4 mV | 1.35, 3.51 mV | ff_hot | extracted core | 1.36, 3.51 | `modulator_fast` |
| X2 step against X1, at +150 mV and after the steps | ≤ 4 mV | 0.305, 0.258 mV | tt, ss_cold | extracted core | 0.942, 0.930 (ss_cold) | `modulator_fast` |
| OTA1, OTA2 common mode at the end of warm-up, fast | ≤ 20 mV | 3.36, 3.54 mV | tt | extracted core | 3.35, 3.42 | `modulator_fast` |
| OTA1, OTA2 common mode at the end of warm-up, slow | ≤ 20 mV | 3.78, 7.07 mV | tt, ff_hot | extracted core | 3.78, 7.04 | `modulator_slow_warmup` |
| vcm against VDD/2 before every clock edge of the fast DC run | ≤ 10 mV | 2.69 mV | ff_hot | extracted core | 2.70 | `modulator_fast` |
| OTA1, OTA2 unity-gain bandwidth, fast, loaded by the integrator and the adder | ≥ 5 MHz | 9.09, 8.76 MHz | ss_hot | schematic OTAs, extracted adder | 9.93, 6.34 (lumped loads) | `ota1_ac`, `ota2_ac` |
| OTA1, OTA2 phase margin, lowest switch state, both modes | ≥ 60° | 68.6°, 79.0° | ff_hot slow, ss_hot fast | schematic OTAs, extracted adder | 67.9°, 82.0° | `ota1_ac`, `ota2_ac` |
| OTA1, OTA2 output common mode 30 frames after power-up | ≤ 20 mV | 4.94, 7.64 mV | ff_hot, slow | extracted switches (OTA1), schematic (OTA2) | 4.94, 7.37 | `ota1_startup`, `ota2_startup` |
| OTA1 in-band noise referred to U, both modes (estimate) | ≤ 20 µV | 19.0 µV | ff_hot, slow | schematic | same | `ota1_noise` |
| OTA2 in-band noise referred to U (estimate) | ≤ 10 µV | 1.66 µV | ff_hot, fast | schematic | 2.50 | `ota2_noise` |
| OTA1 random offset referred to U, 30 samples | ≤ 3 mV σ | 1.87 mV | tt | schematic | same | `ota1_mismatch` |
| OTA1 systematic input-referred offset | ≤ 3 mV | 0.008 mV | ff_hot | schematic OTA, extracted adder | 0.009 | `ota1_ac` |
| X1 steps of two equal codes, difference | ≤ 2 mV | 0.022 mV | ff_hot | schematic | same | `int1_step` |
| Cs-to-vcm switch resistance | ≤ 5 kΩ | 1.81 kΩ | ss_cold | schematic | same | `switch_ron` |
| comparator offset sigma, 30 fixed-seed samples | ≤ 8 mV | 3.65 mV | tt | extracted core | same | `comparator_offset` |
| DAC, adder unit capacitor mismatch, 30 samples | ≤ 0.5, 0.75 % σ | 0.159, 0.144 % | tt | the bench's own MIM units | same | `unit_cap_mismatch` |
| quantizer core alone, miscoded sweep points | 0 | 5 (not met, out of reach after three attempts) | ss_cold, ff_hot | extracted core | same | `quantizer_levels` |
| charge drawn from the input after phi1 falls, a frame, worst side (not the sampling charge: see the datasheet's input section) | ≤ 0.05 pC | 0.0142 pC | ff_hot | extracted core | same | `bootstrap` |
| worst terminal pair of the bootstrapped switches | ≤ 1.98 V | 2.063 V (not met, out of reach after three attempts) | ff_hot | extracted core | same | `bootstrap` |
| total power, fast and slow mode | ≤ 120, 40 µW | 94.1, 27.9 µW (aim 85, 28: fast not met after three attempts) | tt | extracted core and drivers; routed logic in OpenSTA | 90.4, 26.8 | `power` |
| control drivers off the frame | 0 | 0 | every corner | extracted drivers | same | `control_frame` |
| logic: unknown outputs after reset (Icarus) | 0 | 0 | RTL | | same | `logic_reset` |
| logic: route violations, setup and hold slack (slow and fast, 5 % derate) | 0, ≥ 0, ≥ 0 | 0, 29.05 ns, 0.059 ns | stock flow, routed | | same | `logic_flow` |
| SNDR, 470 Hz at −3 dBFS, fast and slow mode | ≥ 76 dB | 78.75, 78.76 dB | ff_hot, ff_hot | model | 78.67, 78.79 | `model` |
| DR, fast mode (stretch) | ≥ 81 dB | 81.56 dB | ff_hot | model | 81.60 | `model` |
| model against transistors, fast DC run, mean of codes 3 to 12 | ≤ 0.3 LSB | 0.10 LSB | ss_cold, ff_hot | model and extracted core | same | `model_agreement` |
| logic: failed checks in the self-checking bench around the model, both modes | 0 | 0 | RTL | | same | `logic_bench` |

The converter's datasheet, [doc/datasheet.md](doc/datasheet.md), gives both modes' output spectra, SNDR against amplitude, the noise budget (an estimate), power, the corner table, ports and timing; the model is described in [doc/model.md](doc/model.md).

The drawn core, `signoff run signoff/quantizer_core.toml` in the same CI run: zero DRC errors in KLayout's deck and Magic's full rules, LVS match and SIGNOFF PASS for the comparator (652 µm²), the adder array (12 570 µm²) and the bootstrapped switch (1 208 µm²); comparator offset on the extracted comparator 3.65 mV σ over 30 fixed-seed samples (limit 8 mV); the planted layout fault (tests/faults/adder_b0_on_bh.patch) caught by LVS. The core's own cell places the three but draws no wire between them (signoff/pending, `core_wiring`). Its layout:

![quantizer core layout](doc/quantizer_core_layout.png)

Power is measured block by block, each block's supply on its own branch of the power bench: the analog blocks in ngspice with the logic in d_cosim (64.2 µW fast, 20.5 µW slow: OTA1 28.5 and 8.8, OTA2 10.8 and 3.3, bias 7.3 and 3.5, ladder 8.5 and 2.6, switch drivers 6.3 and 1.6), plus the logic as routed by the stock flow, its netlist with its extracted parasitics costed by OpenSTA at the typical corner with the activity of a gate-level run of that netlist at each mode's clock, a liberty-level estimate (29.9 and 7.5 µW). The Schreier figure of merit is 159.8 dB fast and 159.3 dB slow. The datasheet's power section has the table and a plot; doc/design-notes/logic-power-routed.md, power-by-block.md and ladder-slow-mode.md have the method and the steps. Slow mode meets the aim of a third of margin under its limit (27.9 against 28 µW); fast mode (94.1 against 85 µW) does not after three recorded attempts (doc/attempts/power_fast/), and OTA2's return to its 4 µA tail added 3.6 µW to it. Every open item is listed with its reason in signoff/pending. The corner crossings are in [doc/crossings.md](doc/crossings.md) (schematic, before the core was drawn, but for the OTA loop-gain rows, run on the extracted adder over the whole grid of supply and temperature for tt, ss and ff) and the noise budget in doc/design-notes/noise-budget.md.

## Ports

```verilog
module thumod (
    inout  vdd, vss,          // 1.8 V supply
    input  inp, inn,          // input, common mode VDD/2, 1.2 Vppd full scale at 1.8 V
    input  ibias,             // 1 uA sunk by a diode-connected NMOS
    input  clk,               // 8 MHz fast, 2 MHz slow, 50 % duty; runs while rst_n is low
    input  rst_n,             // asynchronous reset, active low; the CMFB refreshes on clk meanwhile
    input  slow,              // 0 fast mode, 1 slow mode
    output [3:0] code,        // quantizer code, level (code - 7.5) x 80 mV at 1.8 V
    output valid              // one clock high per frame, code valid from here to the next
);
```

Full scale is ratiometric to VDD, since the feedback DAC switches between the rails and the adder's references come from a resistor ladder across the supply. Block ports, the frame and every control net are in [doc/blocks.md](doc/blocks.md).

## Sign-off

The project needs the `signoff` command (`signoff help`), which judges every figure against the specification's limits in `signoff/thumod.limits.toml` (the modulator) and `signoff/quantizer_core.limits.toml` (the drawn quantizer core, configuration `signoff/quantizer_core.toml`). Only a last line of SIGNOFF PASS is signed off. Everything that is not met or not built yet is listed, with its reason, in [signoff/pending](signoff/pending), which CI prints.

## Set-up

With the kit under `PDK_ROOT` and the tools of this machine kind on the path, the main bench at the typical corner runs with

```
make all && signoff sim signoff/thumod.toml modulator_fast --corner tt
```

and the project's own tests with

```
make test
```

CI (`.ci/run`) installs its packages, builds everything from source with an empty HOME (the stock flow's routed logic among it), runs `make test`, and then `signoff run` on every configuration in `signoff/`, and prints its wall and CPU time. The run of 058da5e on a clean clone took 56 minutes on 8 cores and 362 minutes of CPU (SIGNOFF PASS for quantizer_core, SIGNOFF OPEN for thumod, everything that failed on the pending list), against the 150 minutes of CPU that keep a machine of 2 cores within CI's 120 minutes: that budget is not met (`ci_runtime` in signoff/pending). The machine ran 1.4 to 2.2 times as slow that day as for the runs of 7ddb5df (145 minutes of CPU) and 84e9612 (159): `modulator_fast` at tt took 931 s of CPU on 058da5e and 942 s on the tree before OTA2's change, against 427 s on record; and loading the OTAs with the extracted adder array made their loop-gain benches, which the model's parameter runs repeat, cost about 20 minutes of CPU more at that speed (doc/design-notes/ci-runtime.md has the CPU bench by bench). The fast-mode DC runs (`modulator_fast`) and the comparison's (`model_agreement`) are the longest part. The datasheet's plots need gnuplot (Debian's `gnuplot-nox`), outside CI.

| target | what it does |
|---|---|
| `all` | leaf netlists from xschem, the switch drivers' kit cells extracted, the drawn core, the logic for d_cosim, the logic as kit cells, the logic routed by the stock flow, the gate-level power bench and the model |
| `layout` | the quantizer core's leaf cells and their placement, drawn in Magic by `layout/CELL.tcl`, under `build/layout/CELL/` |
| `layout-png` | redraws `doc/quantizer_core_layout.png` from the core's GDS (KLayout) |
| `netlist` | `build/netlist/CELL.spice` from each `xschem/CELL.sch` |
| `drivers` | the eight kit cells of the switch drivers extracted from the kit's layouts in Magic (capacitance only), and `build/drivers/switch_drivers.spice`, the drivers as every bench simulates them |
| `logic` | `thumod_ctrl` compiled for ngspice's d_cosim (Icarus) |
| `logic-gates` | `thumod_ctrl` synthesised to sky130_fd_sc_hd cells, and written as SPICE for the transistor-level logic benches |
| `logic-power` | the gate-level Icarus bench of the routed `thumod_ctrl` whose activity, with the routed netlist's parasitics, gives OpenSTA the logic's power |
| `logic-reset` | Icarus reset test: no output unknown after reset |
| `logic-flow` | the stock OpenROAD flow on `thumod_ctrl`: the routed netlist and its parasitics under `build/flow/` |
| `logic-slack` | route violations and slack at the slow and fast corners with the 5 % derate, read from that build (bench `logic_flow`) |
| `logic-bench` | the self-checking bench of `thumod_ctrl` around the model's ideal loop, in Verilator, both modes |
| `model` | the real-number model (`model/`) built by Verilator |
| `datasheet-plots` | redraws the datasheet's plots from a sign-off run's model bench (gnuplot) |
| `test` | tests of the project's own measurement scripts |
| `crossings` | each block's shortest bench at the range crossings that the sign-off corners leave out (outside CI, recorded in [doc/crossings.md](doc/crossings.md)) |
| `ota-crossings` | the two OTA loop-gain benches at every crossing of 1.62 and 1.98 V with 0 and 85 °C for tt, ss and ff transistors (outside CI, recorded in doc/crossings.md) |
| `threshold-study` | what the SAR thresholds' errors cost in SNDR, from a model run at `CORNER` (outside CI, recorded in doc/design-notes/threshold-error-cost.md) |
| `clean` | removes `build/` |

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics |
| `spice/` | the top, the integrators, the quantizer core and the control assemblies |
| `layout/` | the Magic scripts of the quantizer core's cells, their shared procs, and the picture script |
| `model/` | the real-number model in SystemVerilog and its runner |
| `rtl/`, `synth/`, `flow/` | the logic, its synthesis script and its flow set-up |
| `benches/` | one ngspice deck a bench |
| `meas/` | measurement scripts in Tcl: DC run, spectrum (SNDR, DR, mean code), datasheet plots |
| `signoff/` | `thumod.toml`, `quantizer_core.toml`, the locked limits and the pending list |
| `sweeps/` | configurations outside CI: the corner crossings |
| `doc/` | block contract, design review, design notes |
| `tests/` | tests of the measurement scripts, with `cases/` written here, and `faults/`, the planted faults |

The loop follows "A 22.4 µW 80 dB SNDR ΣΔ Modulator with Passive Analog Adder and SAR Quantizer for EMG Application" (Chen et al.), Section II, moved to 1.8 V and a synchronous eight-clock frame.
