integrator1 step with two equal codes
* X1 after two frames with the same code 10 and a fixed +150 mV input; the frame before holds code 8
* equal steps show the DAC top plates reset each frame; the ideal step is U - (k - 7.5)*80 mV*vdd/1.8

.options num_threads=1
.param mode=0 start_rail=0 u=0.15
.param th={62.5n*(1+3*mode)} tf={16*th} tr=100p trel={tf}
.csparam vdd={vdd} mode={mode} th={th} tf={tf} trel={trel}
.csparam u={u}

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
* through reset the CMFB refreshes every clock, cma with the clock high and cmb with it low, as the logic does
v_cma_rst cma_rst 0 dc 0 pulse(0 {vdd} 0 {tr} {tr} {th-tr} {2*th} {trel/(2*th)})
r_cma cma_drv cma 200
v_cma_b cma_b_drv cma_b_rst dc {vdd} pulse({vdd} 0 {trel+1*th} {tr} {tr} {3*th-tr} {tf})
v_cma_b_rst cma_b_rst 0 dc 0 pulse(0 {-vdd} 0 {tr} {tr} {th-tr} {2*th} {trel/(2*th)})
r_cma_b cma_b_drv cma_b 200
v_cmb cmb_drv cmb_rst dc 0 pulse(0 {vdd} {trel+6*th} {tr} {tr} {6*th-tr} {tf})
v_cmb_rst cmb_rst 0 dc 0 pulse(0 {vdd} {th} {tr} {tr} {th-tr} {2*th} {trel/(2*th)})
r_cmb cmb_drv cmb 200
v_cmb_b cmb_b_drv cmb_b_rst dc {vdd} pulse({vdd} 0 {trel+6*th} {tr} {tr} {6*th-tr} {tf})
v_cmb_b_rst cmb_b_rst 0 dc 0 pulse(0 {-vdd} {th} {tr} {tr} {th-tr} {2*th} {trel/(2*th)})
r_cmb_b cmb_b_drv cmb_b 200
v_rsti rsti_drv 0 dc {vdd} pwl(0 {vdd} {trel+4*tf} {vdd} {trel+4*tf+tr} 0)
r_rsti rsti_drv rsti 200
v_rsti_b rsti_b_drv 0 dc 0 pwl(0 0 {trel+4*tf} 0 {trel+4*tf+tr} {vdd})
r_rsti_b rsti_b_drv rsti_b 200

