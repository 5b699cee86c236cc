thumod vcm settling and ripple, whole modulator in fast mode
* vcm against VDD/2 while the reference ladder carries its real loads, over eight conversions after warm-up
* whose codes swing from the top of the range to the bottom (+450 mV, then -450 mV)
* vcm_error_mv: worst deviation 1 ns before any clock edge, where a switch that opens takes vcm onto a plate

.include ../spice/thumod.sp
.param mode=0 vdiff=0.45 vstep=-0.45
.include modulator_stimulus.inc
.options num_threads=1
.param t_first={t_release + 3 * tclk + 4 * frame}
.param t_step={t_first + 3 * frame + 4 * tclk} t_stop={t_first + 8 * frame}
.csparam t_rel={t_release + tclk / 4} t_first={t_first} t_stop={t_stop} tclk={tclk}

.save v(vdd) v(valid) v(code3) v(code2) v(code1) v(code0)
.save v(xdut.xanalog.vcm) v(xdut.xanalog.vcmi) v(xdut.xanalog.vrefp) v(xdut.xanalog.vrefn)
.tran 1n {t_stop} 0 5n

.control
run
let half = v(vdd)[length(v(vdd)) - 1] / 2
let vcm_dev = 1000 * (v(xdut.xanalog.vcm) - half)
let ref = v(xdut.xanalog.vrefp) - v(xdut.xanalog.vrefn)

* at the release, and over warm-up
meas tran vcm_release_mv find vcm_dev at=$&t_rel
meas tran warm_max max vcm_dev from=$&t_rel to=$&t_first
meas tran warm_min min vcm_dev from=$&t_rel to=$&t_first
let vcm_warmup_mv = max(abs(warm_max), abs(warm_min))

* over the conversions: 1 ns before each of the 128 edges, and at every instant
let worst = 0
let j = 1
while j <= 128
  let t_j = t_first + j * tclk / 2 - 1n
  meas tran vcm_j find vcm_dev at=$&t_j
  if abs(vcm_j) > worst
    let worst = abs(vcm_j)
  end
  let j = j + 1
end
let vcm_error_mv = worst
meas tran conv_max max vcm_dev from=$&t_first to=$&t_stop
meas tran conv_min min vcm_dev from=$&t_first to=$&t_stop
let vcm_peak_mv = max(abs(conv_max), abs(conv_min))
meas tran vcmi_max max v(xdut.xanalog.vcmi) from=$&t_first to=$&t_stop
meas tran vcmi_min min v(xdut.xanalog.vcmi) from=$&t_first to=$&t_stop
meas tran ref_max max ref from=$&t_first to=$&t_stop
meas tran ref_min min ref from=$&t_first to=$&t_stop
let vcmi_ripple_mv = 1000 * (vcmi_max - vcmi_min)
let ref_ripple_mv = 1000 * (ref_max - ref_min)
print vcm_release_mv vcm_warmup_mv vcm_error_mv vcm_peak_mv vcmi_ripple_mv ref_ripple_mv

* vcm at each frame's e0 from the release, and the codes of the eight conversions
let k = 0
while k < 12
  let t_k = t_first + (k - 4) * 8 * tclk
  meas tran vcm_k find vcm_dev at=$&t_k
  echo "frame $&k e0 vcm $&vcm_k mV"
  let k = k + 1
end
let n = 1
while n <= 8
  meas tran t_valid when v(valid)=$&half rise=$&n
  let t_code = t_valid + tclk / 2
  meas tran b3 find v(code3) at=$&t_code
  meas tran b2 find v(code2) at=$&t_code
  meas tran b1 find v(code1) at=$&t_code
  meas tran b0 find v(code0) at=$&t_code
  let code = 8 * (b3 gt half) + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
  echo "conversion $&n code $&code"
  let n = n + 1
end
.endc
.end
