# Power bench: the whole modulator with gate-level logic overran

The first power bench simulated the whole modulator with `thumod_ctrl` as its 345 synthesised kit cells at transistor level, fast mode and then slow mode in one deck. At tt the fast half took 26 minutes for 16 µs of simulated time and printed 76.0 µW; the slow half had not finished when signoff stopped the run at 30 minutes. The same modulator with the logic in d_cosim simulates 24 µs in about 4 minutes, so the gate-level logic costs about ten times the analog part per microsecond.

The fix follows the plan's fallback for this case. `power` is now a command bench (`benches/power.tcl`) that sums two simulations. The analog part runs with its logic in d_cosim, once in each mode, and draws the switch drivers' supply current as well as the analog blocks'. The logic then runs alone as kit cells on a supply of its own, driving the real switch drivers (on another supply, already counted in the analog part), in fast mode. Its energy per frame, less its idle current, sets its slow-mode share, since the slow frame is the same sequence of edges four times slower. The logic alone needs `.options trtol=1` (see gate-level-trtol.md) and runs 7 µs of simulated time, a frame past its first conversion, which took 25 minutes at tt, so it is the long part of the bench. As a check, its fast-mode share (22.5 µW) plus the analog part's (53.5 µW) gives 76.0 µW, the figure of the first whole run.

The three simulations (the analog part in each mode and the logic alone) are independent, so `power.tcl` now starts them side by side and waits for all three; the bench takes as long as the logic run, not the sum. The logic run cannot be shortened by loosening the simulator: at tt over its first 1.5 µs, `trtol=3` and `reltol=3e-3` each moved the first `phi1` edge by more than a clock (the frame counter skipped states again), and `method=gear` was slower than the default. The bench is listed first in signoff/thumod.toml, since it is the longest of the CI run.

The first CI run of the side-by-side version failed at once with "can't read output from command: standard output was redirected": Tcl refuses to open for reading a pipeline whose output is redirected to a file. Each run is now opened for writing (ngspice in batch mode reads nothing from it), and `close` still waits for the run and raises its non-zero exit.
