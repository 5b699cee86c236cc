* thumod first integrator: 1 pF sampling and integrating arrays, 15-unit DAC, ota1 with its CMFB
* integrator1's supplies: vdd_ota OTA1's, vdd_sw the network's (the rail that the DAC's bottom plates
* switch to, and the n-wells of its switches and of the CMFB's), each on its own pin for the power bench

.subckt integrator1_network vdd vss csp csn x1p x1n vcm vcmi vbn sump sumn vcmc phi1 phi1_b phi1e
+ phi1e_b hold hold_b phi2b phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b
+ dac_up0 dac_up0_b dac_up1 dac_up1_b dac_up2 dac_up2_b dac_up3 dac_up3_b dac_up4 dac_up4_b dac_up5
+ dac_up5_b dac_up6 dac_up6_b dac_up7 dac_up7_b dac_up8 dac_up8_b dac_up9 dac_up9_b dac_up10
+ dac_up10_b dac_up11 dac_up11_b dac_up12 dac_up12_b dac_up13 dac_up13_b dac_up14 dac_up14_b dac_dn0
+ dac_dn0_b dac_dn1 dac_dn1_b dac_dn2 dac_dn2_b dac_dn3 dac_dn3_b dac_dn4 dac_dn4_b dac_dn5
+ dac_dn5_b dac_dn6 dac_dn6_b dac_dn7 dac_dn7_b dac_dn8 dac_dn8_b dac_dn9 dac_dn9_b dac_dn10
+ dac_dn10_b dac_dn11 dac_dn11_b dac_dn12 dac_dn12_b dac_dn13 dac_dn13_b dac_dn14 dac_dn14_b

xcmfb vdd vss x1p x1n vcmc vcm vbn cma cma_b cmb cmb_b cmfb

* Cs p: 45 units, bottom plates on csp
XCsp0 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp1 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp2 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp3 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp4 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp5 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp6 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp7 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp8 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp9 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp10 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp11 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp12 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp13 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp14 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp15 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp16 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp17 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp18 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp19 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp20 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp21 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp22 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp23 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp24 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp25 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp26 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp27 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp28 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp29 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp30 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp31 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp32 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp33 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp34 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp35 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp36 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp37 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp38 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp39 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp40 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp41 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp42 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp43 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp44 tpp csp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
* Ci p: 45 units from the summing node to the output, bottom plates on x1p
XCip0 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip1 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip2 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip3 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip4 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip5 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip6 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip7 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip8 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip9 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip10 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip11 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip12 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip13 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip14 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip15 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip16 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip17 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip18 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip19 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip20 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip21 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip22 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip23 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip24 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip25 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip26 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip27 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip28 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip29 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip30 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip31 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip32 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip33 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip34 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip35 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip36 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip37 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip38 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip39 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip40 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip41 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip42 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip43 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip44 sump x1p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
* DAC p: 15 units sharing the Cs top-plate node
XCdp0 tpp dacp0 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdp1 tpp dacp1 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdp2 tpp dacp2 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdp3 tpp dacp3 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdp4 tpp dacp4 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdp5 tpp dacp5 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdp6 tpp dacp6 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdp7 tpp dacp7 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdp8 tpp dacp8 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdp9 tpp dacp9 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdp10 tpp dacp10 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdp11 tpp dacp11 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdp12 tpp dacp12 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdp13 tpp dacp13 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdp14 tpp dacp14 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1

* Cs n: 45 units, bottom plates on csn
XCsn0 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn1 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn2 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn3 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn4 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn5 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn6 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn7 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn8 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn9 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn10 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn11 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn12 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn13 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn14 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn15 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn16 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn17 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn18 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn19 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn20 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn21 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn22 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn23 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn24 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn25 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn26 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn27 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn28 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn29 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn30 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn31 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn32 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn33 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn34 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn35 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn36 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn37 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn38 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn39 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn40 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn41 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn42 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn43 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn44 tpn csn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
* Ci n: 45 units from the summing node to the output, bottom plates on x1n
XCin0 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin1 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin2 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin3 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin4 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin5 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin6 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin7 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin8 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin9 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin10 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin11 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin12 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin13 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin14 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin15 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin16 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin17 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin18 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin19 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin20 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin21 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin22 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin23 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin24 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin25 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin26 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin27 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin28 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin29 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin30 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin31 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin32 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin33 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin34 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin35 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin36 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin37 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin38 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin39 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin40 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin41 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin42 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin43 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin44 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
* DAC n: 15 units sharing the Cs top-plate node
XCdn0 tpn dacn0 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdn1 tpn dacn1 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdn2 tpn dacn2 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdn3 tpn dacn3 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdn4 tpn dacn4 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdn5 tpn dacn5 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdn6 tpn dacn6 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdn7 tpn dacn7 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdn8 tpn dacn8 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdn9 tpn dacn9 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdn10 tpn dacn10 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdn11 tpn dacn11 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdn12 tpn dacn12 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdn13 tpn dacn13 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCdn14 tpn dacn14 sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1

