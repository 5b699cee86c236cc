sampling network noise, phi1: an estimate from .noise
* kT/C of the first integrator's phi1 sample, with the bootstrapped switches, the DAC's vcm switches and
* the phi1e switches to vcmi all on, at their DC point
*
* What phi1e freezes on the Cs and DAC top-plate node (tpp, tpn) is its charge,
* q = (Cs + Cdac) v(tp) - Cs v(cs) - Cu sum v(dac), since the bottom plates move again before phi2;
* phi2 moves q into Ci against Cs U from the input. So the node's noise is read as q/(Cs + Cdac), the
* top plate against the mean of its bottom plates (a probe in the bench), and refers to U as
* (Cs + Cdac)/Cs = 60/45. The top plate alone against vss reads far higher, since at high frequency
* the switches leave the bottom plates free to move with it. The noise is integrated over all
* frequencies (1 Hz to 100 GHz, far past the switches' RC), both sides at once as p - n: the noise
* of one sample, per frame. It is an estimate: ngspice has no periodic noise analysis.
* The bootstrapped switches' boosted gates have no DC path: at the DC point they sit near vdd (not at
* vdd above the input), which changes the switches' resistance but not the integrated kT/C.

.options num_threads=1
.param mode=0
.csparam vdd={vdd}

v_vdd vdd 0 dc {vdd}
v_vss vss 0 dc 0
i_bias vdd ibias dc 1u
r_ibias vdd ibias 100meg
v_slow slow 0 dc {vdd*mode}
xbias vdd vss ibias slow vbn vbp vbpc vbnc bias_mirror
xladder vdd vss vcm vcmi vrefp vrefn slow rsti_b ref_ladder

* the frame's phi1e state: phi1, phi1e and cma high, every other phase low, no DAC element driven
v_phi1 phi1 0 dc {vdd}
v_phi1_b phi1_b 0 dc 0
v_phi1e phi1e 0 dc {vdd}
v_phi1e_b phi1e_b 0 dc 0
v_cma cma 0 dc {vdd}
v_cma_b cma_b 0 dc 0
v_hold hold 0 dc 0
v_hold_b hold_b 0 dc {vdd}
v_phi2b phi2b 0 dc 0
v_phi2b_b phi2b_b 0 dc {vdd}
v_phi2 phi2 0 dc 0
v_phi2_b phi2_b 0 dc {vdd}
v_phi2d phi2d 0 dc 0
v_phi2d_b phi2d_b 0 dc {vdd}
v_cmb cmb 0 dc 0
v_cmb_b cmb_b 0 dc {vdd}
v_rsti rsti 0 dc 0
v_rsti_b rsti_b 0 dc {vdd}
v_dac_up dac_up 0 dc 0
v_dac_up_b dac_up_b 0 dc {vdd}
v_dac_dn dac_dn 0 dc 0
v_dac_dn_b dac_dn_b 0 dc {vdd}

* input at zero, from the driver (whose own noise is the source's, not the converter's)
v_inp inp 0 dc {vdd/2} ac 1
v_inn inn 0 dc {vdd/2}
xbootp vdd vss inp csp add_p phi1 phi1_b bootstrap_switch
xbootn vdd vss inn csn add_n phi1 phi1_b bootstrap_switch
* the adder's U sub-array, 4 units of 20 fF a side
c_add_p add_p vss 80f
c_add_n add_n vss 80f

.include ../spice/integrator1.sp
xnet vdd vss csp csn x1p x1n vcm vcmi vbn sump sumn vcmc phi1 phi1_b phi1e phi1e_b hold hold_b phi2b
+ phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b dac_up dac_up_b dac_up dac_up_b
+ dac_up dac_up_b dac_up dac_up_b dac_up dac_up_b dac_up dac_up_b dac_up dac_up_b dac_up dac_up_b
+ dac_up dac_up_b dac_up dac_up_b dac_up dac_up_b dac_up dac_up_b dac_up dac_up_b dac_up dac_up_b
+ dac_up dac_up_b dac_dn dac_dn_b dac_dn dac_dn_b dac_dn dac_dn_b dac_dn dac_dn_b dac_dn dac_dn_b
+ dac_dn dac_dn_b dac_dn dac_dn_b dac_dn dac_dn_b dac_dn dac_dn_b dac_dn dac_dn_b dac_dn dac_dn_b
+ dac_dn dac_dn_b dac_dn dac_dn_b dac_dn dac_dn_b dac_dn dac_dn_b integrator1_network
* the OTA's side of the network, cut off from the top plates in phi1: outputs, inputs and its control
* input held at their working levels
v_x1p x1p 0 dc {vdd/2}
v_x1n x1n 0 dc {vdd/2}
v_sump sump 0 dc {0.55*vdd/1.8}
v_sumn sumn 0 dc {0.55*vdd/1.8}
v_vcmc vcmc 0 dc {0.36*vdd}

* the probe: each side's top plate against the mean of its 60 bottom plates (Cs on cs, a DAC unit on each dac)
b_qp qp 0 v={v(xnet.tpp) - (45*v(csp) + v(xnet.dacp0) + v(xnet.dacp1) + v(xnet.dacp2)
+ + v(xnet.dacp3) + v(xnet.dacp4) + v(xnet.dacp5) + v(xnet.dacp6) + v(xnet.dacp7) + v(xnet.dacp8)
+ + v(xnet.dacp9) + v(xnet.dacp10) + v(xnet.dacp11) + v(xnet.dacp12) + v(xnet.dacp13)
+ + v(xnet.dacp14) )/60}
b_qn qn 0 v={v(xnet.tpn) - (45*v(csn) + v(xnet.dacn0) + v(xnet.dacn1) + v(xnet.dacn2)
+ + v(xnet.dacn3) + v(xnet.dacn4) + v(xnet.dacn5) + v(xnet.dacn6) + v(xnet.dacn7) + v(xnet.dacn8)
+ + v(xnet.dacn9) + v(xnet.dacn10) + v(xnet.dacn11) + v(xnet.dacn12) + v(xnet.dacn13)
+ + v(xnet.dacn14) )/60}

* KLU breaks .noise
.options klu=0

.control
noise v(qp, qn) v_inp dec 10 1 100g
let node_uv = 1e6*onoise_total
let sample_noise_uv = node_uv*60/45
echo "node_uv = $&node_uv"
echo "sample_noise_uv = $&sample_noise_uv"
.endc
.end
