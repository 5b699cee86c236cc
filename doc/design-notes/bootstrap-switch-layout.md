# Bootstrapped switch layout

`layout/bootstrap_switch.tcl` draws the cell in Magic: 33.6 x 35.9 um (1207.7 um2), zero DRC errors in the KLayout deck and in Magic's full rules, LVS match (`signoff run signoff/quantizer_core.toml --only drawn`).

## Floor plan and wells

- Bottom edge (faces the adder array): M10 (vin to cs, W 3) and M11 (vin to add, W 1), with the vin, cs and add pins. C1 sits beside the device rows on the left; its bottom plate (cbot) straps straight into the cbot trunk, its top plate (ctop) rises on metal4 to the M1/M5 row.
- Row A, one deep n-well (vdd) split by an n-well divider into two isolated p-wells: cbot (M10, M11, M9, M8) and gm (M3). One deep n-well, not two: two would sit 6.3 um apart (dnwell.3).
- Row B, the vdd PMOS (M6, M9p, M12): their n-well is merged with the deep n-well's ring, which surrounds the deep n-well, so the 4.5 um spacing of n-well to deep n-well (nwell.7) does not apply.
- Row C, the substrate NMOS (M2, M7, M4, M9n), bulk vss, the only substrate tap.
- Row D, M1 and M5 in their own n-well on ctop, more than 4.5 um from the deep n-well.
- Top edge: phi1, phi1_b, vdd, vss.
- The deep n-well's ring: n-well from 0.4 um outside to 1.03 um inside the deep n-well (nwell.5a, nwell.6), drawn by the kit's `sky130::deep_nwell_draw`, with its tap on vdd.
- Extraction of an nfet in an isolated p-well, tried on one device first: the bulk comes out as the p-well's own net (the net of the ring tap, cbot or gm), not the substrate.

## Well junctions (cw_pwb, cw_pwm)

Magic gives the p-well to deep n-well junction as a linear capacitance (`defaultoverlap pwell well dnwell dwell 120`, 0.12 fF/um2, area only). It does not give a diode device, so netgen has nothing to compare and LVS agrees with the schematic. The drawn p-wells:
- cbot: 9.02 x 5.46 um, 49.2 um2, 29.0 um perimeter.
- gm: 2.78 x 5.46 um, 15.2 um2, 16.5 um perimeter.

The kit's junction model (`sky130_fd_pr__model__parasitic__diode_pw2dn`, continuous models) has cj = 0.382 fF/um2 at tt (0.302 at ff), mj 0.34, pb 0.588 V, and cjsw = 0.374 fF/um, mjsw 0.23. At zero bias that is:
- cbot: 18.8 fF of area plus 10.9 fF of perimeter. At 0.9 V reverse it is about 22 fF, against Magic's 5.9 fF.
- gm: 5.8 fF plus 6.2 fF.

So about 16 fF on cbot and 6 to 10 fF on gm (to vdd) are missing from the extracted netlist. No ideal element is put back in its place. A run with the kit's diode added to the extracted netlist was tried, but its netlist did not load, so the effect of the missing junction load is not measured.

## Estimates against the extraction

The four ideal capacitors are gone from the schematic. The figures below are from build/extracted/bootstrap_switch.spice, capacitance only.

| estimate | was | extracted |
|---|---|---|
| cw_cbot, cbot to vss (with the bottom plate) | 10 fF | 9.09 fF to vss. cbot has 48.1 fF in all: 22.7 to ctop, 7.97 to vdd, 2.88 to x, 1.67 to g |
| cw_g, g to vss | 5 fF | 1.64 fF to vss. g has 12.0 fF in all: 2.58 to gm, 1.77 to vdd, 1.67 to cbot, 1.57 to ctop |
| cw_pwb, cbot p-well to vdd | 8 fF | 7.97 fF cbot to vdd (Magic's 5.9 fF linear junction plus wiring); see above |
| cw_pwm, gm p-well to vdd | 2 fF | 3.34 fF gm to vdd (1.8 fF junction plus wiring) |

The 22.7 fF from cbot to ctop is C1's metal4 top pad over its own metal3 plate. Magic counts it as wiring on top of the MIM device, so the extracted C1 reads about 4.5 % large.

## Design failure: long trunks side by side loaded x, g and vin

The first drawing had every multi-row net on a metal3 trunk in one column left of the rows, 0.4 um apart.

`bootstrap` on the extracted cell gave:
- Stress: 1.934 V at tt (schematic 1.841) and 2.052 V at ff_hot (schematic 2.006). The worst pair was M1 drain to gate.
- Input charge: 0.0223 pC at tt and 0.0243 pC at ff_hot.

Cause:
- x carried 18.3 fF of wiring, 4.7 fF of it to gm and 3.6 fF to cbot from the neighbouring trunks. At turn-on M7 dumps x's charge into cbot, which lifts ctop over g.
- The vin trunk ran beside the g and n9 trunks (2.25 and 4.16 fF), which swing after the switch opens and draw charge from the input.

Fix:
- The trunks lie over the rows, 1.4 um apart, each moving net between quiet ones: x and n9 beside vdd and vss, vin between phi1 and phi1_b.
- In every channel, vin has an empty or quiet track on each side.
- C1 now sits beside the rows.

Result: x drops to 11.7 fF, g to 12.0 fF, and vin carries 0.73 fF to g and 0.71 fF to n9.

## Extracted against schematic

`bootstrap` is at both vdiff. `switch_ron` is at ss_cold.

| row, corner | schematic | extracted |
|---|---|---|
| bootstrap_input_charge, tt | 0.0105 pC | 0.0153 pC |
| bootstrap_input_charge, ff_hot | 0.011 pC | 0.0162 pC |
| bootstrap_stress, tt | 1.841 V | 1.849 V |
| bootstrap_stress, ff_hot | 2.006 V (out of reach) | 2.008 V (worst pair M9n gate to bulk, phi1 itself) |
| switch_ron_cs, ss_cold | 1.81 kOhm | 1.815 kOhm |