* MIM bottom plate to substrate, 7 % of 1 pF: an estimate, the kit model has none
cbp_csp csp vss 70f
cbp_csn csn vss 70f
cbp_x1p x1p vss 70f
cbp_x1n x1n vss 70f

* top-plate node to vcmi in phi1e
XStp_vcmi_pn tpp phi1e vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XStp_vcmi_pp tpp phi1e_b vcmi vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XStp_vcmi_nn tpn phi1e vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XStp_vcmi_np tpn phi1e_b vcmi vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* top-plate node to the summing node in phi2
XStp_sum_pn tpp phi2 sump vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XStp_sum_pp tpp phi2_b sump vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XStp_sum_nn tpn phi2 sumn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XStp_sum_np tpn phi2_b sumn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cs left plates to vcm in phi2d; lvt, 5 um for 3 kOhm at ss_cold
XScs_vcm_pn csp phi2d vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XScs_vcm_pp csp phi2d_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XScs_vcm_nn csn phi2d vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XScs_vcm_np csn phi2d_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* reset: summing nodes to vcmi, outputs shorted, so Ci keeps its working charge
XSrst_sum_pn sump rsti vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSrst_sum_pp sump rsti_b vcmi vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSrst_sum_nn sumn rsti vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSrst_sum_np sumn rsti_b vcmi vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSrst_outn x1p rsti x1n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSrst_outp x1p rsti_b x1n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DAC bottom plates: vcm in phi1, then vdd or vss from dac_up, dac_dn (n side complementary)
* vcm switches: lvt for ss_cold; the PMOS 1 um long, since at 0.35 um it leaks 215 nA from a plate at vdd
* into vcm at ff_hot (Vsd 0.99 V, Vsg 0), 3 uA for the fifteen elements; 1.7 nA at 1 um, and 22 fF still
* settles within a nanosecond or two of the 190 ns phi1
XSd_vcm_p0n dacp0 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p0p dacp0 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_p0 dacp0 dac_up0_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_p0 dacp0 dac_dn0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n0n dacn0 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n0p dacn0 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_n0 dacn0 dac_dn0_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_n0 dacn0 dac_up0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p1n dacp1 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p1p dacp1 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_p1 dacp1 dac_up1_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_p1 dacp1 dac_dn1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n1n dacn1 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n1p dacn1 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_n1 dacn1 dac_dn1_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_n1 dacn1 dac_up1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p2n dacp2 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p2p dacp2 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_p2 dacp2 dac_up2_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_p2 dacp2 dac_dn2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n2n dacn2 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n2p dacn2 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_n2 dacn2 dac_dn2_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_n2 dacn2 dac_up2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p3n dacp3 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p3p dacp3 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_p3 dacp3 dac_up3_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_p3 dacp3 dac_dn3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n3n dacn3 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n3p dacn3 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_n3 dacn3 dac_dn3_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_n3 dacn3 dac_up3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p4n dacp4 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p4p dacp4 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_p4 dacp4 dac_up4_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_p4 dacp4 dac_dn4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n4n dacn4 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n4p dacn4 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_n4 dacn4 dac_dn4_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_n4 dacn4 dac_up4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p5n dacp5 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p5p dacp5 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_p5 dacp5 dac_up5_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_p5 dacp5 dac_dn5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n5n dacn5 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n5p dacn5 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_n5 dacn5 dac_dn5_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_n5 dacn5 dac_up5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p6n dacp6 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p6p dacp6 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_p6 dacp6 dac_up6_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_p6 dacp6 dac_dn6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n6n dacn6 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n6p dacn6 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_n6 dacn6 dac_dn6_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_n6 dacn6 dac_up6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p7n dacp7 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p7p dacp7 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_p7 dacp7 dac_up7_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_p7 dacp7 dac_dn7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n7n dacn7 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n7p dacn7 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_n7 dacn7 dac_dn7_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_n7 dacn7 dac_up7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p8n dacp8 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p8p dacp8 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_p8 dacp8 dac_up8_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_p8 dacp8 dac_dn8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n8n dacn8 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n8p dacn8 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_n8 dacn8 dac_dn8_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_n8 dacn8 dac_up8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p9n dacp9 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p9p dacp9 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_p9 dacp9 dac_up9_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_p9 dacp9 dac_dn9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n9n dacn9 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n9p dacn9 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_n9 dacn9 dac_dn9_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_n9 dacn9 dac_up9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p10n dacp10 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p10p dacp10 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_p10 dacp10 dac_up10_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_p10 dacp10 dac_dn10 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n10n dacn10 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n10p dacn10 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_n10 dacn10 dac_dn10_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_n10 dacn10 dac_up10 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p11n dacp11 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p11p dacp11 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_p11 dacp11 dac_up11_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_p11 dacp11 dac_dn11 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n11n dacn11 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n11p dacn11 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_n11 dacn11 dac_dn11_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_n11 dacn11 dac_up11 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p12n dacp12 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p12p dacp12 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_p12 dacp12 dac_up12_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_p12 dacp12 dac_dn12 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n12n dacn12 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n12p dacn12 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_n12 dacn12 dac_dn12_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_n12 dacn12 dac_up12 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p13n dacp13 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p13p dacp13 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_p13 dacp13 dac_up13_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_p13 dacp13 dac_dn13 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n13n dacn13 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n13p dacn13 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_n13 dacn13 dac_dn13_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_n13 dacn13 dac_up13 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p14n dacp14 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_p14p dacp14 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_p14 dacp14 dac_up14_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_p14 dacp14 dac_dn14 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n14n dacn14 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vcm_n14p dacn14 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vdd_n14 dacn14 dac_dn14_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSd_vss_n14 dacn14 dac_up14 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
cw_tpp tpp vss 10f
cw_tpn tpn vss 10f
cw_sump sump vss 5f
cw_sumn sumn vss 5f
cw_x1p x1p vss 10f
cw_x1n x1n vss 10f
.ends

