* start-up sequence shared by ota1_startup and ota2_startup: the modulator's own reset, references and phases
* Supply at its level from the start, so that the OTA outputs can start at a rail (start_rail 0: vss,
* 1: vdd); the bias mirror, the reference ladder and the logic (in d_cosim) are the modulator's. Reset is held for t_release and released a quarter clock after a rising
* edge, as in the modulator benches; the logic then runs four warm-up frames with rsti high.
* After warm-up the decisions give codes 8 and 7 in turn, the zero-input pattern, so the DAC switches
* as in the loop.

.options num_threads=1
.param tclk={mode ? 500n : 125n} frame={8 * tclk} t_release=6u
.param t_frame0={t_release + 3 * tclk} t_first={t_frame0 + 4 * frame}
.csparam vdd={vdd} frame={frame} t_first={t_first}

v_vdd vdd 0 dc {vdd}
v_vss vss 0 dc 0
i_bias vdd ibias dc 1u
v_slow slow_src 0 dc {vdd * mode}
r_slow slow_src slow 1k
xbias vdd vss ibias slow vbn vbp vbpc vbnc bias_mirror
xladder vdd vss vcm vcmi vrefp vrefn slow rsti_b ref_ladder

* clock and reset as in the modulator benches
v_clk clk_src 0 pulse(0 {vdd} 0 2n 2n {tclk / 2 - 2n} {tclk})
r_clk clk_src clk 50
v_rst rst_src 0 pwl(0 0 {t_release + tclk / 4} 0 {t_release + tclk / 4 + 2n} {vdd})
r_rst rst_src rst_n 1k

* decisions: from the first conversion, code 8 (q high at e7 only) and code 7 (q high at e9 to e13) in turn;
* the two pulse sources in series add
v_q8 q_src q_mid pulse(0 {vdd} {t_first + 6 * tclk / 2} 1n 1n {2 * tclk / 2} {2 * frame})
v_q7 q_mid 0 pulse(0 {vdd} {t_first + frame + 8 * tclk / 2} 1n 1n {6 * tclk / 2} {2 * frame})
r_q q_src q 1k

