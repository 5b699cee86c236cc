integrator switch on-resistance
* Ron of integrator1's Cs-to-vcm switches in phi2d and of the reset shorts of both integrators
* a small current is forced through each switch; Ron is the drop it adds against a matching time without it

.options num_threads=1
.param mode=0 start_rail=0 u=0 iforce=2u
.param th={62.5n*(1+3*mode)} tf={16*th} tr=100p trel={tf}
.csparam vdd={vdd} mode={mode} th={th} tf={tf} trel={trel}
.csparam iforce={iforce}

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
.include ../spice/integrator2.sp
xint1 vdd vdd vss csp csn x1p x1n vcm vcmi vbn vbp vbpc vbnc phi1 phi1_b phi1e phi1e_b hold hold_b phi2b
+ phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b dac_up0 dac_up0_b dac_up1
+ dac_up1_b dac_up2 dac_up2_b dac_up3 dac_up3_b dac_up4 dac_up4_b dac_up5 dac_up5_b dac_up6
+ dac_up6_b dac_up7 dac_up7_b dac_up8 dac_up8_b dac_up9 dac_up9_b dac_up10 dac_up10_b dac_up11
+ dac_up11_b dac_up12 dac_up12_b dac_up13 dac_up13_b dac_up14 dac_up14_b dac_dn0 dac_dn0_b dac_dn1
+ dac_dn1_b dac_dn2 dac_dn2_b dac_dn3 dac_dn3_b dac_dn4 dac_dn4_b dac_dn5 dac_dn5_b dac_dn6
+ dac_dn6_b dac_dn7 dac_dn7_b dac_dn8 dac_dn8_b dac_dn9 dac_dn9_b dac_dn10 dac_dn10_b dac_dn11
+ dac_dn11_b dac_dn12 dac_dn12_b dac_dn13 dac_dn13_b dac_dn14 dac_dn14_b integrator1
xint2 vdd vdd vss x1p x1n x2p x2n vcm vcmi vbn vbp vbpc vbnc phi1 phi1_b phi1e phi1e_b hold hold_b phi2b
+ phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b integrator2

* next stage loads
c_load1p x1p vss 0.2p
c_load1n x1n vss 0.2p
c_load2p x2p vss 80f
c_load2n x2n vss 80f

* forced currents: Cs left plates in phi2d of frame 6, against frame 4 with the same code
i_csp 0 csp dc 0 pwl(0 0 {trel+6*tf+14*th+5n} 0 {trel+6*tf+14*th+6n} {iforce} {trel+6*tf+16*th-2n} {iforce} {trel+6*tf+16*th-1n} 0)
i_csn 0 csn dc 0 pwl(0 0 {trel+6*tf+14*th+5n} 0 {trel+6*tf+14*th+6n} {iforce} {trel+6*tf+16*th-2n} {iforce} {trel+6*tf+16*th-1n} 0)
* reset shorts between e0 and e1 of the last warm-up frame, when no switch moves
i_short1 x1n x1p dc 0 pwl(0 0 {trel+3*tf+20n} 0 {trel+3*tf+21n} {iforce} {trel+3*tf+th-1n} {iforce} {trel+3*tf+th} 0)
i_short2 x2n x2p dc 0 pwl(0 0 {trel+3*tf+20n} 0 {trel+3*tf+21n} {iforce} {trel+3*tf+th-1n} {iforce} {trel+3*tf+th} 0)

.control
save v(csp) v(csn) v(vcm) v(x1p) v(x1n) v(x2p) v(x2n)
let tstop = trel + 7*tf
let tmax = th/20
tran 10p $&tstop 0 $&tmax
let t_off = trel + 4*tf + 16*th - 3n
let t_on = trel + 6*tf + 16*th - 3n
let dp = v(csp) - v(vcm)
let dn = v(csn) - v(vcm)
meas tran dp_off find dp at=$&t_off
meas tran dp_on find dp at=$&t_on
meas tran dn_off find dn at=$&t_off
meas tran dn_on find dn at=$&t_on
let ron_p = (dp_on - dp_off)/iforce/1000
let ron_n = (dn_on - dn_off)/iforce/1000
let ron_cs = ron_p
if ron_n > ron_p
let ron_cs = ron_n
end
let t_s0 = trel + 3*tf + 15n
let t_s1 = trel + 3*tf + th - 2n
let d1 = v(x1p) - v(x1n)
let d2 = v(x2p) - v(x2n)
meas tran d1_off find d1 at=$&t_s0
meas tran d1_on find d1 at=$&t_s1
meas tran d2_off find d2 at=$&t_s0
meas tran d2_on find d2 at=$&t_s1
let ron_s1 = (d1_on - d1_off)/iforce/1000
let ron_s2 = (d2_on - d2_off)/iforce/1000
echo "cs_vcm_kohm = $&ron_cs"
echo "cs_vcm_p_kohm = $&ron_p"
echo "cs_vcm_n_kohm = $&ron_n"
echo "int1_reset_short_kohm = $&ron_s1"
echo "int2_reset_short_kohm = $&ron_s2"
.endc
.end
