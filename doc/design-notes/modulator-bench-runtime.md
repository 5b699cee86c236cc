# Whole-modulator benches: run time

The whole-modulator benches are the long part of CI after `power`. What was done to keep them short, and what each took (one ngspice thread, the machine shared with other simulations, so the figures are upper bounds):

- One run serves both DC inputs. `modulator_fast` converts twelve times at +150 mV from reset, which is the specification's run unchanged (the same stimulus, and nothing after the twelfth conversion's sampling phase can reach its figures), then steps the input to +450 mV for six more conversions and to −450 mV for four. `meas/modulator_dc.tcl 0.150 --step 0.450` judges the first twelve for the +150 mV rows and the rest, with the step from conversion 12, under `large_` names. A separate large-input run would repeat the 6 µs power-up and four warm-up frames at every corner, and so did `vcm_ripple`, whose vcm check now runs on every conversion of `modulator_fast` (vcm-loading.md).
- The run stops a clock after the last conversion's code is read, instead of two frames later.
- The largest time step is `tclk/25`: 5 ns in fast mode as before, 20 ns in slow mode, where every settling is four times slower.
- Only the nets the measurements read are saved.
- The reset is held 6 µs from the start of the supply ramp: the ladder charges the plates that reset holds on vcm and vcmi through its 79 kΩ vcm tap, and a 3 µs release left vcm 38 mV low at tt (vcm-loading.md).

| bench | simulated | tt | ss_cold |
|---|---|---|---|
| `modulator_fast` (+150 mV, 12 conversions, then +450 mV, 10; before the −450 mV part) | 32 µs | 12.4 min | 12.8 min (15.0 at ff_hot) |
| `modulator_slow` (+150 mV, 12 conversions) | 71 µs | 8.8 min | 7.3 min |
| `vcm_ripple` (8 conversions) | 18 µs | 6.1 min | 6.7 min |
| `ota1_startup` (30 frames, slow mode) | 120 µs | | 2.4 min at ff_hot |
| `ota2_startup` (30 frames, fast mode) | 30 µs | 0.5 min | |

`modulator_slow` now runs at every corner, for its end-of-warm-up common-mode rows. The start-up benches drive the phases from the logic through bench bridges rather than the switch drivers: with the drivers, one `ota1_startup` run took 8 minutes at tt in fast mode, against 2.4 minutes now for a slow-mode run, and the two benches make 32 runs.

## After the first whole CI runs

The first CI run of the reset and noise work took 76 minutes and failed on `power`, whose gate-level logic had not finished in its 60 minutes (logic-power.md). Three changes brought the run back toward its 30-minute aim:

- The logic's share of `power` comes from OpenSTA with the activity of a gate-level Icarus run, in seconds instead of 25 minutes or more.
- OTA1 draws each position of its long series strings once with the kit's `mult` instead of one instance a unit (ota1-noise-and-offset.md), 21 transistors instead of 310, with the same figures. `ota1_startup` went from about 6.5 minutes a run under CI load to about 2 minutes.
- `vcm_ripple` is folded into `modulator_fast` (four runs fewer), whose input now ends at −450 mV.

With nine simulations side by side, `modulator_fast` with 27 conversions took 19 to 20 minutes a corner, so it was cut to 22 (six at +450 mV, four at −450 mV), the length it had before the merge.

The whole CI run of that revision on a clean clone took 36 minutes, with two `bootstrap` runs of other work beside it on the 8 cores, and ended SIGNOFF OPEN. Its simulations summed to 235 CPU minutes, of which `modulator_fast` took 72 (19 minutes a corner under that load), `modulator_slow` 46, `ota1_startup` 45, `bootstrap` 15 and `power` 10. The last runs to finish were `modulator_slow` at ss_cold, ss_hot and ff_hot: signoff starts a bench's runs in the order of the rows that use them, the locked rows first, and the slow-mode warm-up rows came late in the project's list. Those corners only feed the warm-up rows, so they now run `modulator_slow_warmup`, which stops after the first slow-mode conversion (22 µs of simulated time instead of 71 µs, the same common-mode figures at tt: 3.314 and 6.274 mV), and its rows come first among the project's. `modulator_slow` itself runs at tt alone, where its DC row is held.

The CI run with these changes (and the phi1 pre-driver, whose `bootstrap` runs now use `trtol=1`) took 25 minutes on a clean clone with nothing else on the machine, SIGNOFF OPEN. Its simulations summed to 197 CPU minutes: `modulator_fast` 66 (16.4 minutes a corner), `ota1_startup` 39, `bootstrap` 21, `modulator_slow_warmup` 16, `modulator_slow` 9 and `power` 9. `modulator_fast` starts 7.3 minutes in, after the locked rows' OTA, start-up and comparator benches, and is the last long run to finish, at 24 minutes.
