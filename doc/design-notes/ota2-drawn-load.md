# OTA2's loaded bandwidth on the drawn adder array

## Failure

`ota2_ac` loaded OTA2 with 80 fF a side for the adder's X2 sub-array (2C + C + C), and 1 fF in the states where the frame leaves the adder off. The drawn adder array, extracted with capacitance only, loads X2 with about 201 fF a side in phi1: the four units' 80 fF and about 120 fF of wiring and switch junctions on the X2 units' bottom plates (b0, bh) and the x2 wires, their couplings to the U and X1 sub-arrays' bottom plates among them (adder-array-layout.md gives the nets' totals). With its switches open it still loads X2 with about 29 fF. OTA1 had the same kind of stand-in, 0.36 pF a side for Cs2 and the adder's 8C.

With the drawn array as its load, OTA2 at its 2 µA tail (ota2-current.md) read **4.89 MHz at ss_hot** against the 5 MHz row (`signoff sim signoff/thumod.toml ota2_ac --corner ss_hot`, schematic OTA, extracted adder), and 6.09 MHz at tt. On the stand-in it had read 6.34 MHz at ss_hot.

## Cause

OTA2's current was halved on a margin read from the stand-in, which is 2.5 times lighter than the drawn array.

## Benches

`benches/adder_load.inc` puts the adder array into both OTA loop-gain benches as the next stage; signoff gives the benches its extracted netlist wherever the drawn cell is in use (signoff/thumod.toml). Its controls are its own sources. In the transient they follow the frame, with a SAR search that sets up2, dn1 and up0; U is the input at rest, through 1 kΩ and a switch whose gate stands vdd above it in phi1. In `.ac` each state's loaded run connects the adder as in phi1e (X1, X2 and U on their sub-arrays, top plates on vcm), the heavier of the two phi1 states. Each frame run sets it as the frame does in that state. The phi1 state runs as the frame sets it, with the top plates left free. `ota1_ac` also loads X1 with Cs2 as 214 fF a side (0.2 pF and the 14 fF bottom-plate estimate of integrator2), off in the frame runs. The loaded unity-gain frequency is the lowest over the loaded runs, as before. `model_params` takes its loop crossovers from these two benches, so the model's settling follows.

The startup, step, slew and noise benches (`ota1_startup`, `ota2_startup`, `int1_step`, `ota_slew`, `ota1_noise`, `ota2_noise`) keep their lumped loads; they were not rerun on the drawn array for this note.

## Fix

Attempt 1, kept: OTA2's tail back at 4 units (4 µA), and 3 folding-sink units a side (the pair's 2 µA and the cascode branch's 1 µA), the first cut's currents. The CMFB then still holds vcmc at vbn's level. A 3-unit tail would need 2.5 sink units a side, which units of one size can't give (mirror-width-bins.md). The lvt pair is already in weak inversion, so a wider pair would gain little gm.

OTA2's loop gain at ss_hot, fast mode, state by state, each run's unity-gain frequency of the open-loop differential gain (schematic OTA, extracted adder):

| state, adder | 2 µA tail | 4 µA tail |
|---|---|---|
| idle, connected | 8.72 MHz | 15.8 MHz |
| phi1e, connected | 8.72 MHz | 15.8 MHz |
| phi1 (frame) | 9.38 MHz | 16.9 MHz |
| phi2b, connected | 6.25 MHz | 11.2 MHz |
| phi2bcmb, connected | **4.89 MHz** | **8.76 MHz** |
| phi2bcmb, frame (adder holding) | 7.26 MHz | 13.1 MHz |
| phase margin, lowest state, fast | 83.5° | 79.0° |

At every crossing of 1.62 and 1.98 V with 0 and 85 °C for tt, ss and ff transistors, and at the two passive crossings, both OTAs hold their rows (`make ota-crossings`, doc/crossings.md): OTA2 8.62 MHz at the lowest (ff, 1.98 V, 85 °C, high passives), OTA1 8.93 MHz, phase margins 79.0° and 68.6° or more.

## The modulator with OTA2 at 4 µA

CI run of 058da5e (clean clone, every row at the four sign-off corners), against the CI run of 7ddb5df with OTA2 at 2 µA and the lumped loads:

| figure | 7ddb5df | 058da5e | limit |
|---|---|---|---|
| OTA1, OTA2 unity-gain bandwidth, worst (ss_hot) | 9.93, 6.34 MHz (lumped loads) | 9.09, 8.76 MHz (extracted adder) | ≥ 5 MHz |
| OTA1, OTA2 phase margin, worst | 67.9°, 82.0° | 68.6°, 79.0° | ≥ 60° |
| X2 step against X1, worst, at +150 mV and after the steps | 0.942, 0.930 mV | 0.305, 0.258 mV | ≤ 4 mV |
| OTA2 in-band noise at U, worst (estimate) | 2.50 µV | 1.66 µV | ≤ 10 µV |
| OTA2 common mode 30 frames after power-up, worst | 7.37 mV | 7.64 mV | ≤ 20 mV |
| SNDR fast, slow, worst (model) | 78.67, 78.79 dB | 78.75, 78.76 dB | ≥ 76 dB |
| DR fast, worst (model) | 81.60 dB | 81.56 dB | ≥ 81 dB |
| power at tt, fast and slow; OTA2's share | 90.44, 26.84 µW; 7.17, 2.16 µW | 94.07, 27.94 µW; 10.80, 3.26 µW | ≤ 120, 40 µW |

The listed misses moved as follows: fast-mode power (`power_margin`) 4.0 % higher, under the tenth allowed for this fix; slow mode still meets its aim (27.94 against 28 µW); `bootstrap_stress` (2.063 V) and `quantizer_codes` (4, 5, 4, 5) did not move. The model's settling, whose loop crossovers come from the two benches, moved SNDR by under 0.15 dB at every corner.
