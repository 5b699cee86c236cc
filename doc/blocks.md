# Blocks, nets and the frame

This page is the contract between the blocks of thumod: which nets join them, what each control net does in the frame, and the port order of every subcircuit. A block may change inside freely, but its ports change only here first.

## Levels

| net | level | made by |
|---|---|---|
| vdd, vss | 1.8 V ± 10 %, 0 V | bench |
| vcm | VDD/2 | `ref_ladder` |
| vcmi | about 0.55 V, OTA input common mode | `ref_ladder` |
| vrefp, vrefn | vcm ± 80 mV at 1.8 V (ratiometric) | `ref_ladder` |
| vbn, vbp, vbpc, vbnc | OTA and CMFB bias voltages, scaled by four in slow mode | `bias_mirror` |

## Signal convention

Every differential signal is p minus n. X1 = x1p − x1n rises with the input U = inp − inn, and X2 rises with X1. The quantizer input is Y = U + 2·X1 + X2. Code k (0 to 15) stands for the level (k − 7.5) · 80 mV. The feedback DAC has 15 unit elements a side: element i sends its p-side bottom plate to vdd and its n-side one to vss when `dac_up<i>` is high, and the reverse when `dac_dn<i>` is high, so k elements up give −(k − 7.5) · 80 mV to X1.

## Control nets

The logic runs on both edges of `clk`. Edges e0 to e15 make one frame, e0 rising, half a clock apart (62.5 ns in fast mode, 250 ns in slow mode). Every control net leaves `switch_drivers` as a pair, `name` and `name_b`, both full swing between vdd and vss.

| net | high from | to | use |
|---|---|---|---|
| phi1 | e1 | e4 | input onto Cs and the adder's 4C (bootstrapped), X1 onto the adder's 8C and onto Cs2, X2 onto the adder's 2C + C + C, DAC bottom plates to vcm |
| phi1e | e1 | e3 | Cs and DAC top-plate node to vcmi, Cs2 right plate to vcmi, adder top plates to vcm |
| hold | e5 | e13 | fixed X2 units (C + C) of the adder to vcm |
| strobe | e6, e8, e10, e12 | e7, e9, e11, e13 | comparator evaluates while high; the logic takes `q` on the falling edge |
| phi2b | e5 | e15 | int2 integrates: Cs2 right plate to OTA2 input, left plate to vcm |
| phi2 | e13 | e16 | Cs and DAC top-plate node to OTA1 input |
| phi2d | e14 | e16 | Cs left plates to vcm |
| cma | e1 | e4 | CMFB refresh caps to vcm and vbn; while `rst_n` is low, high with `clk`; high from the release to the first frame |
| cmb | e6 | e12 | CMFB refresh caps across the OTA outputs and the control node; while `rst_n` is low, high with `clk` low |
| rsti | reset | e0 after four warm-up frames | integrators in reset: OTA outputs shorted, OTA inputs to vcmi |
| up<b>, dn<b>, mid<b> | see below | | adder SAR sub-arrays: b = 2 is the 8C (X1), 1 the 4C (U), 0 the 2C (X2) |
| dac_up<i>, dac_dn<i> | e14 | e16 | DAC element i, from the data-weighted selection |

The SAR decision on the falling edge e7 sets `up2` (decision 1) or `dn2` (decision 0), e9 sets `up1`/`dn1`, e11 sets `up0`/`dn0`, and e13 takes the last bit. `up<b>` raises the quantizer threshold by the weight of sub-array b (4, 2 or 1 LSB) and `dn<b>` lowers it. `mid<b>` holds the sub-array's bottom plates at vcm from e5 until its decision. All of `up`, `dn` and `mid` clear at e0, so the bottom plates float from e0 until phi1 takes them at e1. `q` is high when Y is above the present threshold.

