ota1 common-mode start-up
* output common mode of integrator1 against vcm 30 frames after power-up, outputs starting at a rail
* the modulator's reset, references and phases (benches/ota_startup.inc), then zero input

.param mode=0 start_rail=0 u=0
.include ../spice/integrator1.sp
.include ota_startup.inc

* input through 1 kOhm a side, onto Cs by the bootstrapped switches in phi1
v_inp inp_src 0 dc {vdd / 2 + u / 2}
r_inp inp_src inp 1k
v_inn inn_src 0 dc {vdd / 2 - u / 2}
r_inn inn_src inn 1k
xbootp vdd vss inp csp add_p phi1 phi1_b bootstrap_switch
xbootn vdd vss inn csn add_n phi1 phi1_b bootstrap_switch
* the adder's U sub-array, 4 units of 20 fF a side
c_add_p add_p vss 80f
c_add_n add_n vss 80f

xint1 vdd vdd vss csp csn x1p x1n vcm vcmi vbn vbp vbpc vbnc phi1 phi1_b phi1e phi1e_b hold hold_b phi2b
+ phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b dac_up0 dac_up0_b dac_up1
+ dac_up1_b dac_up2 dac_up2_b dac_up3 dac_up3_b dac_up4 dac_up4_b dac_up5 dac_up5_b dac_up6
+ dac_up6_b dac_up7 dac_up7_b dac_up8 dac_up8_b dac_up9 dac_up9_b dac_up10 dac_up10_b dac_up11
+ dac_up11_b dac_up12 dac_up12_b dac_up13 dac_up13_b dac_up14 dac_up14_b dac_dn0 dac_dn0_b dac_dn1
+ dac_dn1_b dac_dn2 dac_dn2_b dac_dn3 dac_dn3_b dac_dn4 dac_dn4_b dac_dn5 dac_dn5_b dac_dn6
+ dac_dn6_b dac_dn7 dac_dn7_b dac_dn8 dac_dn8_b dac_dn9 dac_dn9_b dac_dn10 dac_dn10_b dac_dn11
+ dac_dn11_b dac_dn12 dac_dn12_b dac_dn13 dac_dn13_b dac_dn14 dac_dn14_b integrator1

* next stage: Cs2 and the adder's 8C
c_load_p x1p vss 0.36p
c_load_n x1n vss 0.36p

* outputs at a rail at power-up
.ic v(x1p)={start_rail * vdd} v(x1n)={start_rail * vdd}

.save v(x1p) v(x1n) v(vcm)
.tran 1n {30 * frame} 0 {tclk / 40}

.control
run
let cm_err = 1000 * ((v(x1p) + v(x1n)) / 2 - v(vcm))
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
