* whole-modulator DC run, shared by modulator_fast and modulator_slow
* the deck sets mode, vdiff, conversions, and vstep with step_after: the input steps from vdiff to vstep
* half a frame after the sampling phase of conversion step_after (step_after = conversions: no step)

.include ../spice/thumod.sp
.include modulator_stimulus.inc
.options num_threads=1
.param t_first={t_release + 3 * tclk + 4 * frame}
.param t_step={t_first + (step_after - 1) * frame + 4 * tclk} t_stop={t_first + conversions * frame + tclk}
.csparam conversions={conversions}

.save v(vdd) v(clk) v(valid) v(code3) v(code2) v(code1) v(code0)
.save v(xdut.xanalog.csp) v(xdut.xanalog.csn) v(xdut.xanalog.x1p) v(xdut.xanalog.x1n)
.save v(xdut.xanalog.x2p) v(xdut.xanalog.x2n) v(xdut.xanalog.vcm)
.tran 1n {t_stop} 0 {tclk / 25}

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
while n <= conversions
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