While `rst_n` is low, every capacitor plate is held on a reference and the CMFB keeps refreshing: `phi1e`, `hold`, `phi2b`, `phi2d`, `rsti`, `mid<2:0>` and every `dac_up<i>` are high; `phi1`, `strobe`, `phi2`, `up`, `dn` and every `dac_dn<i>` are low; `cma` follows `clk` and `cmb` its complement, so the OTA output common mode settles through reset (the clock must run while `rst_n` is low). `phi1` stays low so that the bootstrapped switches charge their capacitors, and the DAC plates sit at the rails with as many at vdd on one side as at vss on the other, so that the first `phi1` draws no net charge from vcm. From the release to the frame `cma` is high and `cmb` low. The falling-edge nets (`phi1e`, `hold`, `phi2b`, `mid`, and `cma`'s falling half) leave their reset levels at the falling edge before e0, the rising-edge nets (`phi2d`, `dac_up`) at e0, so no reset level overlaps `phi1`. The release passes a two-flop synchroniser, so e0 is the third rising edge of `clk` after `rst_n` rises. Four frames then run with `rsti` still high, and `valid` first rises after the first conversion that follows. `code[3:0]` and `valid` change at e14; `valid` is high from e14 to e16.

## Port order

Buses are written out, most significant bit first where the bit has a weight, element 0 first for the DAC.

| subcircuit | ports |
|---|---|
| `thumod` | vdd vss inp inn ibias clk rst_n slow code3 code2 code1 code0 valid |
| `thumod_analog` | vdd_ota1 vdd_ota2 vdd_bias vdd_ref vdd_comp vdd_sw vdd_boot vss inp inn ibias slow q qb, each control NAME NAME_b in the order of the control table |
| `bias_mirror` | vdd vss ibias slow vbn vbp vbpc vbnc |
| `ref_ladder` | vdd vss vcm vcmi vrefp vrefn slow rsti_b (the fast ladder is on unless slow is high and rsti_b is high) |
| `ota1`, `ota2` | vdd vss inp inn outp outn vcmc vbn vbp vbpc vbnc (outp − outn rises with inp − inn) |
| `cmfb` | vdd vss outp outn vcmc vcm vbn cma cma_b cmb cmb_b |
| `integrator1` | vdd_ota vdd_sw vss csp csn x1p x1n vcm vcmi vbn vbp vbpc vbnc, the phase list, dac_up0 dac_up0_b … dac_up14 dac_up14_b dac_dn0 dac_dn0_b … dac_dn14 dac_dn14_b |
| `integrator2` | vdd_ota vdd_sw vss x1p x1n x2p x2n vcm vcmi vbn vbp vbpc vbnc, the phase list |
| `bootstrap_switch` | vdd vss vin cs add phi1 phi1_b |
| `adder_array` | vdd vss topp topn up_p up_n x1p x1n x2p x2n vcm vrefp vrefn phi1 phi1_b phi1e phi1e_b hold hold_b up2 up2_b up1 up1_b up0 up0_b dn2 dn2_b dn1 dn1_b dn0 dn0_b mid2 mid2_b mid1 mid1_b mid0 mid0_b |
| `comparator` | vdd vss inp inn clk q qb |
| `quantizer_core` | vdd_boot vdd_sw vdd_comp vss inp inn csp csn x1p x1n x2p x2n vcm vrefp vrefn phi1 phi1_b phi1e phi1e_b hold hold_b strobe strobe_b up2 up2_b up1 up1_b up0 up0_b dn2 dn2_b dn1 dn1_b dn0 dn0_b mid2 mid2_b mid1 mid1_b mid0 mid0_b q qb |
| `switch_drivers` | vdd vss, the logic-side nets d_NAME in the order of the control table, then each NAME NAME_b in the same order |
| `control` | vdd vss clk rst_n q, each control NAME NAME_b in the order of the control table, code3 code2 code1 code0 valid |

The control order is `phi1 phi1e hold strobe phi2b phi2 phi2d cma cmb rsti up2 up1 up0 dn2 dn1 dn0 mid2 mid1 mid0 dac_up0 … dac_up14 dac_dn0 … dac_dn14`. The phase list is `phi1 phi1_b phi1e phi1e_b hold hold_b phi2b phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b`.

The assemblies take each block's supply on its own pin, so that the power bench reads each block's current on its own branch, and `thumod` joins them all to vdd: in `thumod_analog`, `vdd_ota1` and `vdd_ota2` feed the OTAs, `vdd_bias` the bias mirror, `vdd_ref` the reference ladder, `vdd_comp` the comparator, `vdd_boot` the bootstrapped switches, and `vdd_sw` the rail that the DAC's bottom plates switch to with the n-wells of every analog switch (the integrators', the CMFBs' and the adder's); `control`'s vdd feeds the switch drivers. Every pin of `thumod_analog` belongs on the analog supply, `control`'s on the digital one. In `integrator1` and `integrator2`, `vdd_ota` is the OTA's and `vdd_sw` the network's; in `quantizer_core`, `vdd_boot`, `vdd_sw` (the adder's wells) and `vdd_comp`.

In `adder_array`, `up_p` and `up_n` are the bottom plates of the U sub-array, which the bootstrapped switches drive in phi1 (port `add` of `bootstrap_switch`), and `topp`, `topn` are the top plates that go to the comparator. In `integrator1`, `csp` and `csn` are the left plates of Cs, which the bootstrapped switches drive in phi1 (port `cs`).
