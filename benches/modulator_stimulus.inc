* thumod stimulus shared by the whole-modulator benches: supply ramp, bias, input, clock, reset, mode,
* the modulator itself and its output loads
* parameters from the deck: mode (0 fast, 1 slow), vdiff (input from the start), vstep and t_step (input
* after t_step), vstep2 and t_step2 (input after t_step2, later than t_step)
* t_release is set here: reset is held for the 1 us supply ramp and 5 us more, while the ladder charges the
* plates that reset holds on vcm and vcmi (Cs alone is 2 pF between them) through its 79 kOhm vcm tap;
* the vcm ripple run at tt read vcm 38 mV low at a 3 us release and 3 mV low at 6 us

.param tclk={mode ? 500n : 125n} frame={8 * tclk} t_release=6u

* supply ramp and bias
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
ibias vdd ibias 1u

* input through 1 kOhm per side, stepped from vdiff to vstep at t_step and to vstep2 at t_step2
vinp input_p 0 pwl(0 {vdd / 2 + vdiff / 2} {t_step} {vdd / 2 + vdiff / 2} {t_step + 2n} {vdd / 2 + vstep / 2}
+ {t_step2} {vdd / 2 + vstep / 2} {t_step2 + 2n} {vdd / 2 + vstep2 / 2})
vinn input_n 0 pwl(0 {vdd / 2 - vdiff / 2} {t_step} {vdd / 2 - vdiff / 2} {t_step + 2n} {vdd / 2 - vstep / 2}
+ {t_step2} {vdd / 2 - vstep / 2} {t_step2 + 2n} {vdd / 2 - vstep2 / 2})
rinp input_p inp 1k
rinn input_n inn 1k

* clock, reset held through power-up and released a quarter clock after a rising edge, mode
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n {tclk / 2 - 2n} {tclk})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {t_release + tclk / 4} 0 {t_release + tclk / 4 + 2n} {vdd})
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