* logic in d_cosim as in spice/control.sp; each control net and its complement come from a bench bridge
* through 200 Ohm, the switch drivers' output resistance (the drivers themselves are checked by control_frame)
a_in [clk rst_n q] [l_clk l_rst_n l_q] su_in
.model su_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
a_logic [l_clk l_rst_n l_q] [ l_phi1 l_phi1e l_hold l_strobe l_phi2b l_phi2 l_phi2d l_cma l_cmb
+ l_rsti l_up2 l_up1 l_up0 l_dn2 l_dn1 l_dn0 l_mid2 l_mid1 l_mid0 l_dac_up14 l_dac_up13 l_dac_up12
+ l_dac_up11 l_dac_up10 l_dac_up9 l_dac_up8 l_dac_up7 l_dac_up6 l_dac_up5 l_dac_up4 l_dac_up3
+ l_dac_up2 l_dac_up1 l_dac_up0 l_dac_dn14 l_dac_dn13 l_dac_dn12 l_dac_dn11 l_dac_dn10 l_dac_dn9
+ l_dac_dn8 l_dac_dn7 l_dac_dn6 l_dac_dn5 l_dac_dn4 l_dac_dn3 l_dac_dn2 l_dac_dn1 l_dac_dn0 l_code3
+ l_code2 l_code1 l_code0 l_valid] su_logic
.model su_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/thumod_ctrl.vvp"] delay=100p
a_out [ l_phi1 l_phi1e l_hold l_phi2b l_phi2 l_phi2d l_cma l_cmb l_rsti l_dac_up0 l_dac_up1
+ l_dac_up2 l_dac_up3 l_dac_up4 l_dac_up5 l_dac_up6 l_dac_up7 l_dac_up8 l_dac_up9 l_dac_up10
+ l_dac_up11 l_dac_up12 l_dac_up13 l_dac_up14 l_dac_dn0 l_dac_dn1 l_dac_dn2 l_dac_dn3 l_dac_dn4
+ l_dac_dn5 l_dac_dn6 l_dac_dn7 l_dac_dn8 l_dac_dn9 l_dac_dn10 l_dac_dn11 l_dac_dn12 l_dac_dn13
+ l_dac_dn14]
+ [ d_phi1 d_phi1e d_hold d_phi2b d_phi2 d_phi2d d_cma d_cmb d_rsti d_dac_up0 d_dac_up1 d_dac_up2
+ d_dac_up3 d_dac_up4 d_dac_up5 d_dac_up6 d_dac_up7 d_dac_up8 d_dac_up9 d_dac_up10 d_dac_up11
+ d_dac_up12 d_dac_up13 d_dac_up14 d_dac_dn0 d_dac_dn1 d_dac_dn2 d_dac_dn3 d_dac_dn4 d_dac_dn5
+ d_dac_dn6 d_dac_dn7 d_dac_dn8 d_dac_dn9 d_dac_dn10 d_dac_dn11 d_dac_dn12 d_dac_dn13 d_dac_dn14] su_out
a_out_b [ l_phi1 l_phi1e l_hold l_phi2b l_phi2 l_phi2d l_cma l_cmb l_rsti l_dac_up0 l_dac_up1
+ l_dac_up2 l_dac_up3 l_dac_up4 l_dac_up5 l_dac_up6 l_dac_up7 l_dac_up8 l_dac_up9 l_dac_up10
+ l_dac_up11 l_dac_up12 l_dac_up13 l_dac_up14 l_dac_dn0 l_dac_dn1 l_dac_dn2 l_dac_dn3 l_dac_dn4
+ l_dac_dn5 l_dac_dn6 l_dac_dn7 l_dac_dn8 l_dac_dn9 l_dac_dn10 l_dac_dn11 l_dac_dn12 l_dac_dn13
+ l_dac_dn14]
+ [ db_phi1 db_phi1e db_hold db_phi2b db_phi2 db_phi2d db_cma db_cmb db_rsti db_dac_up0 db_dac_up1
+ db_dac_up2 db_dac_up3 db_dac_up4 db_dac_up5 db_dac_up6 db_dac_up7 db_dac_up8 db_dac_up9
+ db_dac_up10 db_dac_up11 db_dac_up12 db_dac_up13 db_dac_up14 db_dac_dn0 db_dac_dn1 db_dac_dn2
+ db_dac_dn3 db_dac_dn4 db_dac_dn5 db_dac_dn6 db_dac_dn7 db_dac_dn8 db_dac_dn9 db_dac_dn10
+ db_dac_dn11 db_dac_dn12 db_dac_dn13 db_dac_dn14] su_out_b
.model su_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p
.model su_out_b dac_bridge out_low={vdd} out_high=0 out_undef={vdd / 2} t_rise=100p t_fall=100p
r_phi1 d_phi1 phi1 200
r_phi1_b db_phi1 phi1_b 200
r_phi1e d_phi1e phi1e 200
r_phi1e_b db_phi1e phi1e_b 200
r_hold d_hold hold 200
r_hold_b db_hold hold_b 200
r_phi2b d_phi2b phi2b 200
r_phi2b_b db_phi2b phi2b_b 200
r_phi2 d_phi2 phi2 200
r_phi2_b db_phi2 phi2_b 200
r_phi2d d_phi2d phi2d 200
r_phi2d_b db_phi2d phi2d_b 200
r_cma d_cma cma 200
r_cma_b db_cma cma_b 200
r_cmb d_cmb cmb 200
r_cmb_b db_cmb cmb_b 200
r_rsti d_rsti rsti 200
r_rsti_b db_rsti rsti_b 200
r_dac_up0 d_dac_up0 dac_up0 200
r_dac_up0_b db_dac_up0 dac_up0_b 200
r_dac_up1 d_dac_up1 dac_up1 200
r_dac_up1_b db_dac_up1 dac_up1_b 200
r_dac_up2 d_dac_up2 dac_up2 200
r_dac_up2_b db_dac_up2 dac_up2_b 200
r_dac_up3 d_dac_up3 dac_up3 200
r_dac_up3_b db_dac_up3 dac_up3_b 200
r_dac_up4 d_dac_up4 dac_up4 200
r_dac_up4_b db_dac_up4 dac_up4_b 200
r_dac_up5 d_dac_up5 dac_up5 200
r_dac_up5_b db_dac_up5 dac_up5_b 200
r_dac_up6 d_dac_up6 dac_up6 200
r_dac_up6_b db_dac_up6 dac_up6_b 200
r_dac_up7 d_dac_up7 dac_up7 200
r_dac_up7_b db_dac_up7 dac_up7_b 200
r_dac_up8 d_dac_up8 dac_up8 200
r_dac_up8_b db_dac_up8 dac_up8_b 200
r_dac_up9 d_dac_up9 dac_up9 200
r_dac_up9_b db_dac_up9 dac_up9_b 200
r_dac_up10 d_dac_up10 dac_up10 200
r_dac_up10_b db_dac_up10 dac_up10_b 200
r_dac_up11 d_dac_up11 dac_up11 200
r_dac_up11_b db_dac_up11 dac_up11_b 200
r_dac_up12 d_dac_up12 dac_up12 200
r_dac_up12_b db_dac_up12 dac_up12_b 200
r_dac_up13 d_dac_up13 dac_up13 200
r_dac_up13_b db_dac_up13 dac_up13_b 200
r_dac_up14 d_dac_up14 dac_up14 200
r_dac_up14_b db_dac_up14 dac_up14_b 200
r_dac_dn0 d_dac_dn0 dac_dn0 200
r_dac_dn0_b db_dac_dn0 dac_dn0_b 200
r_dac_dn1 d_dac_dn1 dac_dn1 200
r_dac_dn1_b db_dac_dn1 dac_dn1_b 200
r_dac_dn2 d_dac_dn2 dac_dn2 200
r_dac_dn2_b db_dac_dn2 dac_dn2_b 200
r_dac_dn3 d_dac_dn3 dac_dn3 200
r_dac_dn3_b db_dac_dn3 dac_dn3_b 200
r_dac_dn4 d_dac_dn4 dac_dn4 200
r_dac_dn4_b db_dac_dn4 dac_dn4_b 200
r_dac_dn5 d_dac_dn5 dac_dn5 200
r_dac_dn5_b db_dac_dn5 dac_dn5_b 200
r_dac_dn6 d_dac_dn6 dac_dn6 200
r_dac_dn6_b db_dac_dn6 dac_dn6_b 200
r_dac_dn7 d_dac_dn7 dac_dn7 200
r_dac_dn7_b db_dac_dn7 dac_dn7_b 200
r_dac_dn8 d_dac_dn8 dac_dn8 200
r_dac_dn8_b db_dac_dn8 dac_dn8_b 200
r_dac_dn9 d_dac_dn9 dac_dn9 200
r_dac_dn9_b db_dac_dn9 dac_dn9_b 200
r_dac_dn10 d_dac_dn10 dac_dn10 200
r_dac_dn10_b db_dac_dn10 dac_dn10_b 200
r_dac_dn11 d_dac_dn11 dac_dn11 200
r_dac_dn11_b db_dac_dn11 dac_dn11_b 200
r_dac_dn12 d_dac_dn12 dac_dn12 200
r_dac_dn12_b db_dac_dn12 dac_dn12_b 200
r_dac_dn13 d_dac_dn13 dac_dn13 200
r_dac_dn13_b db_dac_dn13 dac_dn13_b 200
r_dac_dn14 d_dac_dn14 dac_dn14 200
r_dac_dn14_b db_dac_dn14 dac_dn14_b 200
