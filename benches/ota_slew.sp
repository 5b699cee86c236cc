ota1 and ota2 slew rate in their integrators
* differential output slew rate of ota1 and of ota2, each in its integrator with the frame's phases and
* its real loads, over steps beyond the DAC's: peak dV/dt over each transition, V/us
*
* After the release frame and nwarm warm-up frames in reset, frame A samples a full-scale input
* (1.2 Vppd at 1.8 V, ratiometric) and returns code 0, so X1 steps by U + 7.5 LSB, twice the DAC's
* step; frame B samples zero and returns code 15, so X1 steps back by the DAC's fifteen units alone,
* while ota2 integrates frame A's X1 onto X2 (Cs2 = Ci2).
* Slew rate: the peak of the output's slope averaged over th/8 (7.8 ns fast, 31 ns slow), signed as the
* step, from th/8 after the switches' kick (the output's farthest point against the step, within th/8
* of the edge; the kick relaxes with the switches' RC in a few ns) to 2 ns before the next switching edge.

.options num_threads=1
.param mode=0
.param th={62.5n*(1+3*mode)} tf={16*th} tr=100p trel={tf} nwarm=2
.param ta={trel+nwarm*tf} tb={ta+tf} ufs={0.6*vdd/1.8}
.csparam vdd={vdd} th={th} tf={tf} ta={ta} tb={tb}

v_vdd vdd 0 dc {vdd}
v_vss vss 0 dc 0
* bias current from the bench, with its source resistance
i_bias vdd ibias dc 1u
r_ibias vdd ibias 100meg
v_slow slow 0 dc {vdd*mode}
xbias vdd vss ibias slow vbn vbp vbpc vbnc bias_mirror
xladder vdd vss vcm vcmi vrefp vrefn slow rsti_b ref_ladder

* frame phases from the release at trel, each through the switch driver's 200 Ohm; before it, as in the
* logic's reset, the CMFB refreshes every clock, cma with the clock high and cmb with it low
v_phi1 phi1_drv 0 dc 0 pulse(0 {vdd} {trel+th} {tr} {tr} {3*th-tr} {tf})
r_phi1 phi1_drv phi1 200
v_phi1_b phi1_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+th} {tr} {tr} {3*th-tr} {tf})
r_phi1_b phi1_b_drv phi1_b 200
v_phi1e phi1e_drv 0 dc 0 pulse(0 {vdd} {trel+th} {tr} {tr} {2*th-tr} {tf})
r_phi1e phi1e_drv phi1e 200
v_phi1e_b phi1e_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+th} {tr} {tr} {2*th-tr} {tf})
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
v_cma cma_drv cma_rst dc 0 pulse(0 {vdd} {trel+th} {tr} {tr} {3*th-tr} {tf})
v_cma_rst cma_rst 0 dc 0 pulse(0 {vdd} 0 {tr} {tr} {th-tr} {2*th} {trel/(2*th)})
r_cma cma_drv cma 200
v_cma_b cma_b_drv cma_b_rst dc {vdd} pulse({vdd} 0 {trel+th} {tr} {tr} {3*th-tr} {tf})
v_cma_b_rst cma_b_rst 0 dc 0 pulse(0 {-vdd} 0 {tr} {tr} {th-tr} {2*th} {trel/(2*th)})
r_cma_b cma_b_drv cma_b 200
v_cmb cmb_drv cmb_rst dc 0 pulse(0 {vdd} {trel+6*th} {tr} {tr} {6*th-tr} {tf})
v_cmb_rst cmb_rst 0 dc 0 pulse(0 {vdd} {th} {tr} {tr} {th-tr} {2*th} {trel/(2*th)})
r_cmb cmb_drv cmb 200
v_cmb_b cmb_b_drv cmb_b_rst dc {vdd} pulse({vdd} 0 {trel+6*th} {tr} {tr} {6*th-tr} {tf})
v_cmb_b_rst cmb_b_rst 0 dc 0 pulse(0 {-vdd} {th} {tr} {tr} {th-tr} {2*th} {trel/(2*th)})
r_cmb_b cmb_b_drv cmb_b 200
v_rsti rsti_drv 0 dc {vdd} pwl(0 {vdd} {ta} {vdd} {ta+tr} 0)
r_rsti rsti_drv rsti 200
v_rsti_b rsti_b_drv 0 dc 0 pwl(0 0 {ta} 0 {ta+tr} {vdd})
r_rsti_b rsti_b_drv rsti_b 200

* DAC: all fifteen elements down in frame A's phi2d (code 0), all up in frame B's (code 15); since they
* switch together, one net a kind stands for the fifteen drivers of 200 Ohm in parallel
v_dac_dn dac_dn_drv 0 dc 0 pwl(0 0 {ta+14*th} 0 {ta+14*th+tr} {vdd} {ta+16*th-tr} {vdd} {ta+16*th} 0)
r_dac_dn dac_dn_drv dac_dn {200/15}
v_dac_dn_b dac_dn_b_drv 0 dc {vdd} pwl(0 {vdd} {ta+14*th} {vdd} {ta+14*th+tr} 0 {ta+16*th-tr} 0 {ta+16*th} {vdd})
r_dac_dn_b dac_dn_b_drv dac_dn_b {200/15}
v_dac_up dac_up_drv 0 dc 0 pwl(0 0 {tb+14*th} 0 {tb+14*th+tr} {vdd} {tb+16*th-tr} {vdd} {tb+16*th} 0)
r_dac_up dac_up_drv dac_up {200/15}
v_dac_up_b dac_up_b_drv 0 dc {vdd} pwl(0 {vdd} {tb+14*th} {vdd} {tb+14*th+tr} 0 {tb+16*th-tr} 0 {tb+16*th} {vdd})
r_dac_up_b dac_up_b_drv dac_up_b {200/15}

