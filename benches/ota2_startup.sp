ota2 common-mode start-up
* output common mode of integrator2 against vcm 30 frames after power-up, outputs starting at a rail
* the modulator's reset, references and phases (benches/ota_startup.inc), with X1 at rest

.param mode=0 start_rail=0
.include ../spice/integrator2.sp
.include ota_startup.inc

* X1 from ota1 at rest, at VDD/2
v_x1 x1_src 0 dc {vdd / 2}
r_x1p x1_src x1p 1k
r_x1n x1_src x1n 1k

xint2 vdd vdd vss x1p x1n x2p x2n vcm vcmi vbn vbp vbpc vbnc phi1 phi1_b phi1e phi1e_b hold hold_b phi2b
+ phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b integrator2

* next stage: the adder's 2C + C + C
c_load_p x2p vss 80f
c_load_n x2n vss 80f

* outputs at a rail at power-up
.ic v(x2p)={start_rail * vdd} v(x2n)={start_rail * vdd}

.save v(x2p) v(x2n) v(vcm)
.tran 1n {30 * frame} 0 {tclk / 40}

.control
run
let cm_err = 1000 * ((v(x2p) + v(x2n)) / 2 - v(vcm))
let t_warm = t_first - 2n
let t_end = 30 * frame - 2n
meas tran err_warm find cm_err at=$&t_warm
meas tran err_end find cm_err at=$&t_end
let cm_error_mv = abs(err_end)
let cm_error_warmup_mv = abs(err_warm)
* frames after power-up until the common mode stays within 20 mV of vcm
let settle = 0
let k = 1
while k < 31
  let tk = k * frame - 2n
  meas tran cm_k find cm_err at=$&tk
  if abs(cm_k) > 20
    let settle = k
  end
  let k = k + 1
end
let cm_settle_frames = settle + 1
print cm_error_mv cm_error_warmup_mv cm_settle_frames
.endc
.end
