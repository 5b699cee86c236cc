bootstrapped input switches
* charge drawn from the input per frame after phi1 falls (worst side, worst frame) and the largest voltage across
* any two terminals of any device of both switches over the frames; the quantizer core with Cs, the DAC and int2 loads
.param mode=0 vdiff=0.3
.options num_threads=1 method=gear trtol=1
* gear integration: trapezoidal ringing at the 100 ps edges would read as overshoot in the stress figure
* trtol=1: with the default of 7 the time steps straddle the edges' peaks and read them 10 to 12 mV low at ff_hot;
* trtol=1 and reltol=1e-4 agree within 1.3 mV
.include ../spice/quantizer_core.sp
.param half={mode ? 250n : 62.5n} frame={16 * half} t0=2u nframe=4
.csparam half={half} frame={frame} t0={t0} nframe={nframe}

* supply ramp; references from the ladder
vdd vdd 0 pwl(0 0 0.5u {vdd})
vss vss 0 0
vslow slow 0 {mode * vdd}
xladder vdd vss vcm vcmi vrefp vrefn slow rsti_b ref_ladder

* input: vdiff about VDD/2, through 1 kOhm a side
vsrcp sinp 0 {vdd / 2 + vdiff / 2}
vsrcn sinn 0 {vdd / 2 - vdiff / 2}
rinp sinp inp 1k
rinn sinn inn 1k

* integrator outputs at the common mode through an OTA's output resistance
vx1p sx1p 0 {vdd / 2}
vx1n sx1n 0 {vdd / 2}
vx2p sx2p 0 {vdd / 2}
vx2n sx2n 0 {vdd / 2}
rx1p sx1p x1p 10k
rx1n sx1n x1n 10k
rx2p sx2p x2p 10k
rx2n sx2n x2n 10k

* logic levels of the frame into the real switch drivers: 100 ps edges, phases as in doc/blocks.md
vd_phi1 d_phi1 0 pulse(0 {vdd} {t0 + half} 100p 100p {3 * half - 100p} {frame})
vd_phi1e d_phi1e 0 pulse(0 {vdd} {t0 + half} 100p 100p {2 * half - 100p} {frame})
vd_hold d_hold 0 pulse(0 {vdd} {t0 + 5 * half} 100p 100p {8 * half - 100p} {frame})
vd_strobe d_strobe 0 pwl(0 0 {6 * half} 0 {6 * half + 100p} {vdd} {7 * half} {vdd} {7 * half + 100p} 0
+ {8 * half} 0 {8 * half + 100p} {vdd} {9 * half} {vdd} {9 * half + 100p} 0
+ {10 * half} 0 {10 * half + 100p} {vdd} {11 * half} {vdd} {11 * half + 100p} 0
+ {12 * half} 0 {12 * half + 100p} {vdd} {13 * half} {vdd} {13 * half + 100p} 0 {frame} 0) r=0 td={t0}
vd_phi2b d_phi2b 0 pulse(0 {vdd} {t0 + 5 * half} 100p 100p {10 * half - 100p} {frame})
vd_phi2 d_phi2 0 pulse(0 {vdd} {t0 + 13 * half} 100p 100p {3 * half - 100p} {frame})
vd_phi2d d_phi2d 0 pulse(0 {vdd} {t0 + 14 * half} 100p 100p {2 * half - 200p} {frame})
vd_cma d_cma 0 pulse(0 {vdd} {t0 + half} 100p 100p {3 * half - 100p} {frame})
vd_cmb d_cmb 0 pulse(0 {vdd} {t0 + 6 * half} 100p 100p {6 * half - 100p} {frame})
* no SAR moves: each sub-array's bottom plates at vcm from e5 to e13; DAC rail switches idle
vd_mid d_mid 0 pulse(0 {vdd} {t0 + 5 * half} 100p 100p {8 * half - 100p} {frame})
vd_zero d_zero 0 0

