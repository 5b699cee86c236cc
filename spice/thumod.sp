* thumod: second-order feed-forward sigma-delta modulator with a passive adder in its SAR quantizer

.include integrator1.sp
.include integrator2.sp
.include quantizer_core.sp
.include control.sp

* analog part, driven by the control pairs; each block's supply on its own pin, so that the power bench
* reads each block's current: vdd_ota1, vdd_ota2 the OTAs, vdd_bias the bias mirror, vdd_ref the
* reference ladder, vdd_comp the comparator, vdd_sw the DAC's rail and every analog switch's n-well,
* vdd_boot the bootstrapped input switches (all of the analog supply; the switch drivers are in control)
.subckt thumod_analog vdd_ota1 vdd_ota2 vdd_bias vdd_ref vdd_comp vdd_sw vdd_boot vss
+ inp inn ibias slow q qb phi1 phi1_b phi1e phi1e_b hold hold_b strobe
+ strobe_b phi2b phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b up2 up2_b up1
+ up1_b up0 up0_b dn2 dn2_b dn1 dn1_b dn0 dn0_b mid2 mid2_b mid1 mid1_b mid0 mid0_b dac_up0
+ dac_up0_b dac_up1 dac_up1_b dac_up2 dac_up2_b dac_up3 dac_up3_b dac_up4 dac_up4_b dac_up5
+ dac_up5_b dac_up6 dac_up6_b dac_up7 dac_up7_b dac_up8 dac_up8_b dac_up9 dac_up9_b dac_up10
+ dac_up10_b dac_up11 dac_up11_b dac_up12 dac_up12_b dac_up13 dac_up13_b dac_up14 dac_up14_b dac_dn0
+ dac_dn0_b dac_dn1 dac_dn1_b dac_dn2 dac_dn2_b dac_dn3 dac_dn3_b dac_dn4 dac_dn4_b dac_dn5
+ dac_dn5_b dac_dn6 dac_dn6_b dac_dn7 dac_dn7_b dac_dn8 dac_dn8_b dac_dn9 dac_dn9_b dac_dn10
+ dac_dn10_b dac_dn11 dac_dn11_b dac_dn12 dac_dn12_b dac_dn13 dac_dn13_b dac_dn14 dac_dn14_b

* bias and references
xbias vdd_bias vss ibias slow vbn vbp vbpc vbnc bias_mirror
xladder vdd_ref vss vcm vcmi vrefp vrefn slow rsti_b ref_ladder

* quantizer core: bootstrapped input switches, adder array, comparator
xcore vdd_boot vdd_sw vdd_comp vss
+ inp inn csp csn x1p x1n x2p x2n vcm vrefp vrefn phi1 phi1_b phi1e phi1e_b hold hold_b
+ strobe strobe_b up2 up2_b up1 up1_b up0 up0_b dn2 dn2_b dn1 dn1_b dn0 dn0_b mid2 mid2_b mid1
+ mid1_b mid0 mid0_b q qb quantizer_core

* loop filter
xint1 vdd_ota1 vdd_sw vss
+ csp csn x1p x1n vcm vcmi vbn vbp vbpc vbnc phi1 phi1_b phi1e phi1e_b hold hold_b phi2b
+ phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b dac_up0 dac_up0_b dac_up1
+ dac_up1_b dac_up2 dac_up2_b dac_up3 dac_up3_b dac_up4 dac_up4_b dac_up5 dac_up5_b dac_up6
+ dac_up6_b dac_up7 dac_up7_b dac_up8 dac_up8_b dac_up9 dac_up9_b dac_up10 dac_up10_b dac_up11
+ dac_up11_b dac_up12 dac_up12_b dac_up13 dac_up13_b dac_up14 dac_up14_b dac_dn0 dac_dn0_b dac_dn1
+ dac_dn1_b dac_dn2 dac_dn2_b dac_dn3 dac_dn3_b dac_dn4 dac_dn4_b dac_dn5 dac_dn5_b dac_dn6
+ dac_dn6_b dac_dn7 dac_dn7_b dac_dn8 dac_dn8_b dac_dn9 dac_dn9_b dac_dn10 dac_dn10_b dac_dn11
+ dac_dn11_b dac_dn12 dac_dn12_b dac_dn13 dac_dn13_b dac_dn14 dac_dn14_b integrator1
xint2 vdd_ota2 vdd_sw vss
+ x1p x1n x2p x2n vcm vcmi vbn vbp vbpc vbnc phi1 phi1_b phi1e phi1e_b hold hold_b phi2b
+ phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b integrator2
.ends thumod_analog

