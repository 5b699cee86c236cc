* the adder array as an OTA bench's next stage: X1, X2 and U on its sub-arrays, as the quantizer core
* connects them. The subcircuit is the extracted layout wherever the drawn cell is in use
* (signoff/thumod.toml). Its controls are its own, so that .ac can set them apart from the integrator's:
* in the transient they follow the frame, with a SAR search that sets up2, dn1 and up0; .ac sets them
* by alter on the nine v_a_ sources. Each net is driven through the switch driver's 200 Ohm, each
* complement is vdd less its net. Needs the nets vdd vss x1p x1n x2p x2n vcm and the parameters
* vdd th tf tr trel of the frame.

.subckt adder_drive vdd drv n n_b
r_n drv n 200
e_b drv_b 0 vdd drv 1
r_b drv_b n_b 200
.ends

* references at their ladder taps (49 and 41 of 90), through the ladder's output resistance
v_a_vrefp a_vrefp_src 0 dc {vdd*49/90}
r_a_vrefp a_vrefp_src a_vrefp 1k
v_a_vrefn a_vrefn_src 0 dc {vdd*41/90}
r_a_vrefn a_vrefn_src a_vrefn 1k

* U: the input at rest through 1 kOhm a side, onto up_p and up_n in phi1 by a switch whose gate is
* vdd above the input, as the bootstrapped switch holds it
v_a_u a_u_src 0 dc {vdd/2}
r_a_inp a_u_src a_inp 1k
r_a_inn a_u_src a_inn 1k
e_a_boot a_boot 0 a_phi1_drv 0 1.5
xa_bootp a_up_p a_boot a_inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa_bootn a_up_n a_boot a_inn vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the frame: phi1 e1 to e4, phi1e e1 to e3, hold e5 to e13; mid<b> from e5 to its decision (e7, e9,
* e11), the decisions up2, dn1, up0 from there to e16
v_a_phi1 a_phi1_drv 0 dc 0 pulse(0 {vdd} {trel+1*th} {tr} {tr} {3*th-tr} {tf})
v_a_phi1e a_phi1e_drv 0 dc 0 pulse(0 {vdd} {trel+1*th} {tr} {tr} {2*th-tr} {tf})
v_a_hold a_hold_drv 0 dc 0 pulse(0 {vdd} {trel+5*th} {tr} {tr} {8*th-tr} {tf})
v_a_mid2 a_mid2_drv 0 dc 0 pulse(0 {vdd} {trel+5*th} {tr} {tr} {2*th-tr} {tf})
v_a_mid1 a_mid1_drv 0 dc 0 pulse(0 {vdd} {trel+5*th} {tr} {tr} {4*th-tr} {tf})
v_a_mid0 a_mid0_drv 0 dc 0 pulse(0 {vdd} {trel+5*th} {tr} {tr} {6*th-tr} {tf})
v_a_up2 a_up2_drv 0 dc 0 pulse(0 {vdd} {trel+7*th} {tr} {tr} {9*th-tr} {tf})
v_a_dn1 a_dn1_drv 0 dc 0 pulse(0 {vdd} {trel+9*th} {tr} {tr} {7*th-tr} {tf})
v_a_up0 a_up0_drv 0 dc 0 pulse(0 {vdd} {trel+11*th} {tr} {tr} {5*th-tr} {tf})
xd_phi1 vdd a_phi1_drv a_phi1 a_phi1_b adder_drive
xd_phi1e vdd a_phi1e_drv a_phi1e a_phi1e_b adder_drive
xd_hold vdd a_hold_drv a_hold a_hold_b adder_drive
xd_mid2 vdd a_mid2_drv a_mid2 a_mid2_b adder_drive
xd_mid1 vdd a_mid1_drv a_mid1 a_mid1_b adder_drive
xd_mid0 vdd a_mid0_drv a_mid0 a_mid0_b adder_drive
xd_up2 vdd a_up2_drv a_up2 a_up2_b adder_drive
xd_dn1 vdd a_dn1_drv a_dn1 a_dn1_b adder_drive
xd_up0 vdd a_up0_drv a_up0 a_up0_b adder_drive
xd_dn2 vdd vss a_dn2 a_dn2_b adder_drive
xd_up1 vdd vss a_up1 a_up1_b adder_drive
xd_dn0 vdd vss a_dn0 a_dn0_b adder_drive

xadder vdd vss a_topp a_topn a_up_p a_up_n x1p x1n x2p x2n vcm a_vrefp a_vrefn a_phi1 a_phi1_b a_phi1e
+ a_phi1e_b a_hold a_hold_b a_up2 a_up2_b a_up1 a_up1_b a_up0 a_up0_b a_dn2 a_dn2_b a_dn1 a_dn1_b a_dn0
+ a_dn0_b a_mid2 a_mid2_b a_mid1 a_mid1_b a_mid0 a_mid0_b adder_array
