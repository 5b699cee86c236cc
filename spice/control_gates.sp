* thumod control with the synthesised logic as kit cells, for power at transistor level
.subckt control_gates vdd vss clk rst_n q phi1 phi1_b phi1e phi1e_b hold hold_b strobe strobe_b
+ phi2b phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b up2 up2_b up1 up1_b up0
+ up0_b dn2 dn2_b dn1 dn1_b dn0 dn0_b mid2 mid2_b mid1 mid1_b mid0 mid0_b dac_up0 dac_up0_b dac_up1
+ dac_up1_b dac_up2 dac_up2_b dac_up3 dac_up3_b dac_up4 dac_up4_b dac_up5 dac_up5_b dac_up6
+ dac_up6_b dac_up7 dac_up7_b dac_up8 dac_up8_b dac_up9 dac_up9_b dac_up10 dac_up10_b dac_up11
+ dac_up11_b dac_up12 dac_up12_b dac_up13 dac_up13_b dac_up14 dac_up14_b dac_dn0 dac_dn0_b dac_dn1
+ dac_dn1_b dac_dn2 dac_dn2_b dac_dn3 dac_dn3_b dac_dn4 dac_dn4_b dac_dn5 dac_dn5_b dac_dn6
+ dac_dn6_b dac_dn7 dac_dn7_b dac_dn8 dac_dn8_b dac_dn9 dac_dn9_b dac_dn10 dac_dn10_b dac_dn11
+ dac_dn11_b dac_dn12 dac_dn12_b dac_dn13 dac_dn13_b dac_dn14 dac_dn14_b code3 code2 code1 code0
+ valid

* clock and reset buffers, in place of the flow's clock tree
xclock_buffer clk vss vss vdd vdd clk_tree sky130_fd_sc_hd__clkbuf_16
xreset_buffer rst_n vss vss vdd vdd rst_tree sky130_fd_sc_hd__buf_8

* conversion logic, from make logic-gates
xlogic vdd vss clk_tree rst_tree q d_phi1 d_phi1e d_hold d_strobe d_phi2b d_phi2 d_phi2d d_cma d_cmb d_rsti
+ d_up2 d_up1 d_up0 d_dn2 d_dn1 d_dn0 d_mid2 d_mid1 d_mid0 d_dac_up0 d_dac_up1 d_dac_up2 d_dac_up3
+ d_dac_up4 d_dac_up5 d_dac_up6 d_dac_up7 d_dac_up8 d_dac_up9 d_dac_up10 d_dac_up11 d_dac_up12
+ d_dac_up13 d_dac_up14 d_dac_dn0 d_dac_dn1 d_dac_dn2 d_dac_dn3 d_dac_dn4 d_dac_dn5 d_dac_dn6
+ d_dac_dn7 d_dac_dn8 d_dac_dn9 d_dac_dn10 d_dac_dn11 d_dac_dn12 d_dac_dn13 d_dac_dn14 code3 code2
+ code1 code0 valid thumod_ctrl_gates

* switch drivers
xdrivers vdd vss d_phi1 d_phi1e d_hold d_strobe d_phi2b d_phi2 d_phi2d d_cma d_cmb d_rsti d_up2
+ d_up1 d_up0 d_dn2 d_dn1 d_dn0 d_mid2 d_mid1 d_mid0 d_dac_up0 d_dac_up1 d_dac_up2 d_dac_up3
+ d_dac_up4 d_dac_up5 d_dac_up6 d_dac_up7 d_dac_up8 d_dac_up9 d_dac_up10 d_dac_up11 d_dac_up12
+ d_dac_up13 d_dac_up14 d_dac_dn0 d_dac_dn1 d_dac_dn2 d_dac_dn3 d_dac_dn4 d_dac_dn5 d_dac_dn6
+ d_dac_dn7 d_dac_dn8 d_dac_dn9 d_dac_dn10 d_dac_dn11 d_dac_dn12 d_dac_dn13 d_dac_dn14 phi1 phi1_b
+ phi1e phi1e_b hold hold_b strobe strobe_b phi2b phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb
+ cmb_b rsti rsti_b up2 up2_b up1 up1_b up0 up0_b dn2 dn2_b dn1 dn1_b dn0 dn0_b mid2 mid2_b mid1
+ mid1_b mid0 mid0_b dac_up0 dac_up0_b dac_up1 dac_up1_b dac_up2 dac_up2_b dac_up3 dac_up3_b dac_up4
+ dac_up4_b dac_up5 dac_up5_b dac_up6 dac_up6_b dac_up7 dac_up7_b dac_up8 dac_up8_b dac_up9
+ dac_up9_b dac_up10 dac_up10_b dac_up11 dac_up11_b dac_up12 dac_up12_b dac_up13 dac_up13_b dac_up14
+ dac_up14_b dac_dn0 dac_dn0_b dac_dn1 dac_dn1_b dac_dn2 dac_dn2_b dac_dn3 dac_dn3_b dac_dn4
+ dac_dn4_b dac_dn5 dac_dn5_b dac_dn6 dac_dn6_b dac_dn7 dac_dn7_b dac_dn8 dac_dn8_b dac_dn9
+ dac_dn9_b dac_dn10 dac_dn10_b dac_dn11 dac_dn11_b dac_dn12 dac_dn12_b dac_dn13 dac_dn13_b dac_dn14
+ dac_dn14_b switch_drivers
.ends control_gates

* With ngspice's default trtol of 7 a time step can straddle a clock edge, and the flops then take
* the data that they launch on that edge: the frame counter skipped states. Set it to 1.
.options trtol=1

.include ../build/logic/thumod_ctrl_gates.spice