.subckt integrator1 vdd_ota vdd_sw vss csp csn x1p x1n vcm vcmi vbn vbp vbpc vbnc phi1 phi1_b
+ phi1e phi1e_b hold hold_b phi2b phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b dac_up0
+ dac_up0_b dac_up1 dac_up1_b dac_up2 dac_up2_b dac_up3 dac_up3_b dac_up4 dac_up4_b dac_up5
+ dac_up5_b dac_up6 dac_up6_b dac_up7 dac_up7_b dac_up8 dac_up8_b dac_up9 dac_up9_b dac_up10
+ dac_up10_b dac_up11 dac_up11_b dac_up12 dac_up12_b dac_up13 dac_up13_b dac_up14 dac_up14_b dac_dn0
+ dac_dn0_b dac_dn1 dac_dn1_b dac_dn2 dac_dn2_b dac_dn3 dac_dn3_b dac_dn4 dac_dn4_b dac_dn5
+ dac_dn5_b dac_dn6 dac_dn6_b dac_dn7 dac_dn7_b dac_dn8 dac_dn8_b dac_dn9 dac_dn9_b dac_dn10
+ dac_dn10_b dac_dn11 dac_dn11_b dac_dn12 dac_dn12_b dac_dn13 dac_dn13_b dac_dn14 dac_dn14_b
xnetwork vdd_sw vss csp csn x1p x1n vcm vcmi vbn sump sumn vcmc phi1 phi1_b phi1e phi1e_b hold hold_b
+ phi2b phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b dac_up0 dac_up0_b dac_up1
+ dac_up1_b dac_up2 dac_up2_b dac_up3 dac_up3_b dac_up4 dac_up4_b dac_up5 dac_up5_b dac_up6
+ dac_up6_b dac_up7 dac_up7_b dac_up8 dac_up8_b dac_up9 dac_up9_b dac_up10 dac_up10_b dac_up11
+ dac_up11_b dac_up12 dac_up12_b dac_up13 dac_up13_b dac_up14 dac_up14_b dac_dn0 dac_dn0_b dac_dn1
+ dac_dn1_b dac_dn2 dac_dn2_b dac_dn3 dac_dn3_b dac_dn4 dac_dn4_b dac_dn5 dac_dn5_b dac_dn6
+ dac_dn6_b dac_dn7 dac_dn7_b dac_dn8 dac_dn8_b dac_dn9 dac_dn9_b dac_dn10 dac_dn10_b dac_dn11
+ dac_dn11_b dac_dn12 dac_dn12_b dac_dn13 dac_dn13_b dac_dn14 dac_dn14_b integrator1_network
* the summing node of the p side drives the inverting input, so Ci closes the loop
xota vdd_ota vss sumn sump x1p x1n vcmc vbn vbp vbpc vbnc ota1
.ends
