# Loop filter

The loop filter is two switched-capacitor integrators, each built around a single-stage folded-cascode OTA with its own switched-capacitor CMFB. One bias mirror feeds both OTAs and the CMFB reference. The leaves (`bias_mirror`, `ota1`, `ota2`, `cmfb`) are xschem schematics. The integrators are SPICE assemblies in `spice/integrator1.sp` and `spice/integrator2.sp`. Each assembly is split into a `_network` subcircuit (capacitors, switches, CMFB) and a top that joins the network to its OTA. The AC benches use that split to put a loop probe between the two without copying any of the circuit.

## Bias

The bench sinks 1 µA into `ibias`. Every mirror device is a repeated unit of one size, `nfet_01v8` 1.5/1 or `pfet_01v8` 2/1, carrying 1 µA in fast mode. Width scaling across the kit's model bins does not hold a ratio (see `mirror-width-bins.md`). The input unit and the vbp unit are cascoded, so both see the same V_DS as the OTA devices they set. Without this, the common-mode offset at ff_hot missed its limit (see `cmfb-common-mode-offset.md`). vbn reaches the pin through a poly resistor and is held by 0.5 pF.

In slow mode three more input units are switched in by their gates, so the 1 µA is shared by four units and every mirrored branch carries a quarter. The gates are switched, not the drains, so no switch resistance sits in a mirror path. A small inverter inside the block makes `slow_b`.

| branch | fast | slow |
|---|---|---|
| input (from the bench) | 1 µA | 1 µA |
| vbp, vbnc, vbpc | 1 µA each | 0.25 µA each |

## OTAs

The input pair is `pfet_01v8_lvt`. A regular PMOS pair at vcmi = 0.55 V leaves no tail headroom at 1.62 V and 0 °C (see `ota-input-pair-headroom.md`). Every folding sink is gated by vcmc, so the CMFB sets the whole sink current and the `vbn` port of the OTA is not used inside. OTA1's sink and top-source units are series-parallel strings of the mirror units, long devices at the units' own V_GS, for flicker noise; its pair is sized for offset (see `ota1-noise-and-offset.md`).

| | ota1 | ota2 |
|---|---|---|
| tail | 12 units, 12 µA | 4 units, 4 µA |
| input pair (lvt) | 90/1.5, 10 fingers | 30/0.5 |
| sinks on vcmc, each side | 8 units, each 4 strings of 4 in series | 3 units |
| folding cascodes, NMOS and PMOS | 4/0.5 | 2/0.5 |
| top sources, each side | 2 units, each 3 strings of 3 in series | 1 unit |
| across the outputs | 50 fF | none |
| supply current, fast / slow | 16 / 4 µA | 6 / 1.5 µA |

## CMFB

The sense caps are 50 fF from each output to vcmc. Two 100 fF refresh caps are charged between vcm and vbn in `cma` and placed between the outputs and vcmc in `cmb`. In steady state the output common mode minus vcm equals vcmc minus vbn. Each frame cuts the common-mode error to about a third, so a start at either rail settles within 20 mV in the four warm-up frames. All eight switches are LVT transmission gates of minimum size.

## Integrators

Integrator 1 has Cs = Ci = 45 units and the DAC has 15 units a side, all `cap_mim_m3_1` of 3.18 × 3.18 µm (22.2 fF at tt), each a separate instance. The DAC top plates and the Cs right plate form one node, reset to vcmi in phi1e and joined to the OTA input in phi2. Ci runs from each summing node to the output of the other polarity. MIM bottom plates face the driven nodes (Cs left plates, DAC bottom plates, OTA outputs), and 7 % of the capacitance is added there as an estimate, since the kit model has none. Integrator 2 uses 9 units for Cs2 and for Ci2 (0.2 pF).

| switch | device | Ron from `switch_ron` |
|---|---|---|
| Cs left plate to vcm, phi2d | LVT TG, 5 µm | 1.84 kΩ at ss_cold |
| int1 reset short, outputs | LVT TG, 2 µm | 3.39 kΩ at ss_cold |
| int2 reset short, outputs | LVT TG, 1 µm | 9.11 kΩ at ss_cold |
| top-plate node to vcmi, to summing node | TG, 2 µm | not measured: no port reaches it |
| DAC bottom plates to vcm | LVT TG, 0.42 µm | not measured |
| DAC bottom plates to vdd / vss | PMOS / NMOS, 0.42 µm | not measured |
| int2 plates, summing-node resets | TG, 1 µm | not measured |

## Benches

