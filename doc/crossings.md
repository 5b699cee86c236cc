# Corner crossings

The four sign-off corners hold slow transistors with a low supply and fast ones with a high supply. Each block's shortest bench was also run once at the crossings that the specification's ranges allow and the corners leave out, as defined in `sweeps/crossings.toml`. These runs are outside CI, with `make crossings` (or one bench at a time with `signoff sim sweeps/crossings.toml BENCH --corner NAME`), and every figure below is schematic-level.

| crossing | process | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_cold_high | ss | 1.98 V | 0 °C | high |
| ff_hot_low | ff | 1.62 V | 85 °C | low |
| ss_cold_lowrc | ss | 1.62 V | 0 °C | low |
| ff_hot_highrc | ff | 1.98 V | 85 °C | high |

## Results

The runs were made on the block designs of this revision, bench by bench, each with `signoff sim sweeps/crossings.toml BENCH --corner ss_cold_high,ff_hot_low,ss_cold_lowrc,ff_hot_highrc` (`ota1_startup` with `--at mode=0 --at start_rail=0`, `comparator_offset` with its 30 samples). The OTA loop-gain rows (marked drawn adder) are from `make ota-crossings` at 058da5e: OTA2 at its 4 µA tail, each OTA loaded by the extracted adder array (section below); the reference, integrator and control benches on the final reset sequence and ladder; the quantizer benches on the final comparator and bootstrapped switch, with the ladder as it was before its resistance was quartered.

| block | bench, figure | limit | ss_cold_high | ff_hot_low | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| ota1 | `ota1_noise`, in band at U, fast / slow | ≤ 20 µV | 16.9 / 17.1 | 18.9 / 19.3 | 17.6 / 17.8 | 18.1 / 18.2 |
| ota1 | `ota1_ac`, phase margin, fast / slow (drawn adder) | ≥ 60° | 70.7 / 69.6 | 69.6 / 68.6 | 69.9 / 68.8 | 70.5 / 69.4 |
| ota1 | `ota1_ac`, unity-gain bandwidth (drawn adder) | ≥ 5 MHz | 10.5 | 10.9 | 14.1 | 8.93 |
| ota1 | `ota1_ac`, systematic offset (drawn adder) | ≤ 3 mV | ≤ 0.0080 at every crossing | | | |
| ota2 | `ota2_ac`, phase margin, fast / slow (drawn adder) | ≥ 60° | 79.5 / 79.6 | 79.5 / 80.0 | 79.0 / 79.2 | 80.0 / 80.4 |
| ota2 | `ota2_ac`, unity-gain bandwidth (drawn adder) | ≥ 5 MHz | 10.3 | 10.5 | 15.1 | 8.62 |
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

## OTA loop gain over the supply and temperature grid

`make ota-crossings` runs `ota1_ac` and `ota2_ac`, each OTA loaded by the extracted adder array (benches/adder_load.inc), at the four sign-off corners, the four crossings above and the rest of the grid of 1.62 and 1.98 V with 0 and 85 °C for each process (`sweeps/crossings.toml`: tt with typical passives, ss with high, ff with low). Run at 058da5e, schematic OTAs, extracted adder; unity-gain frequency in fast mode, the lowest loaded state; phase margin the lowest state of both modes. Rows: OTA1 and OTA2 ≥ 5 MHz and ≥ 60°.

| corner | process, supply, temperature, passives | OTA1 MHz | OTA2 MHz | OTA1 margin | OTA2 margin |
|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 °C | 10.98 | 10.68 | 69.1° | 79.6° |
| ss_cold | ss, 1.62 V, 0 °C, high | 11.51 | 12.09 | 69.5° | 79.6° |
| ss_hot | ss, 1.62 V, 85 °C, high | 9.09 | 8.76 | 69.0° | 79.0° |
| ff_hot | ff, 1.98 V, 85 °C, low | 11.05 | 10.72 | 68.6° | 79.4° |
| ss_cold_high | ss, 1.98 V, 0 °C, high | 10.54 | 10.28 | 69.6° | 79.5° |
| ss_hot_high | ss, 1.98 V, 85 °C, high | 9.12 | 8.78 | 69.1° | 79.0° |
| tt_cold_low | tt, 1.62 V, 0 °C | 11.89 | 11.43 | 69.1° | 79.8° |
| tt_cold_high | tt, 1.98 V, 0 °C | 11.64 | 11.26 | 69.2° | 79.7° |
| tt_hot_low | tt, 1.62 V, 85 °C | 9.95 | 9.57 | 68.7° | 79.2° |
| tt_hot_high | tt, 1.98 V, 85 °C | 10.06 | 9.70 | 68.7° | 79.1° |
| ff_cold_low | ff, 1.62 V, 0 °C, low | 12.68 | 12.24 | 69.1° | 80.1° |
| ff_cold_high | ff, 1.98 V, 0 °C, low | 12.76 | 12.39 | 69.1° | 80.1° |
| ff_hot_low | ff, 1.62 V, 85 °C, low | 10.92 | 10.54 | 68.6° | 79.5° |
| ss_cold_lowrc | ss, 1.62 V, 0 °C, low | 14.14 | 15.14 | 68.8° | 79.0° |
| ff_hot_highrc | ff, 1.98 V, 85 °C, high | 8.93 | 8.62 | 69.4° | 80.0° |

Both rows hold at every point. With OTA2 at its former 2 µA tail the same bench read 4.89 MHz at ss_hot and 6.09 MHz at tt (doc/design-notes/ota2-drawn-load.md).

