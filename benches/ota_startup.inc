* start-up sequence shared by ota1_startup and ota2_startup: the modulator's own reset, references and phases
* Supply at its level from the start, so that the OTA outputs can start at a rail (start_rail 0: vss,
* 1: vdd); the bias mirror, the reference ladder and the control block (logic in d_cosim and the switch
* drivers) are the modulator's. Reset is held for t_release and released a quarter clock after a rising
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
xladder vdd vss vcm vcmi vrefp vrefn ref_ladder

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

xcontrol vdd vss clk rst_n q phi1 phi1_b phi1e phi1e_b hold hold_b strobe strobe_b phi2b phi2b_b phi2
+ phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b up2 up2_b up1 up1_b up0 up0_b dn2 dn2_b dn1
+ dn1_b dn0 dn0_b mid2 mid2_b mid1 mid1_b mid0 mid0_b dac_up0 dac_up0_b dac_up1 dac_up1_b dac_up2
+ dac_up2_b dac_up3 dac_up3_b dac_up4 dac_up4_b dac_up5 dac_up5_b dac_up6 dac_up6_b dac_up7
+ dac_up7_b dac_up8 dac_up8_b dac_up9 dac_up9_b dac_up10 dac_up10_b dac_up11 dac_up11_b dac_up12
+ dac_up12_b dac_up13 dac_up13_b dac_up14 dac_up14_b dac_dn0 dac_dn0_b dac_dn1 dac_dn1_b dac_dn2
+ dac_dn2_b dac_dn3 dac_dn3_b dac_dn4 dac_dn4_b dac_dn5 dac_dn5_b dac_dn6 dac_dn6_b dac_dn7
+ dac_dn7_b dac_dn8 dac_dn8_b dac_dn9 dac_dn9_b dac_dn10 dac_dn10_b dac_dn11 dac_dn11_b dac_dn12
+ dac_dn12_b dac_dn13 dac_dn13_b dac_dn14 dac_dn14_b code3 code2 code1 code0 valid control
