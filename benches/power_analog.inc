* analog part with the logic in d_cosim: supply power over two conversion frames after warm-up
* the input sits at +150 mV DC; the 1 uA bias current is drawn from the same supply
* benches/power.tcl puts benches/modulator_stimulus.inc (supply, input, clock, reset, the modulator and
* its loads) before these lines

.options num_threads=1
.param vdiff=0.15 vstep=0.15 t_step=1u vstep2=0.15 t_step2=2u

.save v(vdd) i(vdd) v(valid)
.tran 1n {t_release + 10 * frame} 0 5n

.control
run
meas tran window_from when v(valid)=0.8 rise=1
meas tran window_to when v(valid)=0.8 rise=3
meas tran supply_current avg i(vdd) from=$&window_from to=$&window_to
let analog_uw = -1e6 * supply_current * v(vdd)[length(v(vdd)) - 1]
print analog_uw
.endc