* the IP, with its logic in d_cosim: every block's supply joined to vdd
.subckt thumod vdd vss inp inn ibias clk rst_n slow code3 code2 code1 code0 valid
xanalog vdd vdd vdd vdd vdd vdd vdd vss
+ inp inn ibias slow q qb phi1 phi1_b phi1e phi1e_b hold hold_b strobe strobe_b phi2b
+ phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b up2 up2_b up1 up1_b up0 up0_b
+ dn2 dn2_b dn1 dn1_b dn0 dn0_b mid2 mid2_b mid1 mid1_b mid0 mid0_b dac_up0 dac_up0_b dac_up1
+ dac_up1_b dac_up2 dac_up2_b dac_up3 dac_up3_b dac_up4 dac_up4_b dac_up5 dac_up5_b dac_up6
+ dac_up6_b dac_up7 dac_up7_b dac_up8 dac_up8_b dac_up9 dac_up9_b dac_up10 dac_up10_b dac_up11
+ dac_up11_b dac_up12 dac_up12_b dac_up13 dac_up13_b dac_up14 dac_up14_b dac_dn0 dac_dn0_b dac_dn1
+ dac_dn1_b dac_dn2 dac_dn2_b dac_dn3 dac_dn3_b dac_dn4 dac_dn4_b dac_dn5 dac_dn5_b dac_dn6
+ dac_dn6_b dac_dn7 dac_dn7_b dac_dn8 dac_dn8_b dac_dn9 dac_dn9_b dac_dn10 dac_dn10_b dac_dn11
+ dac_dn11_b dac_dn12 dac_dn12_b dac_dn13 dac_dn13_b dac_dn14 dac_dn14_b thumod_analog
xcontrol vdd vss clk rst_n q phi1 phi1_b phi1e phi1e_b hold hold_b strobe strobe_b phi2b phi2b_b
+ phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b up2 up2_b up1 up1_b up0 up0_b dn2 dn2_b
+ dn1 dn1_b dn0 dn0_b mid2 mid2_b mid1 mid1_b mid0 mid0_b dac_up0 dac_up0_b dac_up1 dac_up1_b
+ dac_up2 dac_up2_b dac_up3 dac_up3_b dac_up4 dac_up4_b dac_up5 dac_up5_b dac_up6 dac_up6_b dac_up7
+ dac_up7_b dac_up8 dac_up8_b dac_up9 dac_up9_b dac_up10 dac_up10_b dac_up11 dac_up11_b dac_up12
+ dac_up12_b dac_up13 dac_up13_b dac_up14 dac_up14_b dac_dn0 dac_dn0_b dac_dn1 dac_dn1_b dac_dn2
+ dac_dn2_b dac_dn3 dac_dn3_b dac_dn4 dac_dn4_b dac_dn5 dac_dn5_b dac_dn6 dac_dn6_b dac_dn7
+ dac_dn7_b dac_dn8 dac_dn8_b dac_dn9 dac_dn9_b dac_dn10 dac_dn10_b dac_dn11 dac_dn11_b dac_dn12
+ dac_dn12_b dac_dn13 dac_dn13_b dac_dn14 dac_dn14_b code3 code2 code1 code0 valid control
.ends thumod
