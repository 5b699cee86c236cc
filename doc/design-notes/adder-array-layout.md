# Adder array layout

`layout/adder_array.tcl` draws `adder_array` in Magic (`make build/layout/adder_array/adder_array.gds`): 32 MIM units of 3 × 3 µm (cap_mim_m3_1) in one common-centroid array with a ring of 28 dummies, and the 56 transistors of the 28 transmission gates in two mirrored banks. Zero DRC errors in KLayout and in Magic's full rules, LVS match (88 devices, 37 ports), 12 570 µm² (`signoff run signoff/quantizer_core.toml --only drawn`).

## Unit map

North row first; the script draws this table in a loop and stops with an error if any sub-array's centroid is off the array's centre.

| | | | | | | | | |
|---|---|---|---|---|---|---|---|---|
| D | D  | D  | D  | D  | D  | D  | D  | D  | D |
| D | PH | NH | N2 | P2 | PU | NU | N2 | P2 | D |
| D | P2 | N2 | N0 | P0 | P2 | N2 | NU | PU | D |
| D | PU | NU | N2 | P2 | P0 | N0 | N2 | P2 | D |
| D | P2 | N2 | NU | PU | P2 | N2 | NH | PH | D |
| D | D  | D  | D  | D  | D  | D  | D  | D  | D |

P2/N2: b2p/b2n (8 units, X1 and the DAC's top bit); PU/NU: up_p/up_n (4 units, U and the middle bit); P0/N0: b0p/b0n (2 units, X2 and the low bit); PH/NH: bhp/bhn (2 units, X2 held); D: dummy, top and bottom plate shorted through the kit's own via3 stub and tied to vss, so LVS drops it.

- The columns run P N N P P N N P: each side's four columns have their centroid on the centre line, and a column holds one side only.
- Every sub-array is point-symmetric about the array's centre, and each n column repeats the p column next to it, so every p sub-array and its n twin share one centroid, the centre.
- Pitch 6.0 × 4.6 µm: the kit's unit is 4.86 µm of metal3 wide (its bottom plate carries a via3 stub), and capm.11 asks for 1.34 µm from a MIM to any other net's metal3.

## Wiring

- **Bottom plates** go down from below the array. Each unit has a via2 in its own plate's margin, between the MIM and the via3 stub. It lands on a metal2 column track under its own column, one track per net of that column. The tracks run south to metal3 buses in the channel band between the two banks: p buses on the PMOS-half tracks, n buses on the NMOS-half tracks. A bottom-plate wire therefore runs under its own side's units only, and the other side's top plates never pass over it.
- **Top plates**: a metal5 strap over each column, with a via4 on every top plate, joins the column's four units. The p straps run north over the dummy row to the topp bus (metal5). The n straps step down to metal4 short of it, pass under it and join the topn bus (metal4) beyond. Each bus then drops on metal4 to its reset switch: topp down the west side of the array and topn down the east side, mirror images of each other. Both sides see the same strap lengths over the same dummy row and the same kind of drop. The topp–topn coupling (the four crossings and the array's four p|n column boundaries) adds equally to both. Extraction: **topp 49.67 fF, topn 48.57 fF** of wiring in total, 2.2 % apart.
- **Switches**: each bank has one NMOS row and one PMOS row facing a metal2 channel. Every net of the bank has one track in each half, and the two tracks are joined by a metal3 connector where the bank meets the array. Drain and source stripes reach into the channel on metal1, and gates drop on metal3 to the 24 control tracks (metal2) along the south edge. The control pins are metal3 stubs at that edge. Going outward from the array, the order is: the top-plate reset, b2's four switches, up's three, b0's four, bh's two. Each group lies next to the junction with its sub-array's bus. The wide PMOS gates to vrefp (10, 5 and 3.5 µm) are 4, 2 and 2 one-finger units of 2.5, 2.5 and 1.75 µm; LVS merges them. On the n side the switch to vrefp again carries the wide PMOS, so the two banks are mirror images in geometry and differ only in their gate nets.
- **Ports**: x1p, x2p, up_p, vcm, vrefp, vrefn on metal2 at the west edge; x1n, x2n, up_n at the east edge; topp (metal5) and topn (metal4) at their buses' outer ends, north of the banks; vdd and vss on their metal1 rails, which run the full width.

## Wire loads: estimate against extraction

The schematic's `cw_*` capacitors are gone from `xschem/adder_array.sch`. The figures below are from `build/signoff/quantizer_core/netlists/adder_array.spice` (capacitance only): the total on the net, and its part to vss. Coupling to the side's own bottom plates (topp–b2p 12.2, topp–up_p 5.1, topp–b0p 2.7, topp–bhp 2.5 fF) acts in parallel with the units, which makes it part of the weights; it runs about 1.3 fF a unit, and 1.5 fF a unit on b2.

| net | estimate | extracted total | of it to vss |
|---|---|---|---|
| topp / topn | 10 fF | 49.7 / 48.6 fF | 17.4 / 16.2 fF |
| b2p / b2n | 8 fF | 69.9 / 73.3 fF | 14.8 / 12.1 fF |
| up_p / up_n | 6 fF | 59.8 / 62.3 fF | 10.3 / 10.3 fF |
| b0p / b0n | 3 fF | 51.3 / 53.4 fF | 6.6 / 7.1 fF |
| bhp / bhn | 3 fF | 46.0 / 46.8 fF | 7.3 / 7.8 fF |

