* whole-modulator DC run, shared by modulator_fast and modulator_slow
* the deck sets mode, vdiff, conversions, vstep with step_after and vstep2 with step2_after: the input steps
* from vdiff to vstep half a frame after the sampling phase of conversion step_after, and to vstep2 after
* conversion step2_after (step_after = conversions: no step; step2_after = conversions + 1: no second step)

.include ../spice/thumod.sp
.include modulator_stimulus.inc
.options num_threads=1
.param t_first={t_release + 3 * tclk + 4 * frame}
.param t_step={t_first + (step_after - 1) * frame + 4 * tclk} t_stop={t_first + conversions * frame + tclk}
.param t_step2={t_first + (step2_after - 1) * frame + 4 * tclk}
.csparam conversions={conversions} t_first={t_first} t_rel={t_release + tclk / 4}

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

* vcm against half the supply: 1 ns before every clock edge of the conversions, where a switch that
* opens takes vcm onto a plate, over warm-up, and its peak over the conversions
let vcm_dev = 1000 * (v(xdut.xanalog.vcm) - half)
meas tran warm_max max vcm_dev from=$&t_rel to=$&t_first
meas tran warm_min min vcm_dev from=$&t_rel to=$&t_first
let vcm_warmup_mv = max(abs(warm_max), abs(warm_min))
let worst = 0
let j = 1
while j <= 16 * conversions
  let t_j = t_first + j * tclk / 2 - 1n
  meas tran vcm_j find vcm_dev at=$&t_j
  if abs(vcm_j) > worst
    let worst = abs(vcm_j)
  end
  let j = j + 1
end
let vcm_error_mv = worst
let t_end = t_first + 8 * conversions * tclk
meas tran conv_max max vcm_dev from=$&t_first to=$&t_end
meas tran conv_min min vcm_dev from=$&t_first to=$&t_end
let vcm_peak_mv = max(abs(conv_max), abs(conv_min))
print vcm_warmup_mv vcm_error_mv vcm_peak_mv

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