xdrivers vdd vss d_phi1 d_phi1e d_hold d_strobe d_phi2b d_phi2 d_phi2d d_cma d_cmb d_zero d_zero
+ d_zero d_zero d_zero d_zero d_zero d_mid d_mid d_mid d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero phi1 phi1_b phi1e phi1e_b hold hold_b
+ strobe strobe_b phi2b phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b up2 up2_b up1
+ up1_b up0 up0_b dn2 dn2_b dn1 dn1_b dn0 dn0_b mid2 mid2_b mid1 mid1_b mid0 mid0_b dac_up0 dac_up0_b
+ dac_up1 dac_up1_b dac_up2 dac_up2_b dac_up3 dac_up3_b dac_up4 dac_up4_b dac_up5 dac_up5_b dac_up6
+ dac_up6_b dac_up7 dac_up7_b dac_up8 dac_up8_b dac_up9 dac_up9_b dac_up10 dac_up10_b dac_up11
+ dac_up11_b dac_up12 dac_up12_b dac_up13 dac_up13_b dac_up14 dac_up14_b dac_dn0 dac_dn0_b dac_dn1
+ dac_dn1_b dac_dn2 dac_dn2_b dac_dn3 dac_dn3_b dac_dn4 dac_dn4_b dac_dn5 dac_dn5_b dac_dn6 dac_dn6_b
+ dac_dn7 dac_dn7_b dac_dn8 dac_dn8_b dac_dn9 dac_dn9_b dac_dn10 dac_dn10_b dac_dn11 dac_dn11_b
+ dac_dn12 dac_dn12_b dac_dn13 dac_dn13_b dac_dn14 dac_dn14_b switch_drivers

* the device under test: both bootstrapped switches, the adder array (U sub-array on up_p, up_n) and the comparator
xdut vdd vdd vdd vss inp inn csp csn x1p x1n x2p x2n vcm vrefp vrefn phi1 phi1_b phi1e phi1e_b hold hold_b
+ strobe strobe_b up2 up2_b up1 up1_b up0 up0_b dn2 dn2_b dn1 dn1_b dn0 dn0_b mid2 mid2_b mid1
+ mid1_b mid0 mid0_b q qb quantizer_core
cq q 0 5f
cqb qb 0 5f

