ota1 noise in its integrator, integrating state: an estimate from .noise
* input-referred noise of ota1 loaded by integrator1 in phi2 with the DAC on (phi2d), its spot values,
* and its in-band noise referred to U; DC levels from a clocked transient, held through inductors
*
* Referral to U: in phi2 the summing node takes Cs (45 units) and the DAC (15 units) of 22.2 fF from
* their phi1 levels, so an OTA input error vn moves (Cs + Cdac) vn into Ci against Cs U from the input:
* referred to U the noise is vn (Cs + Cdac)/Cs = 60/45 = 4/3 (power x 1.78), held for the in-band
* frequencies, far below the frame rate. No CDS. The band is 1 Hz to 10 kHz fast, 2.5 kHz slow.
* The wideband noise that the sampling folds into the band is printed apart (sampled_uv, with the
* switches' phi2 kT/C in it): see doc/design-notes/noise-budget.md.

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

* next stage: Cs2 and the adder take X1 only in phi1, so in phi2 only their wires load it
c_load_p x1p vss 1f
c_load_n x1n vss 1f

* noise input: a zero source in series with the OTA's inverting input, so that the noise
* referred to it is the OTA's differential input-referred noise, whatever loads the loop
v_prp gp sump dc 0 ac 1
v_prn gn sumn dc 0

* DC holds for .noise: 1 TH and a source at the transient's level, set by alter after the transient
* (1 pH during the transient; 1 TH is 6 TOhm at 1 Hz, far above the 160 GOhm of Ci)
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

* KLU breaks .noise
.options klu=0

.control
save v(x1p) v(x1n) v(gp) v(gn) v(vcmc)
let tstop = trel + 11*tf
let tmax = th/20
tran 10p $&tstop 0 $&tmax

* levels at the end of phi2d in the last frame
let t_phi2d = trel + 10*tf + 16*th - 2n
meas tran h_x1p find v(x1p) at=$&t_phi2d
meas tran h_x1n find v(x1n) at=$&t_phi2d
meas tran h_gp find v(gp) at=$&t_phi2d
meas tran h_gn find v(gn) at=$&t_phi2d
meas tran h_vcmc find v(vcmc) at=$&t_phi2d

* the noise runs save all their vectors
delete all

* holds on, at those levels
alter l_hold_x1p = 1e12
alter r_hold_x1p = 1
alter l_hold_x1n = 1e12
alter r_hold_x1n = 1
alter l_hold_gp = 1e12
alter r_hold_gp = 1
alter l_hold_gn = 1e12
alter r_hold_gn = 1
alter l_hold_vcmc = 1e12
alter r_hold_vcmc = 1
alter v_hold_x1p dc = $&h_x1p
alter v_hold_x1n dc = $&h_x1n
alter v_hold_gp dc = $&h_gp
alter v_hold_gn dc = $&h_gn
alter v_hold_vcmc dc = $&h_vcmc

* switch state phi2d: Cs and the DAC on the summing nodes, DAC bottom plates on the rails
alter v_phi1 dc = 0
alter v_phi1_b dc = $&vdd
alter v_phi1e dc = 0
alter v_phi1e_b dc = $&vdd
alter v_hold dc = 0
alter v_hold_b dc = $&vdd
alter v_phi2b dc = $&vdd
alter v_phi2b_b dc = 0
alter v_phi2 dc = $&vdd
alter v_phi2_b dc = 0
alter v_phi2d dc = $&vdd
alter v_phi2d_b dc = 0
alter v_cma_rst dc = 0
alter v_cma_b_rst dc = 0
alter v_cma dc = 0
alter v_cma_b dc = $&vdd
alter v_cmb dc = 0
alter v_cmb_b dc = $&vdd
alter v_rsti dc = 0
alter v_rsti_b dc = $&vdd
alter v_dac_up0 dc = $&vdd
alter v_dac_up0_b dc = 0
alter v_dac_dn0 dc = 0
alter v_dac_dn0_b dc = $&vdd
alter v_dac_up1 dc = $&vdd
alter v_dac_up1_b dc = 0
alter v_dac_dn1 dc = 0
alter v_dac_dn1_b dc = $&vdd
alter v_dac_up2 dc = $&vdd
alter v_dac_up2_b dc = 0
alter v_dac_dn2 dc = 0
alter v_dac_dn2_b dc = $&vdd
alter v_dac_up3 dc = $&vdd
alter v_dac_up3_b dc = 0
alter v_dac_dn3 dc = 0
alter v_dac_dn3_b dc = $&vdd
alter v_dac_up4 dc = $&vdd
alter v_dac_up4_b dc = 0
alter v_dac_dn4 dc = 0
alter v_dac_dn4_b dc = $&vdd
alter v_dac_up5 dc = $&vdd
alter v_dac_up5_b dc = 0
alter v_dac_dn5 dc = 0
alter v_dac_dn5_b dc = $&vdd
alter v_dac_up6 dc = $&vdd
alter v_dac_up6_b dc = 0
alter v_dac_dn6 dc = 0
alter v_dac_dn6_b dc = $&vdd
alter v_dac_up7 dc = 0
alter v_dac_up7_b dc = $&vdd
alter v_dac_dn7 dc = $&vdd
alter v_dac_dn7_b dc = 0
alter v_dac_up8 dc = 0
alter v_dac_up8_b dc = $&vdd
alter v_dac_dn8 dc = $&vdd
alter v_dac_dn8_b dc = 0
alter v_dac_up9 dc = 0
alter v_dac_up9_b dc = $&vdd
alter v_dac_dn9 dc = $&vdd
alter v_dac_dn9_b dc = 0
alter v_dac_up10 dc = 0
alter v_dac_up10_b dc = $&vdd
alter v_dac_dn10 dc = $&vdd
alter v_dac_dn10_b dc = 0
alter v_dac_up11 dc = 0
alter v_dac_up11_b dc = $&vdd
alter v_dac_dn11 dc = $&vdd
alter v_dac_dn11_b dc = 0
alter v_dac_up12 dc = 0
alter v_dac_up12_b dc = $&vdd
alter v_dac_dn12 dc = $&vdd
alter v_dac_dn12_b dc = 0
alter v_dac_up13 dc = 0
alter v_dac_up13_b dc = $&vdd
alter v_dac_dn13 dc = $&vdd
alter v_dac_dn13_b dc = 0
alter v_dac_up14 dc = 0
alter v_dac_up14_b dc = $&vdd
alter v_dac_dn14 dc = $&vdd
alter v_dac_dn14_b dc = 0

* in band: 1 Hz to the band edge, input-referred at the OTA
let fb = 10k/(1 + 3*mode)
set fb_s = "$&fb"
noise v(x1p,x1n) v_prp dec 20 1 $fb_s
let inband_uv = 1e6*inoise_total*60/45
set inband_s = "$&inband_uv"

* spot values, and the flicker share against the thermal floor at 1 MHz
noise v(x1p,x1n) v_prp dec 1 1 1meg
setplot previous
let sp1 = 1e9*inoise_spectrum[0]
let sp100 = 1e9*inoise_spectrum[2]
let sp1k = 1e9*inoise_spectrum[3]
let sp10k = 1e9*inoise_spectrum[4]
let sp100k = 1e9*inoise_spectrum[5]
let sp1meg = 1e9*inoise_spectrum[6]
let thermal_uv = 1e6*inoise_spectrum[6]*sqrt($fb_s - 1)*60/45
let flicker_pct = 100*(1 - (thermal_uv/$inband_s)^2)
set sp1_s = "$&sp1"
set sp100_s = "$&sp100"
set sp1k_s = "$&sp1k"
set sp10k_s = "$&sp10k"
set sp100k_s = "$&sp100k"
set sp1meg_s = "$&sp1meg"
set flicker_s = "$&flicker_pct"

* thermal noise that the sampling folds into the band: the summing node's noise in phi2d from the
* band edge up, sampled once a frame and spread to half the frame rate, referred to U, a share of
* 1/OSR (50) in the band; it holds the phi2 half of kT/C of the switches as well as the OTA's
noise v(sump,sumn) v_prp dec 10 $fb_s 1g
let sampled_uv = 1e6*onoise_total*60/45/sqrt(50)

echo "inband_uv = $inband_s"
echo "spot_1hz_nv = $sp1_s"
echo "spot_100hz_nv = $sp100_s"
echo "spot_1khz_nv = $sp1k_s"
echo "spot_10khz_nv = $sp10k_s"
echo "spot_100khz_nv = $sp100k_s"
echo "spot_1mhz_nv = $sp1meg_s"
echo "flicker_pct = $flicker_s"
echo "sampled_uv = $&sampled_uv"
.endc
.end
