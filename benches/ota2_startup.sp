ota2 common-mode start-up
* output common mode of integrator2 30 frames after power-up, outputs starting at a rail
* reset for one frame, four warm-up frames in rsti, then the frame runs with zero input

.options num_threads=1
.param mode=0 start_rail=0 u=0
.param th={62.5n*(1+3*mode)} tf={16*th} tr=100p trel={tf}
.csparam vdd={vdd} mode={mode} th={th} tf={tf} trel={trel}

v_vdd vdd 0 dc {vdd}
v_vss vss 0 dc 0
* bias current from the bench, with its source resistance
i_bias vdd ibias dc 1u
r_ibias vdd ibias 100meg
v_slow slow 0 dc {vdd*mode}
xbias vdd vss ibias slow vbn vbp vbpc vbnc bias_mirror

* references through the ladder's output resistance
v_vcm vcm_src 0 dc {vdd/2}
r_vcm vcm_src vcm 1k
* vcmi follows the supply, as from a resistor ladder
v_vcmi vcmi_src 0 dc {vdd*0.55/1.8}
r_vcmi vcmi_src vcmi 1k

* frame phases from the logic: release at e0 of the second frame, four warm-up frames in rsti
* each net is driven through the switch driver's output resistance
v_phi1 phi1_drv 0 dc 0 pulse(0 {vdd} {trel+1*th} {tr} {tr} {3*th-tr} {tf})
r_phi1 phi1_drv phi1 200
v_phi1_b phi1_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+1*th} {tr} {tr} {3*th-tr} {tf})
r_phi1_b phi1_b_drv phi1_b 200
v_phi1e phi1e_drv 0 dc 0 pulse(0 {vdd} {trel+1*th} {tr} {tr} {2*th-tr} {tf})
r_phi1e phi1e_drv phi1e 200
v_phi1e_b phi1e_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+1*th} {tr} {tr} {2*th-tr} {tf})
r_phi1e_b phi1e_b_drv phi1e_b 200
v_hold hold_drv 0 dc 0 pulse(0 {vdd} {trel+5*th} {tr} {tr} {8*th-tr} {tf})
r_hold hold_drv hold 200
v_hold_b hold_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+5*th} {tr} {tr} {8*th-tr} {tf})
r_hold_b hold_b_drv hold_b 200
v_phi2b phi2b_drv 0 dc 0 pulse(0 {vdd} {trel+5*th} {tr} {tr} {10*th-tr} {tf})
r_phi2b phi2b_drv phi2b 200
v_phi2b_b phi2b_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+5*th} {tr} {tr} {10*th-tr} {tf})
r_phi2b_b phi2b_b_drv phi2b_b 200
v_phi2 phi2_drv 0 dc 0 pulse(0 {vdd} {trel+13*th} {tr} {tr} {3*th-tr} {tf})
r_phi2 phi2_drv phi2 200
v_phi2_b phi2_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+13*th} {tr} {tr} {3*th-tr} {tf})
r_phi2_b phi2_b_drv phi2_b 200
v_phi2d phi2d_drv 0 dc 0 pulse(0 {vdd} {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_phi2d phi2d_drv phi2d 200
v_phi2d_b phi2d_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_phi2d_b phi2d_b_drv phi2d_b 200
v_cma cma_drv cma_rst dc 0 pulse(0 {vdd} {trel+1*th} {tr} {tr} {3*th-tr} {tf})
v_cma_rst cma_rst 0 dc {vdd} pwl(0 {vdd} {trel} {vdd} {trel+tr} 0)
r_cma cma_drv cma 200
v_cma_b cma_b_drv cma_b_rst dc {vdd} pulse({vdd} 0 {trel+1*th} {tr} {tr} {3*th-tr} {tf})
v_cma_b_rst cma_b_rst 0 dc {-vdd} pwl(0 {-vdd} {trel} {-vdd} {trel+tr} 0)
r_cma_b cma_b_drv cma_b 200
v_cmb cmb_drv 0 dc 0 pulse(0 {vdd} {trel+6*th} {tr} {tr} {6*th-tr} {tf})
r_cmb cmb_drv cmb 200
v_cmb_b cmb_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+6*th} {tr} {tr} {6*th-tr} {tf})
r_cmb_b cmb_b_drv cmb_b 200
v_rsti rsti_drv 0 dc {vdd} pwl(0 {vdd} {trel+4*tf} {vdd} {trel+4*tf+tr} 0)
r_rsti rsti_drv rsti 200
v_rsti_b rsti_b_drv 0 dc 0 pwl(0 0 {trel+4*tf} 0 {trel+4*tf+tr} {vdd})
r_rsti_b rsti_b_drv rsti_b 200

* X1 from ota1 at rest
v_x1p x1p_src 0 dc {vdd/2}
r_x1p x1p_src x1p 1k
v_x1n x1n_src 0 dc {vdd/2}
r_x1n x1n_src x1n 1k

.include ../spice/integrator2.sp
xint2 vdd vss x1p x1n x2p x2n vcm vcmi vbn vbp vbpc vbnc phi1 phi1_b phi1e phi1e_b hold hold_b phi2b
+ phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b integrator2

* next stage: the adder's 2C + C + C
c_load_p x2p vss 80f
c_load_n x2n vss 80f

* outputs at a rail at power-up
.ic v(x2p)={start_rail*vdd} v(x2n)={start_rail*vdd}

.control
save v(x2p) v(x2n)
let tstop = 30*tf
let tmax = th/20
tran 10p $&tstop 0 $&tmax
let cm = (v(x2p)+v(x2n))/2
let t_warm = trel + 4*tf - 2n
let t_end = 30*tf - 2n
meas tran cm_warm find cm at=$&t_warm
meas tran cm_end find cm at=$&t_end
let err_warm = 1000*abs(cm_warm - vdd/2)
let err_end = 1000*abs(cm_end - vdd/2)
* frames after power-up until the common mode stays within 20 mV
let settle = 0
let k = 1
while k < 31
let tk = k*tf - 2n
meas tran cm_k find cm at=$&tk
if abs(cm_k - vdd/2) > 0.02
let settle = k
end
let k = k + 1
end
let settle = settle + 1
echo "cm_error_mv = $&err_end"
echo "cm_error_warmup_mv = $&err_warm"
echo "cm_settle_frames = $&settle"
.endc
.end