Each bench drives the frame of `doc/blocks.md` from pulse sources with 100 ps edges, through 200 Ω a net. The reset frame, four warm-up frames with `rsti` high, and the normal frames follow. vcm = VDD/2 and vcmi = 0.306 · VDD come from sources through 1 kΩ, as from a resistor ladder. The bootstrapped switch is stood in for by a kit NMOS whose gate a bench source lifts to VDD above the input. In `ota1_ac` and `ota2_ac` the next stage is the adder array itself (extracted, benches/adder_load.inc), with Cs2 as 214 fF a side on X1; the startup, step and noise benches load X1 by 0.36 pF a side (Cs2 and the adder's 8C) and X2 by 80 fF (ota2-drawn-load.md).

- `ota1_ac`, `ota2_ac` run 12 frames, take the OTA inputs, outputs and vcmc at the end of each switch state of the last frame, and hold them through 1 GH inductors for an .ac run in that state. The loop gain comes from Tian's method with a differential voltage and current probe at the OTA inputs. `pm_deg` is the worst over the states, with the next-stage load connected only in phi1 as in the frame, and also with it connected throughout. `ugbw_mhz` and `loop_crossover_mhz` are the lowest over the states with the load on throughout. `ugbw_mhz` is the unity-gain frequency of the OTA's own gain (output over input at its pins, in the voltage-injection run), so it includes the next stage and Ci in series with the summing node. `gain_db` is that gain at 10 Hz. `offset_mv` is the drift of X1 per frame with zero input and codes 7 and 8 alternating, referred to U. In slow mode the bandwidth figures carry `_slow` in their names.
- `ota1_startup`, `ota2_startup` start the outputs at a rail by `.ic` and print the common-mode error 30 frames later, at the end of warm-up, and the first frame after which it stays within 20 mV.
- `switch_ron` forces 2 µA through a switch of the real assemblies and reads the added drop against a matching time without it.
- `int1_step` applies +150 mV with code 8 in the last warm-up frame and then code 10 twice, and compares the two X1 steps.

## Results

All figures are schematic-level, from `signoff sim` of each bench. Fast mode unless noted.

| figure | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| ota1 ugbw_mhz | 12.95 | 12.43 | 10.70 | 12.81 | ≥ 5 |
| ota1 loop crossover, MHz | 5.30 | 5.13 | 4.39 | 5.17 | |
| ota1 pm_deg, fast / slow | 70.3 / 70.5 | 70.0 / 70.1 | 69.2 / 69.5 | 70.3 / 70.9 | ≥ 60 |
| ota1 gain_db | 65.3 | 66.3 | 65.3 | 63.7 | |
| ota1 offset_mv | 0.014 | 0.012 | 0.013 | 0.018 | 3, project |
| ota1 ugbw_slow_mhz | 4.29 | 4.09 | 3.42 | 4.19 | |
| ota2 ugbw_mhz | 13.75 | 13.96 | 11.42 | 13.71 | ≥ 5 |
| ota2 pm_deg, fast / slow | 77.3 / 77.6 | 77.5 / 77.6 | 76.7 / 77.1 | 77.0 / 77.5 | ≥ 60 |
| ota1 cm_error_mv, worst of 4 | 7.40 | 4.65 | 4.75 | 9.01 | ≤ 20 |
| ota2 cm_error_mv, worst of 4 | 7.24 | 5.12 | 4.67 | 8.10 | ≤ 20 |
| cs_vcm_kohm | 0.54 | 1.84 | 1.35 | 0.34 | ≤ 5 at ss_cold |
| int1_step step_mismatch_mv | 0.034 | 0.018 | 0.019 | 0.058 | |
| int1_step step1_error_pct | 0.48 | 0.55 | −0.65 | 0.06 | |

The worst phase margin is in the idle state (from e0 to e1, and from e4 except in cmb), where β is near 0.9 and no next stage loads the output. With the load left on there, the margin would read about 82°. The lowest bandwidth is in the integrating state. The static supply current of the bias mirror and both OTAs is 26.1 µA in fast mode and 8.6 µA in slow mode at tt, including the 1 µA reference, from a DC run of the leaves (46.9 µW and 15.4 µW at 1.8 V).

## Not done yet

No `.noise` run has been made, and no mismatch sample, so the offset above is systematic only. The loop crossover is printed with the next stage on in the integrating state, where the frame has it off, so it is pessimistic for settling (7.9 MHz at tt without it). The benches stand in for the reference ladder and the bootstrapped switch, and none has been run against those blocks.
