# Quantizer core layout: floor plan, what is drawn, the planted fault

The core is three leaf cells, each drawn by its own Magic script under `layout/` from the kit's device
generators (notes: comparator-layout.md, adder-array-layout.md, bootstrap-switch-layout.md), and
`layout/quantizer_core.tcl`, which places them. `make layout` draws all four under build/layout/;
`make layout-png` redraws doc/quantizer_core_layout.png (KLayout, layout/png.py) from the core's GDS.

## Floor plan
- The adder array at the origin: its two mirrored switch banks along the south edge, the 8 x 4
  common-centroid MIM array with its dummy ring in the middle of the north half.
- The bootstrapped input switches of the p and n sides in the free corners west and east of the array,
  4 um above the banks' vdd rail, their sampling switches and vin/cs/add pins on their south edge,
  towards the adder's up_p/up_n ports at the banks' outer ends.
- The comparator on the array's centre line, 6 um north of the top-plate straps, its inputs on its
  south edge.

## What is not drawn
The core cell is a placement: the wires between the cells (top plates to the comparator's inputs,
add to up_p/up_n, the rails) are not drawn, so the core is in no DRC or LVS run as a whole and those
wires' capacitance is in no figure. The signed-off configuration `signoff/quantizer_core.toml` judges
the three leaf cells; the modulator benches join the extracted leaf cells through
`spice/quantizer_core.sp`. The row `core_wiring` in signoff/pending holds it.

## Planted layout fault
`tests/faults/adder_b0_on_bh.patch` wires the p side's two b0 units to the bh sub-array's net, a slip
of one word in the adder script's net table. The unit map and its centroid check are untouched, so
the script draws; LVS of adder_array reports 7 capacitors against 8 on topp's b2/b0 groups and the
b0p net unmatched (signoff extract on a patched copy of this revision). It is a `[[fault]]` of
signoff/quantizer_core.toml with `fails = "lvs"`.

## Failures met while placing
- A first placement probed each cell's box by placing it at the origin and deleting the selection;
  `lay::place` clears the selection, so the probe stayed, overlapping the adder's p bank. The script
  now selects the probe instance by name before deleting it.