* input: full scale through frame A, zero otherwise, 1 kOhm a side, onto Cs and the adder's U
* sub-array (4 units of 20 fF a side) by the bootstrapped switches
v_inp inp_src 0 dc {vdd/2} pwl(0 {vdd/2} {ta} {vdd/2} {ta+1n} {vdd/2+ufs/2} {tb} {vdd/2+ufs/2} {tb+1n} {vdd/2})
r_inp inp_src inp 1k
v_inn inn_src 0 dc {vdd/2} pwl(0 {vdd/2} {ta} {vdd/2} {ta+1n} {vdd/2-ufs/2} {tb} {vdd/2-ufs/2} {tb+1n} {vdd/2})
r_inn inn_src inn 1k
xbootp vdd vss inp csp add_p phi1 phi1_b bootstrap_switch
xbootn vdd vss inn csn add_n phi1 phi1_b bootstrap_switch
c_add_p add_p vss 80f
c_add_n add_n vss 80f

.include ../spice/integrator1.sp
.include ../spice/integrator2.sp
xint1 vdd vdd vss csp csn x1p x1n vcm vcmi vbn vbp vbpc vbnc phi1 phi1_b phi1e phi1e_b hold hold_b phi2b
+ phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b dac_up dac_up_b dac_up dac_up_b
+ dac_up dac_up_b dac_up dac_up_b dac_up dac_up_b dac_up dac_up_b dac_up dac_up_b dac_up dac_up_b
+ dac_up dac_up_b dac_up dac_up_b dac_up dac_up_b dac_up dac_up_b dac_up dac_up_b dac_up dac_up_b
+ dac_up dac_up_b dac_dn dac_dn_b dac_dn dac_dn_b dac_dn dac_dn_b dac_dn dac_dn_b dac_dn dac_dn_b
+ dac_dn dac_dn_b dac_dn dac_dn_b dac_dn dac_dn_b dac_dn dac_dn_b dac_dn dac_dn_b dac_dn dac_dn_b
+ dac_dn dac_dn_b dac_dn dac_dn_b dac_dn dac_dn_b dac_dn dac_dn_b integrator1
* ota1's next stage is integrator2 itself; the adder takes X1 and X2 only in phi1, not while they step
xint2 vdd vdd vss x1p x1n x2p x2n vcm vcmi vbn vbp vbpc vbnc phi1 phi1_b phi1e phi1e_b hold hold_b phi2b
+ phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b integrator2

.control
save v(x1p) v(x1n) v(x2p) v(x2n)
let tstop = tb + tf + 4*th
let tmax = th/10
tran 10p $&tstop 0 $&tmax
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let w = th/8

* frame A: X1 up by U + 7.5 LSB from phi2d (e14) to phi2's fall (e16)
let t_e = ta + 14*th
let t_k = t_e + w
let t_end = ta + 16*th - 2n
meas tran t_kick min_at x1 from=$&t_e to=$&t_k
let t0 = t_kick + w
let slew1_a = 0
while t0 + w <= t_end
  let t1 = t0 + w
  meas tran xa find x1 at=$&t0
  meas tran xb find x1 at=$&t1
  let s = (xb - xa)/w/1e6
  if s > slew1_a
    let slew1_a = s
  end
  let t0 = t0 + w/4
end

* frame B: X1 down by 7.5 LSB from phi2d (e14) to phi2's fall (e16)
let t_e = tb + 14*th
let t_k = t_e + w
let t_end = tb + 16*th - 2n
meas tran t_kick max_at x1 from=$&t_e to=$&t_k
let t0 = t_kick + w
let slew1_b = 0
while t0 + w <= t_end
  let t1 = t0 + w
  meas tran xa find x1 at=$&t0
  meas tran xb find x1 at=$&t1
  let s = (xa - xb)/w/1e6
  if s > slew1_b
    let slew1_b = s
  end
  let t0 = t0 + w/4
end

* frame B: X2 up by frame A's X1 from phi2b (e5) to cmb's rise (e6)
let t_e = tb + 5*th
let t_k = t_e + w
let t_end = tb + 6*th - 2n
meas tran t_kick min_at x2 from=$&t_e to=$&t_k
let t0 = t_kick + w
let slew2_b = 0
while t0 + w <= t_end
  let t1 = t0 + w
  meas tran xa find x2 at=$&t0
  meas tran xb find x2 at=$&t1
  let s = (xb - xa)/w/1e6
  if s > slew2_b
    let slew2_b = s
  end
  let t0 = t0 + w/4
end

* the step sizes, each before its edge and once settled
let t_a = ta + 13*th
let t_b = tb + 13*th
let t_x1 = tb + tf + 3*th
let t_c = tb + 4.5*th
meas tran x1_start find x1 at=$&t_a
meas tran x1_a find x1 at=$&t_b
meas tran x1_b find x1 at=$&t_x1
meas tran x2_start find x2 at=$&t_c
meas tran x2_b find x2 at=$&t_b
let ota1_step_v = x1_a - x1_start
let ota1_dac_step_v = x1_b - x1_a
let ota2_step_v = x2_b - x2_start
let ota1_slew_v_us = slew1_a
if slew1_b > slew1_a
  let ota1_slew_v_us = slew1_b
end
echo "ota1_step_v = $&ota1_step_v"
echo "ota1_dac_step_v = $&ota1_dac_step_v"
echo "ota2_step_v = $&ota2_step_v"
echo "ota1_dac_step_slew_v_us = $&slew1_b"
echo "ota1_slew_v_us = $&ota1_slew_v_us"
echo "ota2_slew_v_us = $&slew2_b"
.endc
.end
