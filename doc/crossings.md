# Corner crossings

The four sign-off corners hold slow transistors with a low supply and fast ones with a high supply. Each block's shortest bench was also run once at the crossings that the specification's ranges allow and the corners leave out, as defined in `sweeps/crossings.toml`. These runs are outside CI, with `make crossings` (or one bench at a time with `signoff sim sweeps/crossings.toml BENCH --corner NAME`), and every figure below is schematic-level.

| crossing | process | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_cold_high | ss | 1.98 V | 0 °C | high |
| ff_hot_low | ff | 1.62 V | 85 °C | low |
| ss_cold_lowrc | ss | 1.62 V | 0 °C | low |
| ff_hot_highrc | ff | 1.98 V | 85 °C | high |

## Results

The runs were made on the block designs of this revision, bench by bench, each with `signoff sim sweeps/crossings.toml BENCH --corner ss_cold_high,ff_hot_low,ss_cold_lowrc,ff_hot_highrc` (`ota1_startup` with `--at mode=0 --at start_rail=0`, `comparator_offset` with its 30 samples). The OTA benches ran on the final OTA1 and OTA2; the reference, integrator and control benches on the final reset sequence and ladder; the quantizer benches on the final comparator and bootstrapped switch, with the ladder as it was before its resistance was quartered.

| block | bench, figure | limit | ss_cold_high | ff_hot_low | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| ota1 | `ota1_noise`, in band at U, fast / slow | ≤ 20 µV | 16.9 / 17.1 | 18.9 / 19.3 | 17.6 / 17.8 | 18.1 / 18.2 |
| ota1 | `ota1_ac`, phase margin, fast / slow | ≥ 60° | 70.1 / 69.0 | 69.0 / 67.8 | 69.2 / 68.0 | 69.9 / 68.7 |
| ota1 | `ota1_ac`, unity-gain bandwidth | ≥ 5 MHz | 11.7 | 11.8 | 13.8 | 9.89 |
| ota1 | `ota1_ac`, systematic offset | ≤ 3 mV | ≤ 0.0083 at every crossing | | | |
| ota2 | `ota2_ac`, phase margin, fast / slow | ≥ 60° | 77.4 / 77.5 | 77.0 / 77.6 | 76.4 / 76.6 | 77.9 / 78.5 |
| ota2 | `ota2_ac`, unity-gain bandwidth | ≥ 5 MHz | 13.4 | 13.5 | 16.9 | 11.1 |
| cmfb, bias_mirror | `ota1_startup`, common mode after 30 frames | ≤ 20 mV | 1.64 | 1.96 | 1.52 | 2.36 |
| ref_ladder | `vcm_ripple`, vcm error | ≤ 10 mV | 7.89 | 5.53 | 4.53 | 8.62 |
| integrator1 | `int1_step`, equal steps | ≤ 2 mV | ≤ 0.047 at every crossing | | | |
| integrator1 | `switch_ron`, Cs to vcm | ≤ 5 kΩ | 0.47 | 0.63 | 1.84 | 0.34 |
| switch_drivers, control | `control_frame`, driver edges off the frame | 0 | 0 | 0 | 0 | 0 |
| comparator | `comparator_offset`, sigma of 30 samples | ≤ 8 mV | 3.83 | 3.73 | 3.82 | 4.10 |
| adder_array | `quantizer_levels`, miscoded points | 0 | **2** | 0 | **1** | 0 |
| bootstrap_switch | `bootstrap`, input charge a frame | ≤ 0.05 pC | 0.0102 | 0.0071 | 0.0082 | 0.0084 |
| bootstrap_switch | `bootstrap`, worst terminal pair (first drivers) | ≤ 1.98 V | **2.064** | 1.695 | 1.768 | **2.039** |
| bootstrap_switch | `bootstrap`, worst terminal pair (phi1 pre-driver, trtol=1) | ≤ 1.98 V | **2.063** | 1.651 | 1.679 | **2.006** |

Every block works at every crossing. Two rows miss there as they miss at the sign-off corners, and both stay listed in signoff/pending. `quantizer_codes` misses points within 0.1 to 0.2 LSB of a threshold (three attempts in doc/design-notes/quantizer-kickback.md). `bootstrap_stress` misses wherever the supply is 1.98 V. With the first drivers phi1 and phi1_b overshot the supply on their edges; behind the phi1 pre-driver (second bootstrap row, worst of both vdiff values) the kicks left are on the switch's own nodes, and at ss_cold_high on M1's drain against its gate at turn-on (doc/design-notes/bootstrap-terminal-stress.md). No new row was needed for a crossing, since each crossing figure belongs to a row that already runs at every sign-off corner.

`vcm_ripple` has since been folded into `modulator_fast`, which now ends with the same swing from +450 mV to −450 mV (doc/design-notes/vcm-loading.md), so `make crossings` runs `modulator_fast` for the ladder. The ladder figures above are from `vcm_ripple` and have not been rerun in that form.
