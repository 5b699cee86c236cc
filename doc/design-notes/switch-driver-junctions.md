# Switch drivers simulated from the kit cells' layouts

The switch drivers (`xschem/switch_drivers.sch`) are eight kit cells, `sky130_fd_sc_hd__buf_1`, `buf_2`, `buf_4`, `buf_8` and `inv_1` to `inv_8`. Until now every bench simulated them from the kit's SPICE netlist, whose transistors have no junction areas (`ad as pd ps` default to zero) and which has no wiring, so each driver output was lighter and each edge cheaper than on silicon.

## What is simulated now

`make drivers` (part of `make all`) extracts the eight cells from the kit's own layouts (`libs.ref/sky130_fd_sc_hd/mag`) in Magic, capacitance only (`layout/kit_cells.tcl`), and writes `build/drivers/switch_drivers.spice`: the drivers' subcircuit from xschem with the eight extracted cells ahead of it (`layout/switch_drivers_netlist.tcl`, which refuses a cell whose ports differ from the kit netlist's order or whose transistors have no junction areas). The `switch_drivers` entry of `signoff/thumod.toml` gives that file as the drivers' netlist, so every bench that simulates the drivers, deck or command, gets the extracted cells.

Each extracted transistor carries its drawn diffusion, for example in `buf_8` ad = as = 0.088 µm² and pd = ps = 0.92 µm for the 0.65 µm NMOS fingers and 0.135 µm², 1.27 µm for the 1 µm PMOS fingers (shared diffusions), and each cell its wiring and well capacitance (in `buf_8` 0.67 fF from X to the internal node, 0.68 fF from X to VPWR, 0.49 fF to VGND).

signoff's own way was tried first: a `[[cell]]` entry for each kit cell with `parasitics = "c"` (and `schematic = ""`, so that the kit's netlist is what the layout is matched against) is accepted, and `signoff extract` writes the extracted cell, but a bench that simulates `switch_drivers` still got the kit's SPICE of the eight cells, with the entries alone and with the cells also listed in `[library] cells`. signoff/pending keeps that as a `tool:` row.

## Charge per edge, buf_8

A scratch deck (not a bench of the project) drove one `buf_8` at tt, 1.8 V, 27 °C, with a 100 ps input edge, and integrated the supply current over 5 ns after each input edge:

| netlist | no load, output rising | no load, output falling | a cycle | 100 fF load, a cycle |
|---|---|---|---|---|
| kit SPICE | 17.0 fC | 27.5 fC | 44.5 fC | 231 fC |
| extracted from the kit layout | 23.4 fC | 36.4 fC | 59.8 fC | 247 fC |

The cell's own charge a cycle rises by 34 % (15.3 fC, as if 8.5 fF more were switched at 1.8 V); under a 100 fF load the difference stays 15 fC, so it is the cell's diffusion and wiring, not a change of drive.

## Benches rerun (this branch, tt unless named, drivers extracted; the rows at ss_cold and ff_hot ran later, with the ladder by mode of ladder-slow-mode.md as well)

| bench | figure | before (CI run of 58fb33c) | now | limit |
|---|---|---|---|---|
| `control_frame` | frame_errors | 0 | 0 | 0 |
| `control_frame` | worst_edge_ns | 0.423 ns (this branch before the change) | 0.456 ns | |
| `control_frame`, ss_cold and ff_hot | frame_errors; worst_edge_ns | 0 | 0, 0; 0.670, 0.393 ns | 0 |
| `bootstrap` | input_charge_pc, vdiff 0.3 and 0.6 V | 0.0138 pC | 0.0139, 0.0140 pC | ≤ 0.05 pC |
| `bootstrap` | stress_v | 1.899 V | 1.888 V | ≤ 1.98 V |
| `bootstrap`, ff_hot | input_charge_pc; stress_v | stress 2.066 V | 0.0142 pC; 2.063 V | ≤ 0.05 pC; ≤ 1.98 V (out of reach, pending) |
| `power` | analog part, fast and slow mode | 66.2, 28.7 µW | 66.6, 28.8 µW | total ≤ 120, 40 µW |
| `switch_ron` | cs_vcm_kohm | | 0.557 kΩ | ≤ 5 kΩ (row at ss_cold) |

`switch_ron` does not simulate the drivers (its phases come from ideal sources), so its figure cannot move; it was run to confirm that the bench still reads its netlists.

## A wrong extraction on the way

The first extraction script began with `extract no all` and then turned on `extract do capacitance` and `extract do coupling`. Magic then wrote coupling capacitances a hundred times too large (10 fF from A to VGND in `inv_1`, 83 fF from VPWR to the internal node of `buf_8`), against 0.05 and 0.49 fF with Magic's default extraction settings, which agree between the kit's .mag and its GDS. `layout/kit_cells.tcl` keeps the defaults.
