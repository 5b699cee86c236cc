ota1 loop gain in its integrator
* phase margin of ota1 in each switch state of the frame (Tian), next stage on only in phi1; unity-gain frequency with it on throughout
* DC levels from a clocked transient, held through 1 GH inductors during .ac; DC gain and offset of ota1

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

* DAC element drive in phi2d, thermometer from element 0
v_dac_up0 dac_up0_drv 0 dc 0 pulse(0 {vdd} {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_up0 dac_up0_drv dac_up0 200
v_dac_up0_b dac_up0_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_up0_b dac_up0_b_drv dac_up0_b 200
v_dac_dn0 dac_dn0_drv 0 dc 0
r_dac_dn0 dac_dn0_drv dac_dn0 200
v_dac_dn0_b dac_dn0_b_drv 0 dc {vdd}
r_dac_dn0_b dac_dn0_b_drv dac_dn0_b 200
v_dac_up1 dac_up1_drv 0 dc 0 pulse(0 {vdd} {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_up1 dac_up1_drv dac_up1 200
v_dac_up1_b dac_up1_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_up1_b dac_up1_b_drv dac_up1_b 200
v_dac_dn1 dac_dn1_drv 0 dc 0
r_dac_dn1 dac_dn1_drv dac_dn1 200
v_dac_dn1_b dac_dn1_b_drv 0 dc {vdd}
r_dac_dn1_b dac_dn1_b_drv dac_dn1_b 200
v_dac_up2 dac_up2_drv 0 dc 0 pulse(0 {vdd} {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_up2 dac_up2_drv dac_up2 200
v_dac_up2_b dac_up2_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_up2_b dac_up2_b_drv dac_up2_b 200
v_dac_dn2 dac_dn2_drv 0 dc 0
r_dac_dn2 dac_dn2_drv dac_dn2 200
v_dac_dn2_b dac_dn2_b_drv 0 dc {vdd}
r_dac_dn2_b dac_dn2_b_drv dac_dn2_b 200
v_dac_up3 dac_up3_drv 0 dc 0 pulse(0 {vdd} {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_up3 dac_up3_drv dac_up3 200
v_dac_up3_b dac_up3_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_up3_b dac_up3_b_drv dac_up3_b 200
v_dac_dn3 dac_dn3_drv 0 dc 0
r_dac_dn3 dac_dn3_drv dac_dn3 200
v_dac_dn3_b dac_dn3_b_drv 0 dc {vdd}
r_dac_dn3_b dac_dn3_b_drv dac_dn3_b 200
v_dac_up4 dac_up4_drv 0 dc 0 pulse(0 {vdd} {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_up4 dac_up4_drv dac_up4 200
v_dac_up4_b dac_up4_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_up4_b dac_up4_b_drv dac_up4_b 200
v_dac_dn4 dac_dn4_drv 0 dc 0
r_dac_dn4 dac_dn4_drv dac_dn4 200
v_dac_dn4_b dac_dn4_b_drv 0 dc {vdd}
r_dac_dn4_b dac_dn4_b_drv dac_dn4_b 200
v_dac_up5 dac_up5_drv 0 dc 0 pulse(0 {vdd} {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_up5 dac_up5_drv dac_up5 200
v_dac_up5_b dac_up5_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_up5_b dac_up5_b_drv dac_up5_b 200
v_dac_dn5 dac_dn5_drv 0 dc 0
r_dac_dn5 dac_dn5_drv dac_dn5 200
v_dac_dn5_b dac_dn5_b_drv 0 dc {vdd}
r_dac_dn5_b dac_dn5_b_drv dac_dn5_b 200
v_dac_up6 dac_up6_drv 0 dc 0 pulse(0 {vdd} {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_up6 dac_up6_drv dac_up6 200
v_dac_up6_b dac_up6_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_up6_b dac_up6_b_drv dac_up6_b 200
v_dac_dn6 dac_dn6_drv 0 dc 0
r_dac_dn6 dac_dn6_drv dac_dn6 200
v_dac_dn6_b dac_dn6_b_drv 0 dc {vdd}
r_dac_dn6_b dac_dn6_b_drv dac_dn6_b 200
v_dac_up7 dac_up7_drv 0 dc 0 pulse(0 {vdd} {trel+tf+14*th} {tr} {tr} {2*th-tr} {2*tf})
r_dac_up7 dac_up7_drv dac_up7 200
v_dac_up7_b dac_up7_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+tf+14*th} {tr} {tr} {2*th-tr} {2*tf})
r_dac_up7_b dac_up7_b_drv dac_up7_b 200
v_dac_dn7 dac_dn7_drv 0 dc 0 pulse(0 {vdd} {trel+14*th} {tr} {tr} {2*th-tr} {2*tf})
r_dac_dn7 dac_dn7_drv dac_dn7 200
v_dac_dn7_b dac_dn7_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+14*th} {tr} {tr} {2*th-tr} {2*tf})
r_dac_dn7_b dac_dn7_b_drv dac_dn7_b 200
v_dac_up8 dac_up8_drv 0 dc 0
r_dac_up8 dac_up8_drv dac_up8 200
v_dac_up8_b dac_up8_b_drv 0 dc {vdd}
r_dac_up8_b dac_up8_b_drv dac_up8_b 200
v_dac_dn8 dac_dn8_drv 0 dc 0 pulse(0 {vdd} {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_dn8 dac_dn8_drv dac_dn8 200
v_dac_dn8_b dac_dn8_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_dn8_b dac_dn8_b_drv dac_dn8_b 200
v_dac_up9 dac_up9_drv 0 dc 0
r_dac_up9 dac_up9_drv dac_up9 200
v_dac_up9_b dac_up9_b_drv 0 dc {vdd}
r_dac_up9_b dac_up9_b_drv dac_up9_b 200
v_dac_dn9 dac_dn9_drv 0 dc 0 pulse(0 {vdd} {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_dn9 dac_dn9_drv dac_dn9 200
v_dac_dn9_b dac_dn9_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_dn9_b dac_dn9_b_drv dac_dn9_b 200
v_dac_up10 dac_up10_drv 0 dc 0
r_dac_up10 dac_up10_drv dac_up10 200
v_dac_up10_b dac_up10_b_drv 0 dc {vdd}
r_dac_up10_b dac_up10_b_drv dac_up10_b 200
v_dac_dn10 dac_dn10_drv 0 dc 0 pulse(0 {vdd} {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_dn10 dac_dn10_drv dac_dn10 200
v_dac_dn10_b dac_dn10_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_dn10_b dac_dn10_b_drv dac_dn10_b 200
v_dac_up11 dac_up11_drv 0 dc 0
r_dac_up11 dac_up11_drv dac_up11 200
v_dac_up11_b dac_up11_b_drv 0 dc {vdd}
r_dac_up11_b dac_up11_b_drv dac_up11_b 200
v_dac_dn11 dac_dn11_drv 0 dc 0 pulse(0 {vdd} {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_dn11 dac_dn11_drv dac_dn11 200
v_dac_dn11_b dac_dn11_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_dn11_b dac_dn11_b_drv dac_dn11_b 200
v_dac_up12 dac_up12_drv 0 dc 0
r_dac_up12 dac_up12_drv dac_up12 200
v_dac_up12_b dac_up12_b_drv 0 dc {vdd}
r_dac_up12_b dac_up12_b_drv dac_up12_b 200
v_dac_dn12 dac_dn12_drv 0 dc 0 pulse(0 {vdd} {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_dn12 dac_dn12_drv dac_dn12 200
v_dac_dn12_b dac_dn12_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_dn12_b dac_dn12_b_drv dac_dn12_b 200
v_dac_up13 dac_up13_drv 0 dc 0
r_dac_up13 dac_up13_drv dac_up13 200
v_dac_up13_b dac_up13_b_drv 0 dc {vdd}
r_dac_up13_b dac_up13_b_drv dac_up13_b 200
v_dac_dn13 dac_dn13_drv 0 dc 0 pulse(0 {vdd} {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_dn13 dac_dn13_drv dac_dn13 200
v_dac_dn13_b dac_dn13_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_dn13_b dac_dn13_b_drv dac_dn13_b 200
v_dac_up14 dac_up14_drv 0 dc 0
r_dac_up14 dac_up14_drv dac_up14 200
v_dac_up14_b dac_up14_b_drv 0 dc {vdd}
r_dac_up14_b dac_up14_b_drv dac_up14_b 200
v_dac_dn14 dac_dn14_drv 0 dc 0 pulse(0 {vdd} {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_dn14 dac_dn14_drv dac_dn14 200
v_dac_dn14_b dac_dn14_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+14*th} {tr} {tr} {2*th-tr} {tf})
r_dac_dn14_b dac_dn14_b_drv dac_dn14_b 200

* input through 1 kOhm a side, onto Cs by the bootstrapped switch in phi1
v_inp inp_src 0 dc {vdd/2+u/2}
r_inp inp_src inp 1k
v_inn inn_src 0 dc {vdd/2-u/2}
r_inn inn_src inn 1k
* bootstrapped gate: vdd above the input while phi1 is high
v_bootp gbootp 0 dc 0 pulse(0 {vdd+vdd/2+u/2} {trel+th} {tr} {tr} {3*th-tr} {tf})
v_bootn gbootn 0 dc 0 pulse(0 {vdd+vdd/2-u/2} {trel+th} {tr} {tr} {3*th-tr} {tf})
xbootp csp gbootp inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbootn csn gbootn inn vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.include ../spice/integrator1.sp
* integrator1 opened between its network and ota1 for the probe
xnetwork vdd vss csp csn x1p x1n vcm vcmi vbn sump sumn vcmc phi1 phi1_b phi1e phi1e_b hold hold_b
+ phi2b phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b dac_up0 dac_up0_b dac_up1
+ dac_up1_b dac_up2 dac_up2_b dac_up3 dac_up3_b dac_up4 dac_up4_b dac_up5 dac_up5_b dac_up6
+ dac_up6_b dac_up7 dac_up7_b dac_up8 dac_up8_b dac_up9 dac_up9_b dac_up10 dac_up10_b dac_up11
+ dac_up11_b dac_up12 dac_up12_b dac_up13 dac_up13_b dac_up14 dac_up14_b dac_dn0 dac_dn0_b dac_dn1
+ dac_dn1_b dac_dn2 dac_dn2_b dac_dn3 dac_dn3_b dac_dn4 dac_dn4_b dac_dn5 dac_dn5_b dac_dn6
+ dac_dn6_b dac_dn7 dac_dn7_b dac_dn8 dac_dn8_b dac_dn9 dac_dn9_b dac_dn10 dac_dn10_b dac_dn11
+ dac_dn11_b dac_dn12 dac_dn12_b dac_dn13 dac_dn13_b dac_dn14 dac_dn14_b integrator1_network
xota vdd vss gn gp x1p x1n vcmc vbn vbp vbpc vbnc ota1

* next stage: Cs2 (0.2 pF and its bottom plate's 14 fF, as integrator2 estimates it), taken off by
* alter where the frame leaves it off, and the adder array (its X1 sub-array of 8C with their switches
* and wiring), connected by alter in each state as in phi1e and set as the frame sets it where the
* frame leaves it off
c_cs2_p x1p vss 214f
c_cs2_n x1n vss 214f
* X2 from ota2 at rest
v_x2p x2p_src 0 dc {vdd/2}
r_x2p x2p_src x2p 1k
v_x2n x2n_src 0 dc {vdd/2}
r_x2n x2n_src x2n 1k
.include adder_load.inc

* loop probe, differential: voltage and current injection at the OTA inputs
v_prp gp sump dc 0 ac 0
i_prp 0 sump dc 0 ac 0
v_prn gn sumn dc 0 ac 0 180
i_prn 0 sumn dc 0 ac 0 180

* DC holds for .ac: 1 GH and a source at the transient's level, set by alter after the transient
* (a 1 GH inductor in the transient makes the matrix ill-conditioned at small steps)
l_hold_x1p x1p hold_x1p_l 1p
r_hold_x1p hold_x1p_l hold_x1p 1e12
v_hold_x1p hold_x1p 0 dc 0
l_hold_x1n x1n hold_x1n_l 1p
r_hold_x1n hold_x1n_l hold_x1n 1e12
v_hold_x1n hold_x1n 0 dc 0
l_hold_gp gp hold_gp_l 1p
r_hold_gp hold_gp_l hold_gp 1e12
v_hold_gp hold_gp 0 dc 0
l_hold_gn gn hold_gn_l 1p
r_hold_gn hold_gn_l hold_gn 1e12
v_hold_gn hold_gn 0 dc 0
l_hold_vcmc vcmc hold_vcmc_l 1p
r_hold_vcmc hold_vcmc_l hold_vcmc 1e12
v_hold_vcmc hold_vcmc 0 dc 0

.control
save v(x1p) v(x1n) v(gp) v(gn) v(vcmc) v(sump) v(sumn) v_prp#branch
let tstop = trel + 11*tf
let tmax = th/20
tran 10p $&tstop 0 $&tmax

* levels at the end of each switch state in the last frame
let t_idle = trel + 10*tf + 1*th - 2n
meas tran h_x1p_idle find v(x1p) at=$&t_idle
set h_x1p_idle = "$&h_x1p_idle"
meas tran h_x1n_idle find v(x1n) at=$&t_idle
set h_x1n_idle = "$&h_x1n_idle"
meas tran h_gp_idle find v(gp) at=$&t_idle
set h_gp_idle = "$&h_gp_idle"
meas tran h_gn_idle find v(gn) at=$&t_idle
set h_gn_idle = "$&h_gn_idle"
meas tran h_vcmc_idle find v(vcmc) at=$&t_idle
set h_vcmc_idle = "$&h_vcmc_idle"
let t_phi1e = trel + 10*tf + 3*th - 2n
meas tran h_x1p_phi1e find v(x1p) at=$&t_phi1e
set h_x1p_phi1e = "$&h_x1p_phi1e"
meas tran h_x1n_phi1e find v(x1n) at=$&t_phi1e
set h_x1n_phi1e = "$&h_x1n_phi1e"
meas tran h_gp_phi1e find v(gp) at=$&t_phi1e
set h_gp_phi1e = "$&h_gp_phi1e"
meas tran h_gn_phi1e find v(gn) at=$&t_phi1e
set h_gn_phi1e = "$&h_gn_phi1e"
meas tran h_vcmc_phi1e find v(vcmc) at=$&t_phi1e
set h_vcmc_phi1e = "$&h_vcmc_phi1e"
let t_phi1 = trel + 10*tf + 4*th - 2n
meas tran h_x1p_phi1 find v(x1p) at=$&t_phi1
set h_x1p_phi1 = "$&h_x1p_phi1"
meas tran h_x1n_phi1 find v(x1n) at=$&t_phi1
set h_x1n_phi1 = "$&h_x1n_phi1"
meas tran h_gp_phi1 find v(gp) at=$&t_phi1
set h_gp_phi1 = "$&h_gp_phi1"
meas tran h_gn_phi1 find v(gn) at=$&t_phi1
set h_gn_phi1 = "$&h_gn_phi1"
meas tran h_vcmc_phi1 find v(vcmc) at=$&t_phi1
set h_vcmc_phi1 = "$&h_vcmc_phi1"
let t_cmb = trel + 10*tf + 12*th - 2n
meas tran h_x1p_cmb find v(x1p) at=$&t_cmb
set h_x1p_cmb = "$&h_x1p_cmb"
meas tran h_x1n_cmb find v(x1n) at=$&t_cmb
set h_x1n_cmb = "$&h_x1n_cmb"
meas tran h_gp_cmb find v(gp) at=$&t_cmb
set h_gp_cmb = "$&h_gp_cmb"
meas tran h_gn_cmb find v(gn) at=$&t_cmb
set h_gn_cmb = "$&h_gn_cmb"
meas tran h_vcmc_cmb find v(vcmc) at=$&t_cmb
set h_vcmc_cmb = "$&h_vcmc_cmb"
let t_phi2 = trel + 10*tf + 14*th - 2n
meas tran h_x1p_phi2 find v(x1p) at=$&t_phi2
set h_x1p_phi2 = "$&h_x1p_phi2"
meas tran h_x1n_phi2 find v(x1n) at=$&t_phi2
set h_x1n_phi2 = "$&h_x1n_phi2"
meas tran h_gp_phi2 find v(gp) at=$&t_phi2
set h_gp_phi2 = "$&h_gp_phi2"
meas tran h_gn_phi2 find v(gn) at=$&t_phi2
set h_gn_phi2 = "$&h_gn_phi2"
meas tran h_vcmc_phi2 find v(vcmc) at=$&t_phi2
set h_vcmc_phi2 = "$&h_vcmc_phi2"
let t_phi2d = trel + 10*tf + 16*th - 2n
meas tran h_x1p_phi2d find v(x1p) at=$&t_phi2d
set h_x1p_phi2d = "$&h_x1p_phi2d"
meas tran h_x1n_phi2d find v(x1n) at=$&t_phi2d
set h_x1n_phi2d = "$&h_x1n_phi2d"
meas tran h_gp_phi2d find v(gp) at=$&t_phi2d
set h_gp_phi2d = "$&h_gp_phi2d"
meas tran h_gn_phi2d find v(gn) at=$&t_phi2d
set h_gn_phi2d = "$&h_gn_phi2d"
meas tran h_vcmc_phi2d find v(vcmc) at=$&t_phi2d
set h_vcmc_phi2d = "$&h_vcmc_phi2d"
let vcm_out = ((v(x1p)+v(x1n))/2)
meas tran cm_end find vcm_out at=$&t_idle
let cm_error = 1000*abs(cm_end - vdd/2)

* integrator drift with zero net input: codes 7 and 8 alternate, so four frames cancel
let t_a = trel + 6*tf + 15.8*th
let t_b = trel + 10*tf + 15.8*th
meas tran x1_a find v(x1p) at=$&t_a
meas tran x1n_a find v(x1n) at=$&t_a
meas tran x1_b find v(x1p) at=$&t_b
meas tran x1n_b find v(x1n) at=$&t_b
let offset = 1000*abs((x1_b - x1n_b) - (x1_a - x1n_a))/4

* small-signal runs, one state at a time; with the next stage off (frame load) only the phase
* margin is taken, since the unity-gain frequency is read with the load on
alter l_hold_x1p = 1e9
alter r_hold_x1p = 1
alter l_hold_x1n = 1e9
alter r_hold_x1n = 1
alter l_hold_gp = 1e9
alter r_hold_gp = 1
alter l_hold_gn = 1e9
alter r_hold_gn = 1
alter l_hold_vcmc = 1e9
alter r_hold_vcmc = 1
set pmmin = 1000
set ugmin = 1e12
set fcmin = 1e12
set gainmin = 1e9
* the adder's controls: in each state's loaded run the adder is connected as in phi1e (X1, X2 and U
* on their sub-arrays, top plates on vcm), in its frame run as the frame sets it in that state; in phi1
* the frame connects it, with the top plates left free once phi1e has fallen
set adder_controls = ( v_a_phi1 v_a_phi1e v_a_hold v_a_mid2 v_a_mid1 v_a_mid0 v_a_up2 v_a_dn1 v_a_up0 )

* state idle
alter v_phi1 dc = 0
alter v_phi1_b dc = $&vdd
alter v_phi1e dc = 0
alter v_phi1e_b dc = $&vdd
alter v_hold dc = 0
alter v_hold_b dc = $&vdd
alter v_phi2b dc = 0
alter v_phi2b_b dc = $&vdd
alter v_phi2 dc = 0
alter v_phi2_b dc = $&vdd
alter v_phi2d dc = 0
alter v_phi2d_b dc = $&vdd
alter v_cma_rst dc = 0
alter v_cma_b_rst dc = 0
alter v_cma dc = 0
alter v_cma_b dc = $&vdd
alter v_cmb dc = 0
alter v_cmb_b dc = $&vdd
alter v_rsti dc = 0
alter v_rsti_b dc = $&vdd
alter v_dac_up0 dc = 0
alter v_dac_up0_b dc = $&vdd
alter v_dac_dn0 dc = 0
alter v_dac_dn0_b dc = $&vdd
alter v_dac_up1 dc = 0
alter v_dac_up1_b dc = $&vdd
alter v_dac_dn1 dc = 0
alter v_dac_dn1_b dc = $&vdd
alter v_dac_up2 dc = 0
alter v_dac_up2_b dc = $&vdd
alter v_dac_dn2 dc = 0
alter v_dac_dn2_b dc = $&vdd
alter v_dac_up3 dc = 0
alter v_dac_up3_b dc = $&vdd
alter v_dac_dn3 dc = 0
alter v_dac_dn3_b dc = $&vdd
alter v_dac_up4 dc = 0
alter v_dac_up4_b dc = $&vdd
alter v_dac_dn4 dc = 0
alter v_dac_dn4_b dc = $&vdd
alter v_dac_up5 dc = 0
alter v_dac_up5_b dc = $&vdd
alter v_dac_dn5 dc = 0
alter v_dac_dn5_b dc = $&vdd
alter v_dac_up6 dc = 0
alter v_dac_up6_b dc = $&vdd
alter v_dac_dn6 dc = 0
alter v_dac_dn6_b dc = $&vdd
alter v_dac_up7 dc = 0
alter v_dac_up7_b dc = $&vdd
alter v_dac_dn7 dc = 0
alter v_dac_dn7_b dc = $&vdd
alter v_dac_up8 dc = 0
alter v_dac_up8_b dc = $&vdd
alter v_dac_dn8 dc = 0
alter v_dac_dn8_b dc = $&vdd
alter v_dac_up9 dc = 0
alter v_dac_up9_b dc = $&vdd
alter v_dac_dn9 dc = 0
alter v_dac_dn9_b dc = $&vdd
alter v_dac_up10 dc = 0
alter v_dac_up10_b dc = $&vdd
alter v_dac_dn10 dc = 0
alter v_dac_dn10_b dc = $&vdd
alter v_dac_up11 dc = 0
alter v_dac_up11_b dc = $&vdd
alter v_dac_dn11 dc = 0
alter v_dac_dn11_b dc = $&vdd
alter v_dac_up12 dc = 0
alter v_dac_up12_b dc = $&vdd
alter v_dac_dn12 dc = 0
alter v_dac_dn12_b dc = $&vdd
alter v_dac_up13 dc = 0
alter v_dac_up13_b dc = $&vdd
alter v_dac_dn13 dc = 0
alter v_dac_dn13_b dc = $&vdd
alter v_dac_up14 dc = 0
alter v_dac_up14_b dc = $&vdd
alter v_dac_dn14 dc = 0
alter v_dac_dn14_b dc = $&vdd
alter v_hold_x1p dc = $h_x1p_idle
alter v_hold_x1n dc = $h_x1n_idle
alter v_hold_gp dc = $h_gp_idle
alter v_hold_gn dc = $h_gn_idle
alter v_hold_vcmc dc = $h_vcmc_idle
alter c_cs2_p = 214f
alter c_cs2_n = 214f
foreach s $adder_controls
alter $s dc = 0
end
alter v_a_phi1 dc = $&vdd
alter v_a_phi1e dc = $&vdd
alter v_prp acmag = 1
alter v_prn acmag = 1
alter i_prp acmag = 0
alter i_prn acmag = 0
ac dec 20 10 1g
let tv = -v(sump)/v(gp)
let av = abs((v(x1p)-v(x1n))/(v(gn)-v(gp)))
meas ac ugbw_idle_loaded when av=1
meas ac gain_idle_loaded find av at=10
set vplot = $curplot
set ug_s = "$&ugbw_idle_loaded"
set gain_s = "$&gain_idle_loaded"
alter v_prp acmag = 0
alter v_prn acmag = 0
alter i_prp acmag = 1
alter i_prn acmag = 1
ac dec 20 10 1g
let ti = -1/i(v_prp) - 1
let tvv = {$vplot}.tv
let loop = (tvv*ti - 1)/(tvv + ti + 2)
let loopmag = abs(loop)
let loopphase = 180 + 180/pi*cph(loop)
meas ac fc_idle_loaded when loopmag=1
meas ac pm_idle_loaded find loopphase when loopmag=1
echo "state idle, next-stage load loaded: pm $&pm_idle_loaded deg, loop crossover $&fc_idle_loaded Hz, ugbw $ug_s Hz"
if pm_idle_loaded < $pmmin
set pmmin = "$&pm_idle_loaded"
end
if fc_idle_loaded < $fcmin
set fcmin = "$&fc_idle_loaded"
end
if $ug_s < $ugmin
set ugmin = $ug_s
end
if $gain_s < $gainmin
set gainmin = $gain_s
end
alter c_cs2_p = 1f
alter c_cs2_n = 1f
foreach s $adder_controls
alter $s dc = 0
end
alter v_prp acmag = 1
alter v_prn acmag = 1
alter i_prp acmag = 0
alter i_prn acmag = 0
ac dec 20 10 1g
let tv = -v(sump)/v(gp)
let av = abs((v(x1p)-v(x1n))/(v(gn)-v(gp)))
set vplot = $curplot
alter v_prp acmag = 0
alter v_prn acmag = 0
alter i_prp acmag = 1
alter i_prn acmag = 1
ac dec 20 10 1g
let ti = -1/i(v_prp) - 1
let tvv = {$vplot}.tv
let loop = (tvv*ti - 1)/(tvv + ti + 2)
let loopmag = abs(loop)
let loopphase = 180 + 180/pi*cph(loop)
meas ac fc_idle_frame when loopmag=1
meas ac pm_idle_frame find loopphase when loopmag=1
echo "state idle, next-stage load frame: pm $&pm_idle_frame deg, loop crossover $&fc_idle_frame Hz"
if pm_idle_frame < $pmmin
set pmmin = "$&pm_idle_frame"
end

* state phi1e
alter v_phi1 dc = $&vdd
alter v_phi1_b dc = 0
alter v_phi1e dc = $&vdd
alter v_phi1e_b dc = 0
alter v_cma dc = $&vdd
alter v_cma_b dc = 0
alter v_hold_x1p dc = $h_x1p_phi1e
alter v_hold_x1n dc = $h_x1n_phi1e
alter v_hold_gp dc = $h_gp_phi1e
alter v_hold_gn dc = $h_gn_phi1e
alter v_hold_vcmc dc = $h_vcmc_phi1e
alter c_cs2_p = 214f
alter c_cs2_n = 214f
foreach s $adder_controls
alter $s dc = 0
end
alter v_a_phi1 dc = $&vdd
alter v_a_phi1e dc = $&vdd
alter v_prp acmag = 1
alter v_prn acmag = 1
alter i_prp acmag = 0
alter i_prn acmag = 0
ac dec 20 10 1g
let tv = -v(sump)/v(gp)
let av = abs((v(x1p)-v(x1n))/(v(gn)-v(gp)))
meas ac ugbw_phi1e_loaded when av=1
meas ac gain_phi1e_loaded find av at=10
set vplot = $curplot
set ug_s = "$&ugbw_phi1e_loaded"
set gain_s = "$&gain_phi1e_loaded"
alter v_prp acmag = 0
alter v_prn acmag = 0
alter i_prp acmag = 1
alter i_prn acmag = 1
ac dec 20 10 1g
let ti = -1/i(v_prp) - 1
let tvv = {$vplot}.tv
let loop = (tvv*ti - 1)/(tvv + ti + 2)
let loopmag = abs(loop)
let loopphase = 180 + 180/pi*cph(loop)
meas ac fc_phi1e_loaded when loopmag=1
meas ac pm_phi1e_loaded find loopphase when loopmag=1
echo "state phi1e, next-stage load loaded: pm $&pm_phi1e_loaded deg, loop crossover $&fc_phi1e_loaded Hz, ugbw $ug_s Hz"
if pm_phi1e_loaded < $pmmin
set pmmin = "$&pm_phi1e_loaded"
end
if fc_phi1e_loaded < $fcmin
set fcmin = "$&fc_phi1e_loaded"
end
if $ug_s < $ugmin
set ugmin = $ug_s
end
if $gain_s < $gainmin
set gainmin = $gain_s
end

* state phi1
alter v_phi1e dc = 0
alter v_phi1e_b dc = $&vdd
alter v_hold_x1p dc = $h_x1p_phi1
alter v_hold_x1n dc = $h_x1n_phi1
alter v_hold_gp dc = $h_gp_phi1
alter v_hold_gn dc = $h_gn_phi1
alter v_hold_vcmc dc = $h_vcmc_phi1
alter c_cs2_p = 214f
alter c_cs2_n = 214f
foreach s $adder_controls
alter $s dc = 0
end
alter v_a_phi1 dc = $&vdd
alter v_prp acmag = 1
alter v_prn acmag = 1
alter i_prp acmag = 0
alter i_prn acmag = 0
ac dec 20 10 1g
let tv = -v(sump)/v(gp)
let av = abs((v(x1p)-v(x1n))/(v(gn)-v(gp)))
meas ac ugbw_phi1_loaded when av=1
meas ac gain_phi1_loaded find av at=10
set vplot = $curplot
set ug_s = "$&ugbw_phi1_loaded"
set gain_s = "$&gain_phi1_loaded"
alter v_prp acmag = 0
alter v_prn acmag = 0
alter i_prp acmag = 1
alter i_prn acmag = 1
ac dec 20 10 1g
let ti = -1/i(v_prp) - 1
let tvv = {$vplot}.tv
let loop = (tvv*ti - 1)/(tvv + ti + 2)
let loopmag = abs(loop)
let loopphase = 180 + 180/pi*cph(loop)
meas ac fc_phi1_loaded when loopmag=1
meas ac pm_phi1_loaded find loopphase when loopmag=1
echo "state phi1, next-stage load loaded: pm $&pm_phi1_loaded deg, loop crossover $&fc_phi1_loaded Hz, ugbw $ug_s Hz"
if pm_phi1_loaded < $pmmin
set pmmin = "$&pm_phi1_loaded"
end
if fc_phi1_loaded < $fcmin
set fcmin = "$&fc_phi1_loaded"
end
if $ug_s < $ugmin
set ugmin = $ug_s
end
if $gain_s < $gainmin
set gainmin = $gain_s
end

* state cmb
alter v_phi1 dc = 0
alter v_phi1_b dc = $&vdd
alter v_hold dc = $&vdd
alter v_hold_b dc = 0
alter v_phi2b dc = $&vdd
alter v_phi2b_b dc = 0
alter v_cma dc = 0
alter v_cma_b dc = $&vdd
alter v_cmb dc = $&vdd
alter v_cmb_b dc = 0
alter v_hold_x1p dc = $h_x1p_cmb
alter v_hold_x1n dc = $h_x1n_cmb
alter v_hold_gp dc = $h_gp_cmb
alter v_hold_gn dc = $h_gn_cmb
alter v_hold_vcmc dc = $h_vcmc_cmb
alter c_cs2_p = 214f
alter c_cs2_n = 214f
foreach s $adder_controls
alter $s dc = 0
end
alter v_a_phi1 dc = $&vdd
alter v_a_phi1e dc = $&vdd
alter v_prp acmag = 1
alter v_prn acmag = 1
alter i_prp acmag = 0
alter i_prn acmag = 0
ac dec 20 10 1g
let tv = -v(sump)/v(gp)
let av = abs((v(x1p)-v(x1n))/(v(gn)-v(gp)))
meas ac ugbw_cmb_loaded when av=1
meas ac gain_cmb_loaded find av at=10
set vplot = $curplot
set ug_s = "$&ugbw_cmb_loaded"
set gain_s = "$&gain_cmb_loaded"
alter v_prp acmag = 0
alter v_prn acmag = 0
alter i_prp acmag = 1
alter i_prn acmag = 1
ac dec 20 10 1g
let ti = -1/i(v_prp) - 1
let tvv = {$vplot}.tv
let loop = (tvv*ti - 1)/(tvv + ti + 2)
let loopmag = abs(loop)
let loopphase = 180 + 180/pi*cph(loop)
meas ac fc_cmb_loaded when loopmag=1
meas ac pm_cmb_loaded find loopphase when loopmag=1
echo "state cmb, next-stage load loaded: pm $&pm_cmb_loaded deg, loop crossover $&fc_cmb_loaded Hz, ugbw $ug_s Hz"
if pm_cmb_loaded < $pmmin
set pmmin = "$&pm_cmb_loaded"
end
if fc_cmb_loaded < $fcmin
set fcmin = "$&fc_cmb_loaded"
end
if $ug_s < $ugmin
set ugmin = $ug_s
end
if $gain_s < $gainmin
set gainmin = $gain_s
end
alter c_cs2_p = 1f
alter c_cs2_n = 1f
foreach s $adder_controls
alter $s dc = 0
end
alter v_a_hold dc = $&vdd
alter v_a_up2 dc = $&vdd
alter v_a_dn1 dc = $&vdd
alter v_a_up0 dc = $&vdd
alter v_prp acmag = 1
alter v_prn acmag = 1
alter i_prp acmag = 0
alter i_prn acmag = 0
ac dec 20 10 1g
let tv = -v(sump)/v(gp)
let av = abs((v(x1p)-v(x1n))/(v(gn)-v(gp)))
set vplot = $curplot
alter v_prp acmag = 0
alter v_prn acmag = 0
alter i_prp acmag = 1
alter i_prn acmag = 1
ac dec 20 10 1g
let ti = -1/i(v_prp) - 1
let tvv = {$vplot}.tv
let loop = (tvv*ti - 1)/(tvv + ti + 2)
let loopmag = abs(loop)
let loopphase = 180 + 180/pi*cph(loop)
meas ac fc_cmb_frame when loopmag=1
meas ac pm_cmb_frame find loopphase when loopmag=1
echo "state cmb, next-stage load frame: pm $&pm_cmb_frame deg, loop crossover $&fc_cmb_frame Hz"
if pm_cmb_frame < $pmmin
set pmmin = "$&pm_cmb_frame"
end

* state phi2
alter v_hold dc = 0
alter v_hold_b dc = $&vdd
alter v_phi2 dc = $&vdd
alter v_phi2_b dc = 0
alter v_cmb dc = 0
alter v_cmb_b dc = $&vdd
alter v_hold_x1p dc = $h_x1p_phi2
alter v_hold_x1n dc = $h_x1n_phi2
alter v_hold_gp dc = $h_gp_phi2
alter v_hold_gn dc = $h_gn_phi2
alter v_hold_vcmc dc = $h_vcmc_phi2
alter c_cs2_p = 214f
alter c_cs2_n = 214f
foreach s $adder_controls
alter $s dc = 0
end
alter v_a_phi1 dc = $&vdd
alter v_a_phi1e dc = $&vdd
alter v_prp acmag = 1
alter v_prn acmag = 1
alter i_prp acmag = 0
alter i_prn acmag = 0
ac dec 20 10 1g
let tv = -v(sump)/v(gp)
let av = abs((v(x1p)-v(x1n))/(v(gn)-v(gp)))
meas ac ugbw_phi2_loaded when av=1
meas ac gain_phi2_loaded find av at=10
set vplot = $curplot
set ug_s = "$&ugbw_phi2_loaded"
set gain_s = "$&gain_phi2_loaded"
alter v_prp acmag = 0
alter v_prn acmag = 0
alter i_prp acmag = 1
alter i_prn acmag = 1
ac dec 20 10 1g
let ti = -1/i(v_prp) - 1
let tvv = {$vplot}.tv
let loop = (tvv*ti - 1)/(tvv + ti + 2)
let loopmag = abs(loop)
let loopphase = 180 + 180/pi*cph(loop)
meas ac fc_phi2_loaded when loopmag=1
meas ac pm_phi2_loaded find loopphase when loopmag=1
echo "state phi2, next-stage load loaded: pm $&pm_phi2_loaded deg, loop crossover $&fc_phi2_loaded Hz, ugbw $ug_s Hz"
if pm_phi2_loaded < $pmmin
set pmmin = "$&pm_phi2_loaded"
end
if fc_phi2_loaded < $fcmin
set fcmin = "$&fc_phi2_loaded"
end
if $ug_s < $ugmin
set ugmin = $ug_s
end
if $gain_s < $gainmin
set gainmin = $gain_s
end
alter c_cs2_p = 1f
alter c_cs2_n = 1f
foreach s $adder_controls
alter $s dc = 0
end
alter v_a_up2 dc = $&vdd
alter v_a_dn1 dc = $&vdd
alter v_a_up0 dc = $&vdd
alter v_prp acmag = 1
alter v_prn acmag = 1
alter i_prp acmag = 0
alter i_prn acmag = 0
ac dec 20 10 1g
let tv = -v(sump)/v(gp)
let av = abs((v(x1p)-v(x1n))/(v(gn)-v(gp)))
set vplot = $curplot
alter v_prp acmag = 0
alter v_prn acmag = 0
alter i_prp acmag = 1
alter i_prn acmag = 1
ac dec 20 10 1g
let ti = -1/i(v_prp) - 1
let tvv = {$vplot}.tv
let loop = (tvv*ti - 1)/(tvv + ti + 2)
let loopmag = abs(loop)
let loopphase = 180 + 180/pi*cph(loop)
meas ac fc_phi2_frame when loopmag=1
meas ac pm_phi2_frame find loopphase when loopmag=1
echo "state phi2, next-stage load frame: pm $&pm_phi2_frame deg, loop crossover $&fc_phi2_frame Hz"
if pm_phi2_frame < $pmmin
set pmmin = "$&pm_phi2_frame"
end

* state phi2d
alter v_phi2d dc = $&vdd
alter v_phi2d_b dc = 0
alter v_dac_up0 dc = $&vdd
alter v_dac_up0_b dc = 0
alter v_dac_up1 dc = $&vdd
alter v_dac_up1_b dc = 0
alter v_dac_up2 dc = $&vdd
alter v_dac_up2_b dc = 0
alter v_dac_up3 dc = $&vdd
alter v_dac_up3_b dc = 0
alter v_dac_up4 dc = $&vdd
alter v_dac_up4_b dc = 0
alter v_dac_up5 dc = $&vdd
alter v_dac_up5_b dc = 0
alter v_dac_up6 dc = $&vdd
alter v_dac_up6_b dc = 0
alter v_dac_dn7 dc = $&vdd
alter v_dac_dn7_b dc = 0
alter v_dac_dn8 dc = $&vdd
alter v_dac_dn8_b dc = 0
alter v_dac_dn9 dc = $&vdd
alter v_dac_dn9_b dc = 0
alter v_dac_dn10 dc = $&vdd
alter v_dac_dn10_b dc = 0
alter v_dac_dn11 dc = $&vdd
alter v_dac_dn11_b dc = 0
alter v_dac_dn12 dc = $&vdd
alter v_dac_dn12_b dc = 0
alter v_dac_dn13 dc = $&vdd
alter v_dac_dn13_b dc = 0
alter v_dac_dn14 dc = $&vdd
alter v_dac_dn14_b dc = 0
alter v_hold_x1p dc = $h_x1p_phi2d
alter v_hold_x1n dc = $h_x1n_phi2d
alter v_hold_gp dc = $h_gp_phi2d
alter v_hold_gn dc = $h_gn_phi2d
alter v_hold_vcmc dc = $h_vcmc_phi2d
alter c_cs2_p = 214f
alter c_cs2_n = 214f
foreach s $adder_controls
alter $s dc = 0
end
alter v_a_phi1 dc = $&vdd
alter v_a_phi1e dc = $&vdd
alter v_prp acmag = 1
alter v_prn acmag = 1
alter i_prp acmag = 0
alter i_prn acmag = 0
ac dec 20 10 1g
let tv = -v(sump)/v(gp)
let av = abs((v(x1p)-v(x1n))/(v(gn)-v(gp)))
meas ac ugbw_phi2d_loaded when av=1
meas ac gain_phi2d_loaded find av at=10
set vplot = $curplot
set ug_s = "$&ugbw_phi2d_loaded"
set gain_s = "$&gain_phi2d_loaded"
alter v_prp acmag = 0
alter v_prn acmag = 0
alter i_prp acmag = 1
alter i_prn acmag = 1
ac dec 20 10 1g
let ti = -1/i(v_prp) - 1
let tvv = {$vplot}.tv
let loop = (tvv*ti - 1)/(tvv + ti + 2)
let loopmag = abs(loop)
let loopphase = 180 + 180/pi*cph(loop)
meas ac fc_phi2d_loaded when loopmag=1
meas ac pm_phi2d_loaded find loopphase when loopmag=1
echo "state phi2d, next-stage load loaded: pm $&pm_phi2d_loaded deg, loop crossover $&fc_phi2d_loaded Hz, ugbw $ug_s Hz"
if pm_phi2d_loaded < $pmmin
set pmmin = "$&pm_phi2d_loaded"
end
if fc_phi2d_loaded < $fcmin
set fcmin = "$&fc_phi2d_loaded"
end
if $ug_s < $ugmin
set ugmin = $ug_s
end
if $gain_s < $gainmin
set gainmin = $gain_s
end
alter c_cs2_p = 1f
alter c_cs2_n = 1f
foreach s $adder_controls
alter $s dc = 0
end
alter v_a_up2 dc = $&vdd
alter v_a_dn1 dc = $&vdd
alter v_a_up0 dc = $&vdd
alter v_prp acmag = 1
alter v_prn acmag = 1
alter i_prp acmag = 0
alter i_prn acmag = 0
ac dec 20 10 1g
let tv = -v(sump)/v(gp)
let av = abs((v(x1p)-v(x1n))/(v(gn)-v(gp)))
set vplot = $curplot
alter v_prp acmag = 0
alter v_prn acmag = 0
alter i_prp acmag = 1
alter i_prn acmag = 1
ac dec 20 10 1g
let ti = -1/i(v_prp) - 1
let tvv = {$vplot}.tv
let loop = (tvv*ti - 1)/(tvv + ti + 2)
let loopmag = abs(loop)
let loopphase = 180 + 180/pi*cph(loop)
meas ac fc_phi2d_frame when loopmag=1
meas ac pm_phi2d_frame find loopphase when loopmag=1
echo "state phi2d, next-stage load frame: pm $&pm_phi2d_frame deg, loop crossover $&fc_phi2d_frame Hz"
if pm_phi2d_frame < $pmmin
set pmmin = "$&pm_phi2d_frame"
end

let ug = $ugmin/1e6
let fc = $fcmin/1e6
let gaindb = 20*log10($gainmin)
echo "pm_deg = $pmmin"
if mode = 0
 echo "ugbw_mhz = $&ug"
 echo "loop_crossover_mhz = $&fc"
 echo "gain_db = $&gaindb"
 echo "ac_cm_error_mv = $&tran1.cm_error"
 echo "offset_mv = $&tran1.offset"
else
 echo "ugbw_slow_mhz = $&ug"
 echo "loop_crossover_slow_mhz = $&fc"
 echo "gain_slow_db = $&gaindb"
 echo "offset_slow_mv = $&tran1.offset"
end
.endc
.end
