* analog part with the logic in d_cosim: supply power over two conversion frames after warm-up, by block
* the input sits at +150 mV DC; the 1 uA bias current is drawn from the bias mirror's branch
* benches/power.tcl puts benches/modulator_stimulus.inc (supply, input, clock, reset, the modulator and
* its loads) before these lines, with the modulator's blocks each on its own supply net: the pins of
* thumod_analog (vdd_ota1 ... vdd_boot) and the switch drivers' (vdd_drivers), which thumod joins to vdd

.options num_threads=1
.param vdiff=0.15 vstep=0.15 t_step=1u vstep2=0.15 t_step2=2u

* each block's supply through a 0 V sense source from the one supply ramp
vsense_ota1 vdd vdd_ota1 0
vsense_ota2 vdd vdd_ota2 0
vsense_bias vdd vdd_bias 0
vsense_ref vdd vdd_ref 0
vsense_comp vdd vdd_comp 0
vsense_sw vdd vdd_sw 0
vsense_boot vdd vdd_boot 0
vsense_drivers vdd vdd_drivers 0

.save v(vdd) i(vdd) v(valid) i(vsense_ota1) i(vsense_ota2) i(vsense_bias) i(vsense_ref) i(vsense_comp)
.save i(vsense_sw) i(vsense_boot) i(vsense_drivers)
* to 0.75 frame after the window's end: the third valid rises 7.25 frames after the release
.tran 1n {t_release + 8 * frame} 0 5n

.control
run
meas tran window_from when v(valid)=0.8 rise=1
meas tran window_to when v(valid)=0.8 rise=3
let vdd_end = v(vdd)[length(v(vdd)) - 1]
* each block: its branch's average current times the supply
meas tran i_ota1 avg i(vsense_ota1) from=$&window_from to=$&window_to
meas tran i_ota2 avg i(vsense_ota2) from=$&window_from to=$&window_to
meas tran i_bias avg i(vsense_bias) from=$&window_from to=$&window_to
meas tran i_ref avg i(vsense_ref) from=$&window_from to=$&window_to
meas tran i_comp avg i(vsense_comp) from=$&window_from to=$&window_to
meas tran i_sw avg i(vsense_sw) from=$&window_from to=$&window_to
meas tran i_boot avg i(vsense_boot) from=$&window_from to=$&window_to
meas tran i_drivers avg i(vsense_drivers) from=$&window_from to=$&window_to
let ota1_uw = 1e6 * i_ota1 * vdd_end
let ota2_uw = 1e6 * i_ota2 * vdd_end
let bias_mirror_uw = 1e6 * i_bias * vdd_end
let ref_ladder_uw = 1e6 * i_ref * vdd_end
let comparator_uw = 1e6 * i_comp * vdd_end
let switch_rails_uw = 1e6 * i_sw * vdd_end
let bootstrap_uw = 1e6 * i_boot * vdd_end
let switch_drivers_uw = 1e6 * i_drivers * vdd_end
print ota1_uw ota2_uw bias_mirror_uw ref_ladder_uw comparator_uw switch_rails_uw bootstrap_uw
print switch_drivers_uw
* the whole supply over the same window, against which power.tcl checks the blocks' sum
meas tran supply_current avg i(vdd) from=$&window_from to=$&window_to
let supply_uw = -1e6 * supply_current * vdd_end
print supply_uw
.endc
