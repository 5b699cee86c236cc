# control_frame: ngspice control-language traps

The first run of `control_frame` at tt printed `frame_errors = 103`, every driver output, although the
edge counts of each net matched the frame table.

Two things in the deck's check were wrong, not the circuit. In a `.control` block, `let level = wave[j] > threshold`
is a `let` with its output redirected to a file named `threshold`, so `level` was never set; comparisons in `let`
lines must use `gt`, `lt` and `ge`. And `vector(n)` is the ramp 0 to n − 1, not n zeros, so the expected levels
of the reset and warm-up samples were taken from the ramp. The fix is `gt` throughout and `0 * vector(n)`.

After the fix the bench reports no errors at tt, and a deliberately wrong expectation (one decision and the
phi2d pattern changed) gives 39, so the check does see a mistake.
