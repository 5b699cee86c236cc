* analog part with the logic in d_cosim: supply power over two conversion frames after warm-up
* the input sits at +150 mV DC; the 1 uA bias current is drawn from the same supply

.options num_threads=1
.param vdiff=0.15 tclk={mode ? 500n : 125n} frame={8 * tclk} t_release=6u

* supply ramp and bias
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
ibias vdd ibias 1u

* input through 1 kOhm per side
vinp input_p 0 {vdd / 2 + vdiff / 2}
vinn input_n 0 {vdd / 2 - vdiff / 2}
rinp input_p inp 1k
rinn input_n inn 1k

* clock, reset held through power-up, mode
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n {tclk / 2 - 2n} {tclk})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {t_release} 0 {t_release + 2n} {vdd})
rrst rst_source rst_n 1k
vslow slow_source 0 {mode * vdd}
rslow slow_source slow 1k

xdut vdd vss inp inn ibias clk rst_n slow code3 code2 code1 code0 valid thumod

* output loads, a logic input each
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f
cvalid valid 0 5f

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