* first integrator's Cs as in integrator1: 45 units a side from csp, csn to the top-plate node, bottom-plate estimate
xcsp0 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp1 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp2 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp3 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp4 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp5 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp6 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp7 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp8 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp9 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp10 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp11 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp12 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp13 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp14 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp15 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp16 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp17 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp18 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp19 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp20 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp21 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp22 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp23 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp24 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp25 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp26 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp27 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp28 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp29 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp30 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp31 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp32 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp33 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp34 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp35 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp36 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp37 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp38 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp39 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp40 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp41 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp42 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp43 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsp44 tpp csp sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn0 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn1 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn2 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn3 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn4 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn5 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn6 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn7 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn8 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn9 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn10 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn11 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn12 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn13 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn14 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn15 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn16 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn17 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn18 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn19 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn20 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn21 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn22 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn23 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn24 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn25 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn26 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn27 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn28 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn29 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn30 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn31 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn32 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn33 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn34 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn35 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn36 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn37 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn38 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn39 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn40 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn41 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn42 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn43 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xcsn44 tpn csn sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
cbp_csp csp vss 70f
cbp_csn csn vss 70f
* top-plate node to vcmi in phi1e, to the OTA's virtual ground (held at vcmi here) in phi2
xstvpn tpp phi1e vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstvpp tpp phi1e_b vcmi vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstspn tpp phi2 vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstspp tpp phi2_b vcmi vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstvnn tpn phi1e vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstvnp tpn phi1e_b vcmi vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstsnn tpn phi2 vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstsnp tpn phi2_b vcmi vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cs left plates to vcm in phi2d
xscvpn csp phi2d vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscvpp csp phi2d_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscvnn csn phi2d vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xscvnp csn phi2d_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* DAC: 15 units a side on the top-plate node, bottom plates to vcm in phi1 through their own gates (the phi1 load)
xdacp0 tpp dacp0 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdp0n dacp0 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdp0p dacp0 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacp1 tpp dacp1 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdp1n dacp1 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdp1p dacp1 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacp2 tpp dacp2 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdp2n dacp2 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdp2p dacp2 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacp3 tpp dacp3 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdp3n dacp3 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdp3p dacp3 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacp4 tpp dacp4 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdp4n dacp4 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdp4p dacp4 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacp5 tpp dacp5 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdp5n dacp5 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdp5p dacp5 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacp6 tpp dacp6 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdp6n dacp6 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdp6p dacp6 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacp7 tpp dacp7 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdp7n dacp7 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdp7p dacp7 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacp8 tpp dacp8 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdp8n dacp8 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdp8p dacp8 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacp9 tpp dacp9 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdp9n dacp9 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdp9p dacp9 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacp10 tpp dacp10 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdp10n dacp10 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdp10p dacp10 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacp11 tpp dacp11 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdp11n dacp11 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdp11p dacp11 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacp12 tpp dacp12 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdp12n dacp12 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdp12p dacp12 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacp13 tpp dacp13 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdp13n dacp13 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdp13p dacp13 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacp14 tpp dacp14 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdp14n dacp14 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdp14p dacp14 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacn0 tpn dacn0 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdn0n dacn0 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn0p dacn0 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacn1 tpn dacn1 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdn1n dacn1 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn1p dacn1 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacn2 tpn dacn2 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdn2n dacn2 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn2p dacn2 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacn3 tpn dacn3 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdn3n dacn3 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn3p dacn3 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacn4 tpn dacn4 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdn4n dacn4 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn4p dacn4 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacn5 tpn dacn5 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdn5n dacn5 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn5p dacn5 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacn6 tpn dacn6 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdn6n dacn6 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn6p dacn6 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacn7 tpn dacn7 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdn7n dacn7 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn7p dacn7 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacn8 tpn dacn8 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdn8n dacn8 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn8p dacn8 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacn9 tpn dacn9 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdn9n dacn9 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn9p dacn9 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacn10 tpn dacn10 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdn10n dacn10 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn10p dacn10 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacn11 tpn dacn11 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdn11n dacn11 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn11p dacn11 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacn12 tpn dacn12 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdn12n dacn12 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn12p dacn12 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacn13 tpn dacn13 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdn13n dacn13 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn13p dacn13 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacn14 tpn dacn14 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsdn14n dacn14 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn14p dacn14 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* int2's X1 sampling gates, the rest of the phi1 load
xslpn x1p phi1 x1p vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslpp x1p phi1_b x1p vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslnn x1n phi1 x1n vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslnp x1n phi1_b x1n vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(sinp) v(sinn) i(vsrcp) i(vsrcn)
* every node of both switches, for the stress check
.save v(csn) v(csp) v(inn) v(inp) v(phi1) v(phi1_b)
.save v(vdd) v(vss) v(xdut.up_n) v(xdut.up_p) v(xdut.xbootn.cbot) v(xdut.xbootn.ctop)
.save v(xdut.xbootn.g) v(xdut.xbootn.gm) v(xdut.xbootn.n9) v(xdut.xbootn.x) v(xdut.xbootp.cbot) v(xdut.xbootp.ctop)
.save v(xdut.xbootp.g) v(xdut.xbootp.gm) v(xdut.xbootp.n9) v(xdut.xbootp.x)
.tran 0.5n {t0 + nframe * frame} 0 1n

.control
run
* charge from each source between phi1 falling (e4) and the next phi1 (e1), frames 1 to nframe - 1
let input_charge_pc = 0
let k = 1
while k < nframe
  let t_off = t0 + k * frame + 4 * half
  let t_on = t0 + (k + 1) * frame + half
  meas tran qp integ i(vsrcp) from=$&t_off to=$&t_on
  meas tran qn integ i(vsrcn) from=$&t_off to=$&t_on
  let q = 1e12 * abs(qp)
  if q > input_charge_pc
    let input_charge_pc = q
  end
  let q = 1e12 * abs(qn)
  if q > input_charge_pc
    let input_charge_pc = q
  end
  let k = k + 1
