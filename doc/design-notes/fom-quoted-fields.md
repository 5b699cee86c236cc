# Figure of merit: signoff's values.csv quotes a field that holds a comma

`meas/fom.tcl` split each line of a run's `spec/values.csv` at every comma. Its test cases were written here with plain fields, and passed. On the CI run of 7ddb5df it failed at once: signoff writes the place of a mismatch row as one quoted field, `comparator_offset,"tt, sigma of 30 samples",3.65...,mV,configured`, which split into six fields and was rejected as garbled, so no FoM could be read from a real run.

Fix: `fom::split_csv` reads a line as CSV (a field in double quotes may hold commas, `""` in it is one quote, a quote left open fails), and `tests/cases/fom/quoted.csv` copies the shape of signoff's lines (a quoted place, a quoted row name, a quoted field with quotes inside) with a known answer of 160 dB in each mode; the old split fails that case. On the CI run's values the script now gives 159.88 dB fast and 159.40 dB slow.
