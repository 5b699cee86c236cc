* whole-modulator DC run, shared by modulator_fast and modulator_slow

.include ../spice/thumod.sp
.options num_threads=1
.param vdiff=0.15 tclk={mode ? 500n : 125n} frame={8 * tclk}
.param t_release=6u t_stop={t_release + 18 * frame}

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

.save v(vdd) v(clk) v(valid) v(code3) v(code2) v(code1) v(code0)
.save v(xdut.xanalog.csp) v(xdut.xanalog.csn) v(xdut.xanalog.x1p) v(xdut.xanalog.x1n)
.save v(xdut.xanalog.x2p) v(xdut.xanalog.x2n) v(xdut.xanalog.vcm)
.tran 1n {t_stop} 0 5n

.control
run
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran clk_rise2 when v(clk)=$&half rise=2
meas tran clk_rise3 when v(clk)=$&half rise=3
let tclk = clk_rise3 - clk_rise2

* common modes at the end of warm-up, just before the first conversion's e0
meas tran valid_first when v(valid)=$&half rise=1
let t_warm = valid_first - 7 * tclk - 2n
meas tran x1p_warm find v(xdut.xanalog.x1p) at=$&t_warm
meas tran x1n_warm find v(xdut.xanalog.x1n) at=$&t_warm
meas tran x2p_warm find v(xdut.xanalog.x2p) at=$&t_warm
meas tran x2n_warm find v(xdut.xanalog.x2n) at=$&t_warm
meas tran vcm_warm find v(xdut.xanalog.vcm) at=$&t_warm
let ota1_cm_error_mv = 1000 * abs((x1p_warm + x1n_warm) / 2 - vcm_warm)
let ota2_cm_error_mv = 1000 * abs((x2p_warm + x2n_warm) / 2 - vcm_warm)
print ota1_cm_error_mv ota2_cm_error_mv

* each conversion: code bits after valid, U, X1, X2 just before the adder's top plates open (e3)
echo "# frame t_valid b3 b2 b1 b0 u x1 x2" > frames.txt
let n = 1
while n <= 12
  meas tran t_valid when v(valid)=$&half rise=$&n
  let t_code = t_valid + tclk / 2
  let t_sample = t_valid - 5.5 * tclk - 2n
  meas tran b3 find v(code3) at=$&t_code
  meas tran b2 find v(code2) at=$&t_code
  meas tran b1 find v(code1) at=$&t_code
  meas tran b0 find v(code0) at=$&t_code
  meas tran csp find v(xdut.xanalog.csp) at=$&t_sample
  meas tran csn find v(xdut.xanalog.csn) at=$&t_sample
  meas tran x1p find v(xdut.xanalog.x1p) at=$&t_sample
  meas tran x1n find v(xdut.xanalog.x1n) at=$&t_sample
  meas tran x2p find v(xdut.xanalog.x2p) at=$&t_sample
  meas tran x2n find v(xdut.xanalog.x2n) at=$&t_sample
  let u = csp - csn
  let x1 = x1p - x1n
  let x2 = x2p - x2n
  echo "$&n $&t_valid $&b3 $&b2 $&b1 $&b0 $&u $&x1 $&x2" >> frames.txt
  let n = n + 1
end
.endc