end
echo "input_charge_pc = $&input_charge_pc"

* every pair of terminals of every device of both switches, from the first frame to the end: d g s b of each MOS
* and both plates of each MIM of xschem/bootstrap_switch.sch, listed device by device (a device added there gets its pairs here)
let t_meas = t0
let t_end = t0 + nframe * frame
let stress_v = 0
set stress_pair = "none"
let s = abs(v(xdut.xbootp.ctop) - v(xdut.xbootp.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "C1 t-b p side"
end
let s = abs(v(xdut.xbootp.x) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "C2 t-b p side"
end
let s = abs(v(xdut.xbootp.gm) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "C3 t-b p side"
end
let s = abs(v(xdut.xbootp.n9) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "C4 t-b p side"
end
let s = abs(v(xdut.xbootp.ctop) - v(xdut.xbootp.g))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M1 d-g p side"
end
let s = abs(v(xdut.xbootp.ctop) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M1 d-s p side"
end
let s = abs(v(xdut.xbootp.g) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M1 g-s p side"
end
let s = abs(v(xdut.xbootp.g) - v(xdut.xbootp.ctop))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M1 g-b p side"
end
let s = abs(v(vdd) - v(xdut.xbootp.ctop))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M1 s-b p side"
end
let s = abs(v(xdut.xbootp.cbot) - v(phi1_b))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M2 d-g p side"
end
let s = abs(v(xdut.xbootp.cbot) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M2 d-s p side"
end
let s = abs(v(xdut.xbootp.cbot) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M2 d-b p side"
end
let s = abs(v(phi1_b) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M2 g-s p side"
end
let s = abs(v(phi1_b) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M2 g-b p side"
end
let s = abs(v(xdut.xbootp.gm) - v(phi1_b))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M12 d-g p side"
end
let s = abs(v(xdut.xbootp.gm) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M12 d-s p side"
end
let s = abs(v(xdut.xbootp.gm) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M12 d-b p side"
end
let s = abs(v(phi1_b) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M12 g-s p side"
end
let s = abs(v(phi1_b) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M12 g-b p side"
end
let s = abs(v(inp) - v(phi1))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9n d-g p side"
end
let s = abs(v(inp) - v(xdut.xbootp.n9))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9n d-s p side"
end
let s = abs(v(inp) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9n d-b p side"
end
let s = abs(v(phi1) - v(xdut.xbootp.n9))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9n g-s p side"
end
let s = abs(v(phi1) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9n g-b p side"
end
let s = abs(v(xdut.xbootp.n9) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9n s-b p side"
end
let s = abs(v(inp) - v(phi1_b))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9p d-g p side"
end
let s = abs(v(inp) - v(xdut.xbootp.n9))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9p d-s p side"
end
let s = abs(v(inp) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9p d-b p side"
end
let s = abs(v(phi1_b) - v(xdut.xbootp.n9))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9p g-s p side"
end
let s = abs(v(phi1_b) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9p g-b p side"
end
let s = abs(v(xdut.xbootp.n9) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9p s-b p side"
end
let s = abs(v(xdut.xbootp.n9) - v(xdut.xbootp.g))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9 d-g p side"
end
let s = abs(v(xdut.xbootp.n9) - v(xdut.xbootp.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9 d-s p side"
end
let s = abs(v(xdut.xbootp.n9) - v(xdut.xbootp.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9 d-b p side"
end
let s = abs(v(xdut.xbootp.g) - v(xdut.xbootp.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9 g-s p side"
end
let s = abs(v(xdut.xbootp.g) - v(xdut.xbootp.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9 g-b p side"
end
let s = abs(v(xdut.xbootp.g) - v(xdut.xbootp.x))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M5 d-g p side"
end
let s = abs(v(xdut.xbootp.g) - v(xdut.xbootp.ctop))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M5 d-s p side"
end
let s = abs(v(xdut.xbootp.g) - v(xdut.xbootp.ctop))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M5 d-b p side"
end
let s = abs(v(xdut.xbootp.x) - v(xdut.xbootp.ctop))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M5 g-s p side"
end
let s = abs(v(xdut.xbootp.x) - v(xdut.xbootp.ctop))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M5 g-b p side"
end
let s = abs(v(xdut.xbootp.x) - v(phi1))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M6 d-g p side"
end
let s = abs(v(xdut.xbootp.x) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M6 d-s p side"
end
let s = abs(v(xdut.xbootp.x) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M6 d-b p side"
end
let s = abs(v(phi1) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M6 g-s p side"
end
let s = abs(v(phi1) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M6 g-b p side"
end
let s = abs(v(xdut.xbootp.x) - v(phi1))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M7 d-g p side"
end
let s = abs(v(xdut.xbootp.x) - v(xdut.xbootp.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M7 d-s p side"
end
let s = abs(v(xdut.xbootp.x) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M7 d-b p side"
end
let s = abs(v(phi1) - v(xdut.xbootp.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M7 g-s p side"
end
let s = abs(v(phi1) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M7 g-b p side"
end
let s = abs(v(xdut.xbootp.cbot) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M7 s-b p side"
end
let s = abs(v(xdut.xbootp.x) - v(xdut.xbootp.g))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M8 d-g p side"
end
let s = abs(v(xdut.xbootp.x) - v(xdut.xbootp.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M8 d-s p side"
end
let s = abs(v(xdut.xbootp.x) - v(xdut.xbootp.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M8 d-b p side"
end
let s = abs(v(xdut.xbootp.g) - v(xdut.xbootp.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M8 g-s p side"
end
let s = abs(v(xdut.xbootp.g) - v(xdut.xbootp.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M8 g-b p side"
end
let s = abs(v(xdut.xbootp.g) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M3 d-g p side"
end
let s = abs(v(xdut.xbootp.g) - v(xdut.xbootp.gm))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M3 d-s p side"
end
let s = abs(v(xdut.xbootp.g) - v(xdut.xbootp.gm))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M3 d-b p side"
end
let s = abs(v(vdd) - v(xdut.xbootp.gm))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M3 g-s p side"
end
let s = abs(v(vdd) - v(xdut.xbootp.gm))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M3 g-b p side"
end
let s = abs(v(xdut.xbootp.gm) - v(phi1_b))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M4 d-g p side"
end
let s = abs(v(xdut.xbootp.gm) - v(xdut.xbootp.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M4 d-s p side"
end
let s = abs(v(xdut.xbootp.gm) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M4 d-b p side"
end
let s = abs(v(phi1_b) - v(xdut.xbootp.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M4 g-s p side"
end
let s = abs(v(phi1_b) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M4 g-b p side"
end
let s = abs(v(xdut.xbootp.cbot) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M4 s-b p side"
end
let s = abs(v(inp) - v(xdut.xbootp.g))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M10 d-g p side"
end
let s = abs(v(inp) - v(csp))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M10 d-s p side"
end
let s = abs(v(inp) - v(xdut.xbootp.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M10 d-b p side"
end
let s = abs(v(xdut.xbootp.g) - v(csp))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M10 g-s p side"
end
let s = abs(v(xdut.xbootp.g) - v(xdut.xbootp.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M10 g-b p side"
end
let s = abs(v(csp) - v(xdut.xbootp.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M10 s-b p side"
end
let s = abs(v(inp) - v(xdut.xbootp.g))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M11 d-g p side"
end
let s = abs(v(inp) - v(xdut.up_p))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M11 d-s p side"
end
let s = abs(v(inp) - v(xdut.xbootp.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M11 d-b p side"
end
let s = abs(v(xdut.xbootp.g) - v(xdut.up_p))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M11 g-s p side"
end
let s = abs(v(xdut.xbootp.g) - v(xdut.xbootp.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M11 g-b p side"
end
let s = abs(v(xdut.up_p) - v(xdut.xbootp.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M11 s-b p side"
end
let s = abs(v(xdut.xbootn.ctop) - v(xdut.xbootn.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "C1 t-b n side"
end
let s = abs(v(xdut.xbootn.x) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "C2 t-b n side"
end
let s = abs(v(xdut.xbootn.gm) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "C3 t-b n side"
end
let s = abs(v(xdut.xbootn.n9) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "C4 t-b n side"
end
let s = abs(v(xdut.xbootn.ctop) - v(xdut.xbootn.g))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M1 d-g n side"
end
let s = abs(v(xdut.xbootn.ctop) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M1 d-s n side"
end
let s = abs(v(xdut.xbootn.g) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M1 g-s n side"
end
let s = abs(v(xdut.xbootn.g) - v(xdut.xbootn.ctop))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M1 g-b n side"
end
let s = abs(v(vdd) - v(xdut.xbootn.ctop))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M1 s-b n side"
end
let s = abs(v(xdut.xbootn.cbot) - v(phi1_b))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M2 d-g n side"
end
let s = abs(v(xdut.xbootn.cbot) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M2 d-s n side"
end
let s = abs(v(xdut.xbootn.cbot) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M2 d-b n side"
end
let s = abs(v(phi1_b) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M2 g-s n side"
end
let s = abs(v(phi1_b) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M2 g-b n side"
end
let s = abs(v(xdut.xbootn.gm) - v(phi1_b))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M12 d-g n side"
end
let s = abs(v(xdut.xbootn.gm) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M12 d-s n side"
end
let s = abs(v(xdut.xbootn.gm) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M12 d-b n side"
end
let s = abs(v(phi1_b) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M12 g-s n side"
end
let s = abs(v(phi1_b) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M12 g-b n side"
end
let s = abs(v(inn) - v(phi1))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9n d-g n side"
end
let s = abs(v(inn) - v(xdut.xbootn.n9))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9n d-s n side"
end
let s = abs(v(inn) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9n d-b n side"
end
let s = abs(v(phi1) - v(xdut.xbootn.n9))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9n g-s n side"
end
let s = abs(v(phi1) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9n g-b n side"
end
let s = abs(v(xdut.xbootn.n9) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9n s-b n side"
end
let s = abs(v(inn) - v(phi1_b))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9p d-g n side"
end
let s = abs(v(inn) - v(xdut.xbootn.n9))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9p d-s n side"
end
let s = abs(v(inn) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9p d-b n side"
end
let s = abs(v(phi1_b) - v(xdut.xbootn.n9))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9p g-s n side"
end
let s = abs(v(phi1_b) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9p g-b n side"
end
let s = abs(v(xdut.xbootn.n9) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9p s-b n side"
end
let s = abs(v(xdut.xbootn.n9) - v(xdut.xbootn.g))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9 d-g n side"
end
let s = abs(v(xdut.xbootn.n9) - v(xdut.xbootn.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9 d-s n side"
end
let s = abs(v(xdut.xbootn.n9) - v(xdut.xbootn.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9 d-b n side"
end
let s = abs(v(xdut.xbootn.g) - v(xdut.xbootn.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9 g-s n side"
end
let s = abs(v(xdut.xbootn.g) - v(xdut.xbootn.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M9 g-b n side"
end
let s = abs(v(xdut.xbootn.g) - v(xdut.xbootn.x))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M5 d-g n side"
end
let s = abs(v(xdut.xbootn.g) - v(xdut.xbootn.ctop))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M5 d-s n side"
end
let s = abs(v(xdut.xbootn.g) - v(xdut.xbootn.ctop))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M5 d-b n side"
end
let s = abs(v(xdut.xbootn.x) - v(xdut.xbootn.ctop))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M5 g-s n side"
end
let s = abs(v(xdut.xbootn.x) - v(xdut.xbootn.ctop))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M5 g-b n side"
end
let s = abs(v(xdut.xbootn.x) - v(phi1))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M6 d-g n side"
end
let s = abs(v(xdut.xbootn.x) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M6 d-s n side"
end
let s = abs(v(xdut.xbootn.x) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M6 d-b n side"
end
let s = abs(v(phi1) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M6 g-s n side"
end
let s = abs(v(phi1) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M6 g-b n side"
end
let s = abs(v(xdut.xbootn.x) - v(phi1))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M7 d-g n side"
end
let s = abs(v(xdut.xbootn.x) - v(xdut.xbootn.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M7 d-s n side"
end
let s = abs(v(xdut.xbootn.x) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M7 d-b n side"
end
let s = abs(v(phi1) - v(xdut.xbootn.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M7 g-s n side"
end
let s = abs(v(phi1) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M7 g-b n side"
end
let s = abs(v(xdut.xbootn.cbot) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M7 s-b n side"
end
let s = abs(v(xdut.xbootn.x) - v(xdut.xbootn.g))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M8 d-g n side"
end
let s = abs(v(xdut.xbootn.x) - v(xdut.xbootn.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M8 d-s n side"
end
let s = abs(v(xdut.xbootn.x) - v(xdut.xbootn.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M8 d-b n side"
end
let s = abs(v(xdut.xbootn.g) - v(xdut.xbootn.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M8 g-s n side"
end
let s = abs(v(xdut.xbootn.g) - v(xdut.xbootn.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M8 g-b n side"
end
let s = abs(v(xdut.xbootn.g) - v(vdd))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M3 d-g n side"
end
let s = abs(v(xdut.xbootn.g) - v(xdut.xbootn.gm))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M3 d-s n side"
end
let s = abs(v(xdut.xbootn.g) - v(xdut.xbootn.gm))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M3 d-b n side"
end
let s = abs(v(vdd) - v(xdut.xbootn.gm))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M3 g-s n side"
end
let s = abs(v(vdd) - v(xdut.xbootn.gm))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M3 g-b n side"
end
let s = abs(v(xdut.xbootn.gm) - v(phi1_b))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M4 d-g n side"
end
let s = abs(v(xdut.xbootn.gm) - v(xdut.xbootn.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M4 d-s n side"
end
let s = abs(v(xdut.xbootn.gm) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M4 d-b n side"
end
let s = abs(v(phi1_b) - v(xdut.xbootn.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M4 g-s n side"
end
let s = abs(v(phi1_b) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M4 g-b n side"
end
let s = abs(v(xdut.xbootn.cbot) - v(vss))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M4 s-b n side"
end
let s = abs(v(inn) - v(xdut.xbootn.g))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M10 d-g n side"
end
let s = abs(v(inn) - v(csn))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M10 d-s n side"
end
let s = abs(v(inn) - v(xdut.xbootn.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M10 d-b n side"
end
let s = abs(v(xdut.xbootn.g) - v(csn))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M10 g-s n side"
end
let s = abs(v(xdut.xbootn.g) - v(xdut.xbootn.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M10 g-b n side"
end
let s = abs(v(csn) - v(xdut.xbootn.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M10 s-b n side"
end
let s = abs(v(inn) - v(xdut.xbootn.g))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M11 d-g n side"
end
let s = abs(v(inn) - v(xdut.up_n))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M11 d-s n side"
end
let s = abs(v(inn) - v(xdut.xbootn.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M11 d-b n side"
end
let s = abs(v(xdut.xbootn.g) - v(xdut.up_n))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M11 g-s n side"
end
let s = abs(v(xdut.xbootn.g) - v(xdut.xbootn.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M11 g-b n side"
end
let s = abs(v(xdut.up_n) - v(xdut.xbootn.cbot))
meas tran sm max s from=$&t_meas to=$&t_end
if sm > stress_v
  let stress_v = sm
  set stress_pair = "M11 s-b n side"
end
echo "stress_v = $&stress_v"
echo "stress pair: $stress_pair"
.endc
.end