* DAC element drive in phi2d, thermometer from element 0
v_dac_up0 dac_up0_drv 0 dc 0 pwl( 0 0 {trel+0*tf+14*th} 0 {trel+0*tf+14*th+tr} {vdd}
+ {trel+0*tf+16*th-tr} {vdd} {trel+0*tf+16*th} 0 {trel+1*tf+14*th} 0 {trel+1*tf+14*th+tr} {vdd}
+ {trel+1*tf+16*th-tr} {vdd} {trel+1*tf+16*th} 0 {trel+2*tf+14*th} 0 {trel+2*tf+14*th+tr} {vdd}
+ {trel+2*tf+16*th-tr} {vdd} {trel+2*tf+16*th} 0 {trel+3*tf+14*th} 0 {trel+3*tf+14*th+tr} {vdd}
+ {trel+3*tf+16*th-tr} {vdd} {trel+3*tf+16*th} 0 {trel+4*tf+14*th} 0 {trel+4*tf+14*th+tr} {vdd}
+ {trel+4*tf+16*th-tr} {vdd} {trel+4*tf+16*th} 0 {trel+5*tf+14*th} 0 {trel+5*tf+14*th+tr} {vdd}
+ {trel+5*tf+16*th-tr} {vdd} {trel+5*tf+16*th} 0 {trel+6*tf+14*th} 0 {trel+6*tf+14*th+tr} {vdd}
+ {trel+6*tf+16*th-tr} {vdd} {trel+6*tf+16*th} 0)
r_dac_up0 dac_up0_drv dac_up0 200
v_dac_up0_b dac_up0_b_drv 0 dc {vdd} pwl( 0 {vdd} {trel+0*tf+14*th} {vdd} {trel+0*tf+14*th+tr} 0
+ {trel+0*tf+16*th-tr} 0 {trel+0*tf+16*th} {vdd} {trel+1*tf+14*th} {vdd} {trel+1*tf+14*th+tr} 0
+ {trel+1*tf+16*th-tr} 0 {trel+1*tf+16*th} {vdd} {trel+2*tf+14*th} {vdd} {trel+2*tf+14*th+tr} 0
+ {trel+2*tf+16*th-tr} 0 {trel+2*tf+16*th} {vdd} {trel+3*tf+14*th} {vdd} {trel+3*tf+14*th+tr} 0
+ {trel+3*tf+16*th-tr} 0 {trel+3*tf+16*th} {vdd} {trel+4*tf+14*th} {vdd} {trel+4*tf+14*th+tr} 0
+ {trel+4*tf+16*th-tr} 0 {trel+4*tf+16*th} {vdd} {trel+5*tf+14*th} {vdd} {trel+5*tf+14*th+tr} 0
+ {trel+5*tf+16*th-tr} 0 {trel+5*tf+16*th} {vdd} {trel+6*tf+14*th} {vdd} {trel+6*tf+14*th+tr} 0
+ {trel+6*tf+16*th-tr} 0 {trel+6*tf+16*th} {vdd})
r_dac_up0_b dac_up0_b_drv dac_up0_b 200
v_dac_dn0 dac_dn0_drv 0 dc 0
r_dac_dn0 dac_dn0_drv dac_dn0 200
v_dac_dn0_b dac_dn0_b_drv 0 dc {vdd}
r_dac_dn0_b dac_dn0_b_drv dac_dn0_b 200
v_dac_up1 dac_up1_drv 0 dc 0 pwl( 0 0 {trel+0*tf+14*th} 0 {trel+0*tf+14*th+tr} {vdd}
+ {trel+0*tf+16*th-tr} {vdd} {trel+0*tf+16*th} 0 {trel+1*tf+14*th} 0 {trel+1*tf+14*th+tr} {vdd}
+ {trel+1*tf+16*th-tr} {vdd} {trel+1*tf+16*th} 0 {trel+2*tf+14*th} 0 {trel+2*tf+14*th+tr} {vdd}
+ {trel+2*tf+16*th-tr} {vdd} {trel+2*tf+16*th} 0 {trel+3*tf+14*th} 0 {trel+3*tf+14*th+tr} {vdd}
+ {trel+3*tf+16*th-tr} {vdd} {trel+3*tf+16*th} 0 {trel+4*tf+14*th} 0 {trel+4*tf+14*th+tr} {vdd}
+ {trel+4*tf+16*th-tr} {vdd} {trel+4*tf+16*th} 0 {trel+5*tf+14*th} 0 {trel+5*tf+14*th+tr} {vdd}
+ {trel+5*tf+16*th-tr} {vdd} {trel+5*tf+16*th} 0 {trel+6*tf+14*th} 0 {trel+6*tf+14*th+tr} {vdd}
+ {trel+6*tf+16*th-tr} {vdd} {trel+6*tf+16*th} 0)
r_dac_up1 dac_up1_drv dac_up1 200
v_dac_up1_b dac_up1_b_drv 0 dc {vdd} pwl( 0 {vdd} {trel+0*tf+14*th} {vdd} {trel+0*tf+14*th+tr} 0
+ {trel+0*tf+16*th-tr} 0 {trel+0*tf+16*th} {vdd} {trel+1*tf+14*th} {vdd} {trel+1*tf+14*th+tr} 0
+ {trel+1*tf+16*th-tr} 0 {trel+1*tf+16*th} {vdd} {trel+2*tf+14*th} {vdd} {trel+2*tf+14*th+tr} 0
+ {trel+2*tf+16*th-tr} 0 {trel+2*tf+16*th} {vdd} {trel+3*tf+14*th} {vdd} {trel+3*tf+14*th+tr} 0
+ {trel+3*tf+16*th-tr} 0 {trel+3*tf+16*th} {vdd} {trel+4*tf+14*th} {vdd} {trel+4*tf+14*th+tr} 0
+ {trel+4*tf+16*th-tr} 0 {trel+4*tf+16*th} {vdd} {trel+5*tf+14*th} {vdd} {trel+5*tf+14*th+tr} 0
+ {trel+5*tf+16*th-tr} 0 {trel+5*tf+16*th} {vdd} {trel+6*tf+14*th} {vdd} {trel+6*tf+14*th+tr} 0
+ {trel+6*tf+16*th-tr} 0 {trel+6*tf+16*th} {vdd})
r_dac_up1_b dac_up1_b_drv dac_up1_b 200
v_dac_dn1 dac_dn1_drv 0 dc 0
r_dac_dn1 dac_dn1_drv dac_dn1 200
v_dac_dn1_b dac_dn1_b_drv 0 dc {vdd}
r_dac_dn1_b dac_dn1_b_drv dac_dn1_b 200
v_dac_up2 dac_up2_drv 0 dc 0 pwl( 0 0 {trel+0*tf+14*th} 0 {trel+0*tf+14*th+tr} {vdd}
+ {trel+0*tf+16*th-tr} {vdd} {trel+0*tf+16*th} 0 {trel+1*tf+14*th} 0 {trel+1*tf+14*th+tr} {vdd}
+ {trel+1*tf+16*th-tr} {vdd} {trel+1*tf+16*th} 0 {trel+2*tf+14*th} 0 {trel+2*tf+14*th+tr} {vdd}
+ {trel+2*tf+16*th-tr} {vdd} {trel+2*tf+16*th} 0 {trel+3*tf+14*th} 0 {trel+3*tf+14*th+tr} {vdd}
+ {trel+3*tf+16*th-tr} {vdd} {trel+3*tf+16*th} 0 {trel+4*tf+14*th} 0 {trel+4*tf+14*th+tr} {vdd}
+ {trel+4*tf+16*th-tr} {vdd} {trel+4*tf+16*th} 0 {trel+5*tf+14*th} 0 {trel+5*tf+14*th+tr} {vdd}
+ {trel+5*tf+16*th-tr} {vdd} {trel+5*tf+16*th} 0 {trel+6*tf+14*th} 0 {trel+6*tf+14*th+tr} {vdd}
+ {trel+6*tf+16*th-tr} {vdd} {trel+6*tf+16*th} 0)
r_dac_up2 dac_up2_drv dac_up2 200
v_dac_up2_b dac_up2_b_drv 0 dc {vdd} pwl( 0 {vdd} {trel+0*tf+14*th} {vdd} {trel+0*tf+14*th+tr} 0
+ {trel+0*tf+16*th-tr} 0 {trel+0*tf+16*th} {vdd} {trel+1*tf+14*th} {vdd} {trel+1*tf+14*th+tr} 0
+ {trel+1*tf+16*th-tr} 0 {trel+1*tf+16*th} {vdd} {trel+2*tf+14*th} {vdd} {trel+2*tf+14*th+tr} 0
+ {trel+2*tf+16*th-tr} 0 {trel+2*tf+16*th} {vdd} {trel+3*tf+14*th} {vdd} {trel+3*tf+14*th+tr} 0
+ {trel+3*tf+16*th-tr} 0 {trel+3*tf+16*th} {vdd} {trel+4*tf+14*th} {vdd} {trel+4*tf+14*th+tr} 0
+ {trel+4*tf+16*th-tr} 0 {trel+4*tf+16*th} {vdd} {trel+5*tf+14*th} {vdd} {trel+5*tf+14*th+tr} 0
+ {trel+5*tf+16*th-tr} 0 {trel+5*tf+16*th} {vdd} {trel+6*tf+14*th} {vdd} {trel+6*tf+14*th+tr} 0
+ {trel+6*tf+16*th-tr} 0 {trel+6*tf+16*th} {vdd})
r_dac_up2_b dac_up2_b_drv dac_up2_b 200
v_dac_dn2 dac_dn2_drv 0 dc 0
r_dac_dn2 dac_dn2_drv dac_dn2 200
v_dac_dn2_b dac_dn2_b_drv 0 dc {vdd}
r_dac_dn2_b dac_dn2_b_drv dac_dn2_b 200
v_dac_up3 dac_up3_drv 0 dc 0 pwl( 0 0 {trel+0*tf+14*th} 0 {trel+0*tf+14*th+tr} {vdd}
+ {trel+0*tf+16*th-tr} {vdd} {trel+0*tf+16*th} 0 {trel+1*tf+14*th} 0 {trel+1*tf+14*th+tr} {vdd}
+ {trel+1*tf+16*th-tr} {vdd} {trel+1*tf+16*th} 0 {trel+2*tf+14*th} 0 {trel+2*tf+14*th+tr} {vdd}
+ {trel+2*tf+16*th-tr} {vdd} {trel+2*tf+16*th} 0 {trel+3*tf+14*th} 0 {trel+3*tf+14*th+tr} {vdd}
+ {trel+3*tf+16*th-tr} {vdd} {trel+3*tf+16*th} 0 {trel+4*tf+14*th} 0 {trel+4*tf+14*th+tr} {vdd}
+ {trel+4*tf+16*th-tr} {vdd} {trel+4*tf+16*th} 0 {trel+5*tf+14*th} 0 {trel+5*tf+14*th+tr} {vdd}
+ {trel+5*tf+16*th-tr} {vdd} {trel+5*tf+16*th} 0 {trel+6*tf+14*th} 0 {trel+6*tf+14*th+tr} {vdd}
+ {trel+6*tf+16*th-tr} {vdd} {trel+6*tf+16*th} 0)
r_dac_up3 dac_up3_drv dac_up3 200
v_dac_up3_b dac_up3_b_drv 0 dc {vdd} pwl( 0 {vdd} {trel+0*tf+14*th} {vdd} {trel+0*tf+14*th+tr} 0
+ {trel+0*tf+16*th-tr} 0 {trel+0*tf+16*th} {vdd} {trel+1*tf+14*th} {vdd} {trel+1*tf+14*th+tr} 0
+ {trel+1*tf+16*th-tr} 0 {trel+1*tf+16*th} {vdd} {trel+2*tf+14*th} {vdd} {trel+2*tf+14*th+tr} 0
+ {trel+2*tf+16*th-tr} 0 {trel+2*tf+16*th} {vdd} {trel+3*tf+14*th} {vdd} {trel+3*tf+14*th+tr} 0
+ {trel+3*tf+16*th-tr} 0 {trel+3*tf+16*th} {vdd} {trel+4*tf+14*th} {vdd} {trel+4*tf+14*th+tr} 0
+ {trel+4*tf+16*th-tr} 0 {trel+4*tf+16*th} {vdd} {trel+5*tf+14*th} {vdd} {trel+5*tf+14*th+tr} 0
+ {trel+5*tf+16*th-tr} 0 {trel+5*tf+16*th} {vdd} {trel+6*tf+14*th} {vdd} {trel+6*tf+14*th+tr} 0
+ {trel+6*tf+16*th-tr} 0 {trel+6*tf+16*th} {vdd})
r_dac_up3_b dac_up3_b_drv dac_up3_b 200
v_dac_dn3 dac_dn3_drv 0 dc 0
r_dac_dn3 dac_dn3_drv dac_dn3 200
v_dac_dn3_b dac_dn3_b_drv 0 dc {vdd}
r_dac_dn3_b dac_dn3_b_drv dac_dn3_b 200
v_dac_up4 dac_up4_drv 0 dc 0 pwl( 0 0 {trel+0*tf+14*th} 0 {trel+0*tf+14*th+tr} {vdd}
+ {trel+0*tf+16*th-tr} {vdd} {trel+0*tf+16*th} 0 {trel+1*tf+14*th} 0 {trel+1*tf+14*th+tr} {vdd}
+ {trel+1*tf+16*th-tr} {vdd} {trel+1*tf+16*th} 0 {trel+2*tf+14*th} 0 {trel+2*tf+14*th+tr} {vdd}
+ {trel+2*tf+16*th-tr} {vdd} {trel+2*tf+16*th} 0 {trel+3*tf+14*th} 0 {trel+3*tf+14*th+tr} {vdd}
+ {trel+3*tf+16*th-tr} {vdd} {trel+3*tf+16*th} 0 {trel+4*tf+14*th} 0 {trel+4*tf+14*th+tr} {vdd}
+ {trel+4*tf+16*th-tr} {vdd} {trel+4*tf+16*th} 0 {trel+5*tf+14*th} 0 {trel+5*tf+14*th+tr} {vdd}
+ {trel+5*tf+16*th-tr} {vdd} {trel+5*tf+16*th} 0 {trel+6*tf+14*th} 0 {trel+6*tf+14*th+tr} {vdd}
+ {trel+6*tf+16*th-tr} {vdd} {trel+6*tf+16*th} 0)
r_dac_up4 dac_up4_drv dac_up4 200
v_dac_up4_b dac_up4_b_drv 0 dc {vdd} pwl( 0 {vdd} {trel+0*tf+14*th} {vdd} {trel+0*tf+14*th+tr} 0
+ {trel+0*tf+16*th-tr} 0 {trel+0*tf+16*th} {vdd} {trel+1*tf+14*th} {vdd} {trel+1*tf+14*th+tr} 0
+ {trel+1*tf+16*th-tr} 0 {trel+1*tf+16*th} {vdd} {trel+2*tf+14*th} {vdd} {trel+2*tf+14*th+tr} 0
+ {trel+2*tf+16*th-tr} 0 {trel+2*tf+16*th} {vdd} {trel+3*tf+14*th} {vdd} {trel+3*tf+14*th+tr} 0
+ {trel+3*tf+16*th-tr} 0 {trel+3*tf+16*th} {vdd} {trel+4*tf+14*th} {vdd} {trel+4*tf+14*th+tr} 0
+ {trel+4*tf+16*th-tr} 0 {trel+4*tf+16*th} {vdd} {trel+5*tf+14*th} {vdd} {trel+5*tf+14*th+tr} 0
+ {trel+5*tf+16*th-tr} 0 {trel+5*tf+16*th} {vdd} {trel+6*tf+14*th} {vdd} {trel+6*tf+14*th+tr} 0
+ {trel+6*tf+16*th-tr} 0 {trel+6*tf+16*th} {vdd})
r_dac_up4_b dac_up4_b_drv dac_up4_b 200
v_dac_dn4 dac_dn4_drv 0 dc 0
r_dac_dn4 dac_dn4_drv dac_dn4 200
v_dac_dn4_b dac_dn4_b_drv 0 dc {vdd}
r_dac_dn4_b dac_dn4_b_drv dac_dn4_b 200
v_dac_up5 dac_up5_drv 0 dc 0 pwl( 0 0 {trel+0*tf+14*th} 0 {trel+0*tf+14*th+tr} {vdd}
+ {trel+0*tf+16*th-tr} {vdd} {trel+0*tf+16*th} 0 {trel+1*tf+14*th} 0 {trel+1*tf+14*th+tr} {vdd}
+ {trel+1*tf+16*th-tr} {vdd} {trel+1*tf+16*th} 0 {trel+2*tf+14*th} 0 {trel+2*tf+14*th+tr} {vdd}
+ {trel+2*tf+16*th-tr} {vdd} {trel+2*tf+16*th} 0 {trel+3*tf+14*th} 0 {trel+3*tf+14*th+tr} {vdd}
+ {trel+3*tf+16*th-tr} {vdd} {trel+3*tf+16*th} 0 {trel+4*tf+14*th} 0 {trel+4*tf+14*th+tr} {vdd}
+ {trel+4*tf+16*th-tr} {vdd} {trel+4*tf+16*th} 0 {trel+5*tf+14*th} 0 {trel+5*tf+14*th+tr} {vdd}
+ {trel+5*tf+16*th-tr} {vdd} {trel+5*tf+16*th} 0 {trel+6*tf+14*th} 0 {trel+6*tf+14*th+tr} {vdd}
+ {trel+6*tf+16*th-tr} {vdd} {trel+6*tf+16*th} 0)
r_dac_up5 dac_up5_drv dac_up5 200
v_dac_up5_b dac_up5_b_drv 0 dc {vdd} pwl( 0 {vdd} {trel+0*tf+14*th} {vdd} {trel+0*tf+14*th+tr} 0
+ {trel+0*tf+16*th-tr} 0 {trel+0*tf+16*th} {vdd} {trel+1*tf+14*th} {vdd} {trel+1*tf+14*th+tr} 0
+ {trel+1*tf+16*th-tr} 0 {trel+1*tf+16*th} {vdd} {trel+2*tf+14*th} {vdd} {trel+2*tf+14*th+tr} 0
+ {trel+2*tf+16*th-tr} 0 {trel+2*tf+16*th} {vdd} {trel+3*tf+14*th} {vdd} {trel+3*tf+14*th+tr} 0
+ {trel+3*tf+16*th-tr} 0 {trel+3*tf+16*th} {vdd} {trel+4*tf+14*th} {vdd} {trel+4*tf+14*th+tr} 0
+ {trel+4*tf+16*th-tr} 0 {trel+4*tf+16*th} {vdd} {trel+5*tf+14*th} {vdd} {trel+5*tf+14*th+tr} 0
+ {trel+5*tf+16*th-tr} 0 {trel+5*tf+16*th} {vdd} {trel+6*tf+14*th} {vdd} {trel+6*tf+14*th+tr} 0
+ {trel+6*tf+16*th-tr} 0 {trel+6*tf+16*th} {vdd})
r_dac_up5_b dac_up5_b_drv dac_up5_b 200
v_dac_dn5 dac_dn5_drv 0 dc 0
r_dac_dn5 dac_dn5_drv dac_dn5 200
v_dac_dn5_b dac_dn5_b_drv 0 dc {vdd}
r_dac_dn5_b dac_dn5_b_drv dac_dn5_b 200
v_dac_up6 dac_up6_drv 0 dc 0 pwl( 0 0 {trel+0*tf+14*th} 0 {trel+0*tf+14*th+tr} {vdd}
+ {trel+0*tf+16*th-tr} {vdd} {trel+0*tf+16*th} 0 {trel+1*tf+14*th} 0 {trel+1*tf+14*th+tr} {vdd}
+ {trel+1*tf+16*th-tr} {vdd} {trel+1*tf+16*th} 0 {trel+2*tf+14*th} 0 {trel+2*tf+14*th+tr} {vdd}
+ {trel+2*tf+16*th-tr} {vdd} {trel+2*tf+16*th} 0 {trel+3*tf+14*th} 0 {trel+3*tf+14*th+tr} {vdd}
+ {trel+3*tf+16*th-tr} {vdd} {trel+3*tf+16*th} 0 {trel+4*tf+14*th} 0 {trel+4*tf+14*th+tr} {vdd}
+ {trel+4*tf+16*th-tr} {vdd} {trel+4*tf+16*th} 0 {trel+5*tf+14*th} 0 {trel+5*tf+14*th+tr} {vdd}
+ {trel+5*tf+16*th-tr} {vdd} {trel+5*tf+16*th} 0 {trel+6*tf+14*th} 0 {trel+6*tf+14*th+tr} {vdd}
+ {trel+6*tf+16*th-tr} {vdd} {trel+6*tf+16*th} 0)
r_dac_up6 dac_up6_drv dac_up6 200
v_dac_up6_b dac_up6_b_drv 0 dc {vdd} pwl( 0 {vdd} {trel+0*tf+14*th} {vdd} {trel+0*tf+14*th+tr} 0
+ {trel+0*tf+16*th-tr} 0 {trel+0*tf+16*th} {vdd} {trel+1*tf+14*th} {vdd} {trel+1*tf+14*th+tr} 0
+ {trel+1*tf+16*th-tr} 0 {trel+1*tf+16*th} {vdd} {trel+2*tf+14*th} {vdd} {trel+2*tf+14*th+tr} 0
+ {trel+2*tf+16*th-tr} 0 {trel+2*tf+16*th} {vdd} {trel+3*tf+14*th} {vdd} {trel+3*tf+14*th+tr} 0
+ {trel+3*tf+16*th-tr} 0 {trel+3*tf+16*th} {vdd} {trel+4*tf+14*th} {vdd} {trel+4*tf+14*th+tr} 0
+ {trel+4*tf+16*th-tr} 0 {trel+4*tf+16*th} {vdd} {trel+5*tf+14*th} {vdd} {trel+5*tf+14*th+tr} 0
+ {trel+5*tf+16*th-tr} 0 {trel+5*tf+16*th} {vdd} {trel+6*tf+14*th} {vdd} {trel+6*tf+14*th+tr} 0
+ {trel+6*tf+16*th-tr} 0 {trel+6*tf+16*th} {vdd})
r_dac_up6_b dac_up6_b_drv dac_up6_b 200
v_dac_dn6 dac_dn6_drv 0 dc 0
r_dac_dn6 dac_dn6_drv dac_dn6 200
v_dac_dn6_b dac_dn6_b_drv 0 dc {vdd}
r_dac_dn6_b dac_dn6_b_drv dac_dn6_b 200
v_dac_up7 dac_up7_drv 0 dc 0 pwl( 0 0 {trel+1*tf+14*th} 0 {trel+1*tf+14*th+tr} {vdd}
+ {trel+1*tf+16*th-tr} {vdd} {trel+1*tf+16*th} 0 {trel+3*tf+14*th} 0 {trel+3*tf+14*th+tr} {vdd}
+ {trel+3*tf+16*th-tr} {vdd} {trel+3*tf+16*th} 0 {trel+4*tf+14*th} 0 {trel+4*tf+14*th+tr} {vdd}
+ {trel+4*tf+16*th-tr} {vdd} {trel+4*tf+16*th} 0 {trel+5*tf+14*th} 0 {trel+5*tf+14*th+tr} {vdd}
+ {trel+5*tf+16*th-tr} {vdd} {trel+5*tf+16*th} 0 {trel+6*tf+14*th} 0 {trel+6*tf+14*th+tr} {vdd}
+ {trel+6*tf+16*th-tr} {vdd} {trel+6*tf+16*th} 0)
r_dac_up7 dac_up7_drv dac_up7 200
v_dac_up7_b dac_up7_b_drv 0 dc {vdd} pwl( 0 {vdd} {trel+1*tf+14*th} {vdd} {trel+1*tf+14*th+tr} 0
+ {trel+1*tf+16*th-tr} 0 {trel+1*tf+16*th} {vdd} {trel+3*tf+14*th} {vdd} {trel+3*tf+14*th+tr} 0
+ {trel+3*tf+16*th-tr} 0 {trel+3*tf+16*th} {vdd} {trel+4*tf+14*th} {vdd} {trel+4*tf+14*th+tr} 0
+ {trel+4*tf+16*th-tr} 0 {trel+4*tf+16*th} {vdd} {trel+5*tf+14*th} {vdd} {trel+5*tf+14*th+tr} 0
+ {trel+5*tf+16*th-tr} 0 {trel+5*tf+16*th} {vdd} {trel+6*tf+14*th} {vdd} {trel+6*tf+14*th+tr} 0
+ {trel+6*tf+16*th-tr} 0 {trel+6*tf+16*th} {vdd})
r_dac_up7_b dac_up7_b_drv dac_up7_b 200
v_dac_dn7 dac_dn7_drv 0 dc 0 pwl( 0 0 {trel+0*tf+14*th} 0 {trel+0*tf+14*th+tr} {vdd}
+ {trel+0*tf+16*th-tr} {vdd} {trel+0*tf+16*th} 0 {trel+2*tf+14*th} 0 {trel+2*tf+14*th+tr} {vdd}
+ {trel+2*tf+16*th-tr} {vdd} {trel+2*tf+16*th} 0)
r_dac_dn7 dac_dn7_drv dac_dn7 200
v_dac_dn7_b dac_dn7_b_drv 0 dc {vdd} pwl( 0 {vdd} {trel+0*tf+14*th} {vdd} {trel+0*tf+14*th+tr} 0
+ {trel+0*tf+16*th-tr} 0 {trel+0*tf+16*th} {vdd} {trel+2*tf+14*th} {vdd} {trel+2*tf+14*th+tr} 0
+ {trel+2*tf+16*th-tr} 0 {trel+2*tf+16*th} {vdd})
r_dac_dn7_b dac_dn7_b_drv dac_dn7_b 200
v_dac_up8 dac_up8_drv 0 dc 0 pwl( 0 0 {trel+4*tf+14*th} 0 {trel+4*tf+14*th+tr} {vdd}
+ {trel+4*tf+16*th-tr} {vdd} {trel+4*tf+16*th} 0 {trel+5*tf+14*th} 0 {trel+5*tf+14*th+tr} {vdd}
+ {trel+5*tf+16*th-tr} {vdd} {trel+5*tf+16*th} 0 {trel+6*tf+14*th} 0 {trel+6*tf+14*th+tr} {vdd}
+ {trel+6*tf+16*th-tr} {vdd} {trel+6*tf+16*th} 0)
r_dac_up8 dac_up8_drv dac_up8 200
v_dac_up8_b dac_up8_b_drv 0 dc {vdd} pwl( 0 {vdd} {trel+4*tf+14*th} {vdd} {trel+4*tf+14*th+tr} 0
+ {trel+4*tf+16*th-tr} 0 {trel+4*tf+16*th} {vdd} {trel+5*tf+14*th} {vdd} {trel+5*tf+14*th+tr} 0
+ {trel+5*tf+16*th-tr} 0 {trel+5*tf+16*th} {vdd} {trel+6*tf+14*th} {vdd} {trel+6*tf+14*th+tr} 0
+ {trel+6*tf+16*th-tr} 0 {trel+6*tf+16*th} {vdd})
r_dac_up8_b dac_up8_b_drv dac_up8_b 200
v_dac_dn8 dac_dn8_drv 0 dc 0 pwl( 0 0 {trel+0*tf+14*th} 0 {trel+0*tf+14*th+tr} {vdd}
+ {trel+0*tf+16*th-tr} {vdd} {trel+0*tf+16*th} 0 {trel+1*tf+14*th} 0 {trel+1*tf+14*th+tr} {vdd}
+ {trel+1*tf+16*th-tr} {vdd} {trel+1*tf+16*th} 0 {trel+2*tf+14*th} 0 {trel+2*tf+14*th+tr} {vdd}
+ {trel+2*tf+16*th-tr} {vdd} {trel+2*tf+16*th} 0 {trel+3*tf+14*th} 0 {trel+3*tf+14*th+tr} {vdd}
+ {trel+3*tf+16*th-tr} {vdd} {trel+3*tf+16*th} 0)
r_dac_dn8 dac_dn8_drv dac_dn8 200
v_dac_dn8_b dac_dn8_b_drv 0 dc {vdd} pwl( 0 {vdd} {trel+0*tf+14*th} {vdd} {trel+0*tf+14*th+tr} 0
+ {trel+0*tf+16*th-tr} 0 {trel+0*tf+16*th} {vdd} {trel+1*tf+14*th} {vdd} {trel+1*tf+14*th+tr} 0
+ {trel+1*tf+16*th-tr} 0 {trel+1*tf+16*th} {vdd} {trel+2*tf+14*th} {vdd} {trel+2*tf+14*th+tr} 0
+ {trel+2*tf+16*th-tr} 0 {trel+2*tf+16*th} {vdd} {trel+3*tf+14*th} {vdd} {trel+3*tf+14*th+tr} 0
+ {trel+3*tf+16*th-tr} 0 {trel+3*tf+16*th} {vdd})
r_dac_dn8_b dac_dn8_b_drv dac_dn8_b 200
v_dac_up9 dac_up9_drv 0 dc 0 pwl( 0 0 {trel+4*tf+14*th} 0 {trel+4*tf+14*th+tr} {vdd}
+ {trel+4*tf+16*th-tr} {vdd} {trel+4*tf+16*th} 0 {trel+5*tf+14*th} 0 {trel+5*tf+14*th+tr} {vdd}
+ {trel+5*tf+16*th-tr} {vdd} {trel+5*tf+16*th} 0 {trel+6*tf+14*th} 0 {trel+6*tf+14*th+tr} {vdd}
+ {trel+6*tf+16*th-tr} {vdd} {trel+6*tf+16*th} 0)
r_dac_up9 dac_up9_drv dac_up9 200
v_dac_up9_b dac_up9_b_drv 0 dc {vdd} pwl( 0 {vdd} {trel+4*tf+14*th} {vdd} {trel+4*tf+14*th+tr} 0
+ {trel+4*tf+16*th-tr} 0 {trel+4*tf+16*th} {vdd} {trel+5*tf+14*th} {vdd} {trel+5*tf+14*th+tr} 0
+ {trel+5*tf+16*th-tr} 0 {trel+5*tf+16*th} {vdd} {trel+6*tf+14*th} {vdd} {trel+6*tf+14*th+tr} 0
+ {trel+6*tf+16*th-tr} 0 {trel+6*tf+16*th} {vdd})
r_dac_up9_b dac_up9_b_drv dac_up9_b 200
v_dac_dn9 dac_dn9_drv 0 dc 0 pwl( 0 0 {trel+0*tf+14*th} 0 {trel+0*tf+14*th+tr} {vdd}
+ {trel+0*tf+16*th-tr} {vdd} {trel+0*tf+16*th} 0 {trel+1*tf+14*th} 0 {trel+1*tf+14*th+tr} {vdd}
+ {trel+1*tf+16*th-tr} {vdd} {trel+1*tf+16*th} 0 {trel+2*tf+14*th} 0 {trel+2*tf+14*th+tr} {vdd}
+ {trel+2*tf+16*th-tr} {vdd} {trel+2*tf+16*th} 0 {trel+3*tf+14*th} 0 {trel+3*tf+14*th+tr} {vdd}
+ {trel+3*tf+16*th-tr} {vdd} {trel+3*tf+16*th} 0)
r_dac_dn9 dac_dn9_drv dac_dn9 200
v_dac_dn9_b dac_dn9_b_drv 0 dc {vdd} pwl( 0 {vdd} {trel+0*tf+14*th} {vdd} {trel+0*tf+14*th+tr} 0
+ {trel+0*tf+16*th-tr} 0 {trel+0*tf+16*th} {vdd} {trel+1*tf+14*th} {vdd} {trel+1*tf+14*th+tr} 0
+ {trel+1*tf+16*th-tr} 0 {trel+1*tf+16*th} {vdd} {trel+2*tf+14*th} {vdd} {trel+2*tf+14*th+tr} 0
+ {trel+2*tf+16*th-tr} 0 {trel+2*tf+16*th} {vdd} {trel+3*tf+14*th} {vdd} {trel+3*tf+14*th+tr} 0
+ {trel+3*tf+16*th-tr} 0 {trel+3*tf+16*th} {vdd})
r_dac_dn9_b dac_dn9_b_drv dac_dn9_b 200
v_dac_up10 dac_up10_drv 0 dc 0
r_dac_up10 dac_up10_drv dac_up10 200
v_dac_up10_b dac_up10_b_drv 0 dc {vdd}
r_dac_up10_b dac_up10_b_drv dac_up10_b 200
v_dac_dn10 dac_dn10_drv 0 dc 0 pwl( 0 0 {trel+0*tf+14*th} 0 {trel+0*tf+14*th+tr} {vdd}
+ {trel+0*tf+16*th-tr} {vdd} {trel+0*tf+16*th} 0 {trel+1*tf+14*th} 0 {trel+1*tf+14*th+tr} {vdd}
+ {trel+1*tf+16*th-tr} {vdd} {trel+1*tf+16*th} 0 {trel+2*tf+14*th} 0 {trel+2*tf+14*th+tr} {vdd}
+ {trel+2*tf+16*th-tr} {vdd} {trel+2*tf+16*th} 0 {trel+3*tf+14*th} 0 {trel+3*tf+14*th+tr} {vdd}
+ {trel+3*tf+16*th-tr} {vdd} {trel+3*tf+16*th} 0 {trel+4*tf+14*th} 0 {trel+4*tf+14*th+tr} {vdd}
+ {trel+4*tf+16*th-tr} {vdd} {trel+4*tf+16*th} 0 {trel+5*tf+14*th} 0 {trel+5*tf+14*th+tr} {vdd}
+ {trel+5*tf+16*th-tr} {vdd} {trel+5*tf+16*th} 0 {trel+6*tf+14*th} 0 {trel+6*tf+14*th+tr} {vdd}
+ {trel+6*tf+16*th-tr} {vdd} {trel+6*tf+16*th} 0)
r_dac_dn10 dac_dn10_drv dac_dn10 200
v_dac_dn10_b dac_dn10_b_drv 0 dc {vdd} pwl( 0 {vdd} {trel+0*tf+14*th} {vdd} {trel+0*tf+14*th+tr} 0
+ {trel+0*tf+16*th-tr} 0 {trel+0*tf+16*th} {vdd} {trel+1*tf+14*th} {vdd} {trel+1*tf+14*th+tr} 0
+ {trel+1*tf+16*th-tr} 0 {trel+1*tf+16*th} {vdd} {trel+2*tf+14*th} {vdd} {trel+2*tf+14*th+tr} 0
+ {trel+2*tf+16*th-tr} 0 {trel+2*tf+16*th} {vdd} {trel+3*tf+14*th} {vdd} {trel+3*tf+14*th+tr} 0
+ {trel+3*tf+16*th-tr} 0 {trel+3*tf+16*th} {vdd} {trel+4*tf+14*th} {vdd} {trel+4*tf+14*th+tr} 0
+ {trel+4*tf+16*th-tr} 0 {trel+4*tf+16*th} {vdd} {trel+5*tf+14*th} {vdd} {trel+5*tf+14*th+tr} 0
+ {trel+5*tf+16*th-tr} 0 {trel+5*tf+16*th} {vdd} {trel+6*tf+14*th} {vdd} {trel+6*tf+14*th+tr} 0
+ {trel+6*tf+16*th-tr} 0 {trel+6*tf+16*th} {vdd})
r_dac_dn10_b dac_dn10_b_drv dac_dn10_b 200
v_dac_up11 dac_up11_drv 0 dc 0
r_dac_up11 dac_up11_drv dac_up11 200
v_dac_up11_b dac_up11_b_drv 0 dc {vdd}
r_dac_up11_b dac_up11_b_drv dac_up11_b 200
v_dac_dn11 dac_dn11_drv 0 dc 0 pwl( 0 0 {trel+0*tf+14*th} 0 {trel+0*tf+14*th+tr} {vdd}
+ {trel+0*tf+16*th-tr} {vdd} {trel+0*tf+16*th} 0 {trel+1*tf+14*th} 0 {trel+1*tf+14*th+tr} {vdd}
+ {trel+1*tf+16*th-tr} {vdd} {trel+1*tf+16*th} 0 {trel+2*tf+14*th} 0 {trel+2*tf+14*th+tr} {vdd}
+ {trel+2*tf+16*th-tr} {vdd} {trel+2*tf+16*th} 0 {trel+3*tf+14*th} 0 {trel+3*tf+14*th+tr} {vdd}
+ {trel+3*tf+16*th-tr} {vdd} {trel+3*tf+16*th} 0 {trel+4*tf+14*th} 0 {trel+4*tf+14*th+tr} {vdd}
+ {trel+4*tf+16*th-tr} {vdd} {trel+4*tf+16*th} 0 {trel+5*tf+14*th} 0 {trel+5*tf+14*th+tr} {vdd}
+ {trel+5*tf+16*th-tr} {vdd} {trel+5*tf+16*th} 0 {trel+6*tf+14*th} 0 {trel+6*tf+14*th+tr} {vdd}
+ {trel+6*tf+16*th-tr} {vdd} {trel+6*tf+16*th} 0)
r_dac_dn11 dac_dn11_drv dac_dn11 200
v_dac_dn11_b dac_dn11_b_drv 0 dc {vdd} pwl( 0 {vdd} {trel+0*tf+14*th} {vdd} {trel+0*tf+14*th+tr} 0
+ {trel+0*tf+16*th-tr} 0 {trel+0*tf+16*th} {vdd} {trel+1*tf+14*th} {vdd} {trel+1*tf+14*th+tr} 0
+ {trel+1*tf+16*th-tr} 0 {trel+1*tf+16*th} {vdd} {trel+2*tf+14*th} {vdd} {trel+2*tf+14*th+tr} 0
+ {trel+2*tf+16*th-tr} 0 {trel+2*tf+16*th} {vdd} {trel+3*tf+14*th} {vdd} {trel+3*tf+14*th+tr} 0
+ {trel+3*tf+16*th-tr} 0 {trel+3*tf+16*th} {vdd} {trel+4*tf+14*th} {vdd} {trel+4*tf+14*th+tr} 0
+ {trel+4*tf+16*th-tr} 0 {trel+4*tf+16*th} {vdd} {trel+5*tf+14*th} {vdd} {trel+5*tf+14*th+tr} 0
+ {trel+5*tf+16*th-tr} 0 {trel+5*tf+16*th} {vdd} {trel+6*tf+14*th} {vdd} {trel+6*tf+14*th+tr} 0
+ {trel+6*tf+16*th-tr} 0 {trel+6*tf+16*th} {vdd})
r_dac_dn11_b dac_dn11_b_drv dac_dn11_b 200
v_dac_up12 dac_up12_drv 0 dc 0
r_dac_up12 dac_up12_drv dac_up12 200
v_dac_up12_b dac_up12_b_drv 0 dc {vdd}
r_dac_up12_b dac_up12_b_drv dac_up12_b 200
v_dac_dn12 dac_dn12_drv 0 dc 0 pwl( 0 0 {trel+0*tf+14*th} 0 {trel+0*tf+14*th+tr} {vdd}
+ {trel+0*tf+16*th-tr} {vdd} {trel+0*tf+16*th} 0 {trel+1*tf+14*th} 0 {trel+1*tf+14*th+tr} {vdd}
+ {trel+1*tf+16*th-tr} {vdd} {trel+1*tf+16*th} 0 {trel+2*tf+14*th} 0 {trel+2*tf+14*th+tr} {vdd}
+ {trel+2*tf+16*th-tr} {vdd} {trel+2*tf+16*th} 0 {trel+3*tf+14*th} 0 {trel+3*tf+14*th+tr} {vdd}
+ {trel+3*tf+16*th-tr} {vdd} {trel+3*tf+16*th} 0 {trel+4*tf+14*th} 0 {trel+4*tf+14*th+tr} {vdd}
+ {trel+4*tf+16*th-tr} {vdd} {trel+4*tf+16*th} 0 {trel+5*tf+14*th} 0 {trel+5*tf+14*th+tr} {vdd}
+ {trel+5*tf+16*th-tr} {vdd} {trel+5*tf+16*th} 0 {trel+6*tf+14*th} 0 {trel+6*tf+14*th+tr} {vdd}
+ {trel+6*tf+16*th-tr} {vdd} {trel+6*tf+16*th} 0)
r_dac_dn12 dac_dn12_drv dac_dn12 200
v_dac_dn12_b dac_dn12_b_drv 0 dc {vdd} pwl( 0 {vdd} {trel+0*tf+14*th} {vdd} {trel+0*tf+14*th+tr} 0
+ {trel+0*tf+16*th-tr} 0 {trel+0*tf+16*th} {vdd} {trel+1*tf+14*th} {vdd} {trel+1*tf+14*th+tr} 0
+ {trel+1*tf+16*th-tr} 0 {trel+1*tf+16*th} {vdd} {trel+2*tf+14*th} {vdd} {trel+2*tf+14*th+tr} 0
+ {trel+2*tf+16*th-tr} 0 {trel+2*tf+16*th} {vdd} {trel+3*tf+14*th} {vdd} {trel+3*tf+14*th+tr} 0
+ {trel+3*tf+16*th-tr} 0 {trel+3*tf+16*th} {vdd} {trel+4*tf+14*th} {vdd} {trel+4*tf+14*th+tr} 0
+ {trel+4*tf+16*th-tr} 0 {trel+4*tf+16*th} {vdd} {trel+5*tf+14*th} {vdd} {trel+5*tf+14*th+tr} 0
+ {trel+5*tf+16*th-tr} 0 {trel+5*tf+16*th} {vdd} {trel+6*tf+14*th} {vdd} {trel+6*tf+14*th+tr} 0
+ {trel+6*tf+16*th-tr} 0 {trel+6*tf+16*th} {vdd})
r_dac_dn12_b dac_dn12_b_drv dac_dn12_b 200
v_dac_up13 dac_up13_drv 0 dc 0
r_dac_up13 dac_up13_drv dac_up13 200
v_dac_up13_b dac_up13_b_drv 0 dc {vdd}
r_dac_up13_b dac_up13_b_drv dac_up13_b 200
v_dac_dn13 dac_dn13_drv 0 dc 0 pwl( 0 0 {trel+0*tf+14*th} 0 {trel+0*tf+14*th+tr} {vdd}
+ {trel+0*tf+16*th-tr} {vdd} {trel+0*tf+16*th} 0 {trel+1*tf+14*th} 0 {trel+1*tf+14*th+tr} {vdd}
+ {trel+1*tf+16*th-tr} {vdd} {trel+1*tf+16*th} 0 {trel+2*tf+14*th} 0 {trel+2*tf+14*th+tr} {vdd}
+ {trel+2*tf+16*th-tr} {vdd} {trel+2*tf+16*th} 0 {trel+3*tf+14*th} 0 {trel+3*tf+14*th+tr} {vdd}
+ {trel+3*tf+16*th-tr} {vdd} {trel+3*tf+16*th} 0 {trel+4*tf+14*th} 0 {trel+4*tf+14*th+tr} {vdd}
+ {trel+4*tf+16*th-tr} {vdd} {trel+4*tf+16*th} 0 {trel+5*tf+14*th} 0 {trel+5*tf+14*th+tr} {vdd}
+ {trel+5*tf+16*th-tr} {vdd} {trel+5*tf+16*th} 0 {trel+6*tf+14*th} 0 {trel+6*tf+14*th+tr} {vdd}
+ {trel+6*tf+16*th-tr} {vdd} {trel+6*tf+16*th} 0)
r_dac_dn13 dac_dn13_drv dac_dn13 200
v_dac_dn13_b dac_dn13_b_drv 0 dc {vdd} pwl( 0 {vdd} {trel+0*tf+14*th} {vdd} {trel+0*tf+14*th+tr} 0
+ {trel+0*tf+16*th-tr} 0 {trel+0*tf+16*th} {vdd} {trel+1*tf+14*th} {vdd} {trel+1*tf+14*th+tr} 0
+ {trel+1*tf+16*th-tr} 0 {trel+1*tf+16*th} {vdd} {trel+2*tf+14*th} {vdd} {trel+2*tf+14*th+tr} 0
+ {trel+2*tf+16*th-tr} 0 {trel+2*tf+16*th} {vdd} {trel+3*tf+14*th} {vdd} {trel+3*tf+14*th+tr} 0
+ {trel+3*tf+16*th-tr} 0 {trel+3*tf+16*th} {vdd} {trel+4*tf+14*th} {vdd} {trel+4*tf+14*th+tr} 0
+ {trel+4*tf+16*th-tr} 0 {trel+4*tf+16*th} {vdd} {trel+5*tf+14*th} {vdd} {trel+5*tf+14*th+tr} 0
+ {trel+5*tf+16*th-tr} 0 {trel+5*tf+16*th} {vdd} {trel+6*tf+14*th} {vdd} {trel+6*tf+14*th+tr} 0
+ {trel+6*tf+16*th-tr} 0 {trel+6*tf+16*th} {vdd})
r_dac_dn13_b dac_dn13_b_drv dac_dn13_b 200
v_dac_up14 dac_up14_drv 0 dc 0
r_dac_up14 dac_up14_drv dac_up14 200
v_dac_up14_b dac_up14_b_drv 0 dc {vdd}
r_dac_up14_b dac_up14_b_drv dac_up14_b 200
v_dac_dn14 dac_dn14_drv 0 dc 0 pwl( 0 0 {trel+0*tf+14*th} 0 {trel+0*tf+14*th+tr} {vdd}
+ {trel+0*tf+16*th-tr} {vdd} {trel+0*tf+16*th} 0 {trel+1*tf+14*th} 0 {trel+1*tf+14*th+tr} {vdd}
+ {trel+1*tf+16*th-tr} {vdd} {trel+1*tf+16*th} 0 {trel+2*tf+14*th} 0 {trel+2*tf+14*th+tr} {vdd}
+ {trel+2*tf+16*th-tr} {vdd} {trel+2*tf+16*th} 0 {trel+3*tf+14*th} 0 {trel+3*tf+14*th+tr} {vdd}
+ {trel+3*tf+16*th-tr} {vdd} {trel+3*tf+16*th} 0 {trel+4*tf+14*th} 0 {trel+4*tf+14*th+tr} {vdd}
+ {trel+4*tf+16*th-tr} {vdd} {trel+4*tf+16*th} 0 {trel+5*tf+14*th} 0 {trel+5*tf+14*th+tr} {vdd}
+ {trel+5*tf+16*th-tr} {vdd} {trel+5*tf+16*th} 0 {trel+6*tf+14*th} 0 {trel+6*tf+14*th+tr} {vdd}
+ {trel+6*tf+16*th-tr} {vdd} {trel+6*tf+16*th} 0)
r_dac_dn14 dac_dn14_drv dac_dn14 200
v_dac_dn14_b dac_dn14_b_drv 0 dc {vdd} pwl( 0 {vdd} {trel+0*tf+14*th} {vdd} {trel+0*tf+14*th+tr} 0
+ {trel+0*tf+16*th-tr} 0 {trel+0*tf+16*th} {vdd} {trel+1*tf+14*th} {vdd} {trel+1*tf+14*th+tr} 0
+ {trel+1*tf+16*th-tr} 0 {trel+1*tf+16*th} {vdd} {trel+2*tf+14*th} {vdd} {trel+2*tf+14*th+tr} 0
+ {trel+2*tf+16*th-tr} 0 {trel+2*tf+16*th} {vdd} {trel+3*tf+14*th} {vdd} {trel+3*tf+14*th+tr} 0
+ {trel+3*tf+16*th-tr} 0 {trel+3*tf+16*th} {vdd} {trel+4*tf+14*th} {vdd} {trel+4*tf+14*th+tr} 0
+ {trel+4*tf+16*th-tr} 0 {trel+4*tf+16*th} {vdd} {trel+5*tf+14*th} {vdd} {trel+5*tf+14*th+tr} 0
+ {trel+5*tf+16*th-tr} 0 {trel+5*tf+16*th} {vdd} {trel+6*tf+14*th} {vdd} {trel+6*tf+14*th+tr} 0
+ {trel+6*tf+16*th-tr} 0 {trel+6*tf+16*th} {vdd})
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

.control
save v(x1p) v(x1n)
let tstop = trel + 7*tf
let tmax = th/20
tran 10p $&tstop 0 $&tmax
let x1 = v(x1p) - v(x1n)
let code = 10
let t0 = trel + 4*tf + 12.5*th
meas tran x1_0 find x1 at=$&t0
let t1 = trel + 5*tf + 12.5*th
meas tran x1_1 find x1 at=$&t1
let t2 = trel + 6*tf + 12.5*th
meas tran x1_2 find x1 at=$&t2
let step1 = 1000*(x1_1 - x1_0)
let step2 = 1000*(x1_2 - x1_1)
let ideal = 1000*(u - (code - 7.5)*0.08*vdd/1.8)
let mismatch = abs(step2 - step1)
let error = 100*(step1 - ideal)/ideal
echo "step1_mv = $&step1"
echo "step2_mv = $&step2"
echo "step_ideal_mv = $&ideal"
echo "step_mismatch_mv = $&mismatch"
echo "step1_error_pct = $&error"
.endc
.end
