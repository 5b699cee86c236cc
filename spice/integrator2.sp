* thumod second integrator: 0.2 pF sampling and integrating arrays, ota2 with its CMFB
* integrator2's supplies: vdd_ota OTA2's, vdd_sw the n-wells of the network's switches and of the
* CMFB's, each on its own pin for the power bench

.subckt integrator2_network vdd vss x1p x1n x2p x2n vcm vcmi vbn sump sumn vcmc phi1 phi1_b phi1e
+ phi1e_b hold hold_b phi2b phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b

xcmfb vdd vss x2p x2n vcmc vcm vbn cma cma_b cmb cmb_b cmfb

* Cs2 p: 9 units, 0.2 pF, bottom plates on the left plate
XCsp0 tpp lpp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp1 tpp lpp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp2 tpp lpp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp3 tpp lpp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp4 tpp lpp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp5 tpp lpp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp6 tpp lpp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp7 tpp lpp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsp8 tpp lpp sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
* Ci2 p: 9 units from the summing node to the output
XCip0 sump x2p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip1 sump x2p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip2 sump x2p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip3 sump x2p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip4 sump x2p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip5 sump x2p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip6 sump x2p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip7 sump x2p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCip8 sump x2p sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1

* Cs2 n: 9 units, 0.2 pF, bottom plates on the left plate
XCsn0 tpn lpn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn1 tpn lpn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn2 tpn lpn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn3 tpn lpn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn4 tpn lpn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn5 tpn lpn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn6 tpn lpn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn7 tpn lpn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCsn8 tpn lpn sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
* Ci2 n: 9 units from the summing node to the output
XCin0 sumn x2n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin1 sumn x2n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin2 sumn x2n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin3 sumn x2n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin4 sumn x2n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin5 sumn x2n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin6 sumn x2n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin7 sumn x2n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1
XCin8 sumn x2n sky130_fd_pr__cap_mim_m3_1 W=3.18 L=3.18 MF=1

* MIM bottom plate to substrate, 7 % of 0.2 pF: an estimate, the kit model has none
cbp_lpp lpp vss 14f
cbp_lpn lpn vss 14f
cbp_x2p x2p vss 14f
cbp_x2n x2n vss 14f

* left plates to X1 in phi1
XSlp_x1_pn lpp phi1 x1p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSlp_x1_pp lpp phi1_b x1p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSlp_x1_nn lpn phi1 x1n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSlp_x1_np lpn phi1_b x1n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* right plates to vcmi in phi1e
XStp_vcmi_pn tpp phi1e vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XStp_vcmi_pp tpp phi1e_b vcmi vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XStp_vcmi_nn tpn phi1e vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XStp_vcmi_np tpn phi1e_b vcmi vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* integrate in phi2b: right plates to the summing nodes, left plates to vcm
XStp_sum_pn tpp phi2b sump vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XStp_sum_pp tpp phi2b_b sump vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XStp_sum_nn tpn phi2b sumn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XStp_sum_np tpn phi2b_b sumn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSlp_vcm_pn lpp phi2b vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSlp_vcm_pp lpp phi2b_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSlp_vcm_nn lpn phi2b vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSlp_vcm_np lpn phi2b_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset: summing nodes to vcmi, outputs shorted
XSrst_sum_pn sump rsti vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSrst_sum_pp sump rsti_b vcmi vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSrst_sum_nn sumn rsti vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSrst_sum_np sumn rsti_b vcmi vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSrst_outn x2p rsti x2n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSrst_outp x2p rsti_b x2n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw_tpp tpp vss 5f
cw_tpn tpn vss 5f
cw_sump sump vss 5f
cw_sumn sumn vss 5f
cw_x2p x2p vss 10f
cw_x2n x2n vss 10f
.ends

.subckt integrator2 vdd_ota vdd_sw vss x1p x1n x2p x2n vcm vcmi vbn vbp vbpc vbnc phi1 phi1_b
+ phi1e phi1e_b hold hold_b phi2b phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b
xnetwork vdd_sw vss x1p x1n x2p x2n vcm vcmi vbn sump sumn vcmc phi1 phi1_b phi1e phi1e_b hold hold_b
+ phi2b phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b integrator2_network
xota vdd_ota vss sumn sump x2p x2n vcmc vbn vbp vbpc vbnc ota2
.ends
