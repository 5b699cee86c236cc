# logic_bench: checks that could not fail

Three parts of the first cut of `benches/logic_bench.sv` passed, or would have passed, whatever the logic did:
one figure that was too good, one deliberate slip on a copy of the logic that went unseen, and one check that
two-state simulation cannot fail.

**DC levels on the code grid.** The first DC sweep stepped from −7.5 to +7.5 LSB in half-LSB steps, and the
mean code of every level came out exactly on the level (worst 0.000 LSB). On a code centre the ideal loop
settles on one code, and halfway between two codes it alternates between them over an even number of frames,
so the mean is exact whatever the first integrator does, and the mean check tested nothing about the loop.
Fix: 31 levels from −7.4 to +7.4 LSB in steps of 0.49 LSB, off the centres and the thresholds. The mean
is then off by the first integrator's change over the 32 frames divided by 32, worst 0.042 LSB in both modes
against a tolerance of 0.15 LSB.

**A slip that changed nothing.** The first phase slip tried, `hold` ending one edge early (`e <= 11` in place
of `e <= 12` in the RTL's phase function), gave no failure. `hold` is a falling-edge flop, so its level is
only computed at odd edges, and the two conditions agree on every odd edge: the slip was no slip. Slips that
move a net by a whole edge of its own kind (`phi2b` falling at e13, `cmb` at e14) gave 12,016 failures in
each mode. A slip meant to test a check has to be one that changes the logic's outputs.

**Unknown levels.** The bench runs in Verilator, which simulates two states, so a check that no output is
unknown after reset can never fail there. The bench does not count such a check. Instead every flop starts
from a random level (`--x-initial unique`, `+verilator+rand+reset+2` with a fixed seed a run), and the reset
checks require every output at its reset level 1 ps after the first assertion. With the falling-edge flops'
reset made synchronous on a scratch copy, that check saw `phi1`, `strobe`, `phi2`, `up` and `dn` still at
their random start levels and failed. Unknown levels as such stay with the Icarus test `logic_reset`.