The b2 estimate included the bottom plates. The extraction gives that too: each unit's metal3 plate to the substrate is in the vss figures (b2p, 8 units with their track: 14.8 fF), a load that the kit's MIM model leaves out. No estimate stood for something that the extraction lacks. The bottom-plate nets couple to each other through their parallel column tracks and buses (b2p–up_p 16.0 fF, up_p–b0p 11.5 fF, b0p–bhp 11.7 fF). All of them are driven whenever they carry charge that counts. The n bottom plates carry 0.8 to 3.4 fF more than the p ones because their buses lie further from the array.

## Benches on the extracted cell

The `[[cell]]` block for adder_array is in signoff/thumod.toml. Each bench was run with `-j 2`. The schematic figures come from the same bench with that block commented out, after the estimates had been removed.

| bench, corner | extracted | schematic |
|---|---|---|
| `unit_cap_mismatch` tt, 30 samples: dac_unit_error_pct σ | 0.159 % | 0.159 % |
| `unit_cap_mismatch` tt, 30 samples: adder_unit_error_pct σ | 0.144 % | 0.144 % |
| `quantizer_levels` tt: code_errors | 1 | 0 |
| `quantizer_levels` tt: threshold_error_lsb | 0.049 | 0.038 |
| `quantizer_levels` tt: gain_mv_per_lsb | 17.11 | 18.69 |
| `quantizer_levels` ss_hot: code_errors | 2 | 2 |
| `quantizer_levels` ss_hot: threshold_error_lsb | 0.058 | 0.043 |
| `quantizer_levels` ss_hot: gain_mv_per_lsb | 15.75 | 17.00 |

`unit_cap_mismatch` draws its own kit instances and reads no block netlist, so its two columns are the same run. In `quantizer_levels` the top plates' 17 fF to vss and their 5 fF to each other lower the comparator's input by 8 to 9 %. At tt this costs one case: Y = 6.9 LSB is coded 15. `quantizer-kickback.md` already records this case for the `quantizer_codes` row: read high after up moves, where the comparator's kick turns differential. With the old 10 fF estimates the schematic also missed one case at tt (signoff/pending). At ss_hot both versions miss the same two cases: 3.9 coded 12 and 6.9 coded 15.

Mending attempts on the layout (extraction figures, and `quantizer_levels` at tt where it was run):

1. First cut: each channel track ran the whole bank, and the top-plate track lay between x1 and bh. topp carried 68.9 fF, of which 8.7 fF went to x1p and 11.2 fF to bhp. The bhp coupling alone would have made the held X2 half 28 % heavy. Fix: each track now runs only from its outermost switch to the junction, and the top-plate track sits at the channel's edge. topp fell to 50.5 fF, with 0.09 fF to x1p and 2.5 fF to bhp, in proportion to the units. `quantizer_levels` tt: 1 error, 17.03 mV/LSB. The first cut was not simulated.
2. Top-plate metal4 (the n straps north of the array, the topn bus, both drops) narrowed from 1.0 and 0.6 µm to 0.5 and 0.4 µm: topp 49.7 fF, topn 48.6 fF. Kept. `quantizer_levels` tt stays at 1 error.
3. Tried and not kept: 2 µm more between p and n columns (symmetric, so the centroids held). topp–topn fell from 5.16 to 4.38 fF, but the longer bus raised topp–vss from 17.4 to 18.6 fF. The load seen differentially (to vss plus twice the mutual) went only from 27.7 to 27.4 fF, for 560 µm² more. Not simulated.

What is left of topp's load is the array's own: the straps over the north dummy row and the edge columns beside the side dummies (6.3 fF: that much goes when the dummies are left floating), the bus and the drop to the reset switch, and the p|n column boundaries. The case at tt lies in the comparator's margin, 1.7 mV at the comparator against 1.9 mV on the schematic. The next remedy remains the one in `quantizer-kickback.md`: equal bottom-plate impedances on the two sides.

## Design failures met while drawing

- **Stripes of narrow devices taken for ring pieces.** `lay::device` counted a metal1 box as a drain/source stripe only if it was more than twice as tall as wide. The 0.42 and 0.55 µm NMOS stripes are 0.23 µm wide, so they were filed under `ring` and the device had no `sd`. Fix in `layout/lib.tcl`: the ratio is now 1.5, which still leaves out the gate pads (wider than tall) and the ring bars.
- **PMOS box height.** With `botc 0` the kit's generator makes the PMOS box 1.31 µm taller than W, not the 1.66 µm of the two-pad device, so the first placement missed the vdd rail. The script now checks every PMOS box top against the rail.
- **N-well spacing (nwell.2a).** Each PMOS has its own well, with gaps under 1.27 µm between them. Fix: one n-well painted over each bank's PMOS row.
- **Metal3 spacing (m3.2) at via2 pads.** The kit's via2 draws 0.38 × 0.33 µm of metal3, so metal3 lines at a 0.6 µm pitch with vias on them came 0.26 to 0.29 µm apart. Fix: channel tracks and control stubs at a 0.7 µm pitch.
- **Via2 near the MIM (capm.8).** Magic's via2 is 0.28 µm wide, so a column via 0.23 µm from the MIM's edge sat 0.09 µm from it. Fix: the three column tracks at 3.46, 3.88 and 4.30 µm into the unit, 0.12 µm clear of the MIM, with the third one touching the via3 stub.
- **Top-plate track beside x1p and bhp**: see attempt 1 above.
