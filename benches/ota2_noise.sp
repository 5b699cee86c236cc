ota2 noise in its integrator, integrating state: an estimate from .noise
* input-referred noise of ota2 loaded by integrator2 while it integrates (phi2b), its spot values,
* and its in-band noise referred to U; DC levels from a clocked transient, held through inductors
*
* Referral to U: in phi2b only Cs2 (9 units) moves onto the summing node, so an OTA2 input error vn
* acts as an error of vn at the second integrator's input, that is at X1. The first integrator,
* X1 = (Cs/Ci) z^-1/(1 - z^-1) U with Cs = Ci = 45 units, stands between X1 and U, so in the band
* (loop gain well above one, feed-forward 2 X1 aside) the error referred to U is
* vn |1 - exp(-j 2 pi f T)| = vn 2 sin(pi f T), T one frame (1 us fast, 4 us slow): -24 dB at the band
* edge and lower below. The band is 1 Hz to 10 kHz fast, 2.5 kHz slow.

.options num_threads=1
.param mode=0 start_rail=0 u=0
.param th={62.5n*(1+3*mode)} tf={16*th} tr=100p trel={tf}
.csparam vdd={vdd} mode={mode} th={th} tf={tf} trel={trel}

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
v_cma_rst cma_rst 0 dc {vdd} pwl(0 {vdd} {trel} {vdd} {trel+tr} 0)
r_cma cma_drv cma 200
v_cma_b cma_b_drv cma_b_rst dc {vdd} pulse({vdd} 0 {trel+1*th} {tr} {tr} {3*th-tr} {tf})
v_cma_b_rst cma_b_rst 0 dc {-vdd} pwl(0 {-vdd} {trel} {-vdd} {trel+tr} 0)
r_cma_b cma_b_drv cma_b 200
v_cmb cmb_drv 0 dc 0 pulse(0 {vdd} {trel+6*th} {tr} {tr} {6*th-tr} {tf})
r_cmb cmb_drv cmb 200
v_cmb_b cmb_b_drv 0 dc {vdd} pulse({vdd} 0 {trel+6*th} {tr} {tr} {6*th-tr} {tf})
r_cmb_b cmb_b_drv cmb_b 200
v_rsti rsti_drv 0 dc {vdd} pwl(0 {vdd} {trel+4*tf} {vdd} {trel+4*tf+tr} 0)
r_rsti rsti_drv rsti 200
v_rsti_b rsti_b_drv 0 dc 0 pwl(0 0 {trel+4*tf} 0 {trel+4*tf+tr} {vdd})
r_rsti_b rsti_b_drv rsti_b 200

* X1 from ota1 at rest
v_x1p x1p_src 0 dc {vdd/2}
r_x1p x1p_src x1p 1k
v_x1n x1n_src 0 dc {vdd/2}
r_x1n x1n_src x1n 1k

.include ../spice/integrator2.sp
* integrator2 opened between its network and ota2 for the probe
xnetwork vdd vss x1p x1n x2p x2n vcm vcmi vbn sump sumn vcmc phi1 phi1_b phi1e phi1e_b hold hold_b
+ phi2b phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b integrator2_network
xota vdd vss gn gp x2p x2n vcmc vbn vbp vbpc vbnc ota2

* next stage: the adder's 2C + C + C, on X2 while it integrates
c_load_p x2p vss 80f
c_load_n x2n vss 80f

* noise input: a zero source in series with the OTA's inverting input, so that the noise
* referred to it is the OTA's differential input-referred noise, whatever loads the loop
v_prp gp sump dc 0 ac 1
v_prn gn sumn dc 0

* DC holds for .noise: 1 TH and a source at the transient's level, set by alter after the transient
* (1 pH during the transient; 1 TH is 6 TOhm at 1 Hz, far above the 800 GOhm of Ci2)
l_hold_x2p x2p hold_x2p_l 1p
r_hold_x2p hold_x2p_l hold_x2p 1e12
v_hold_x2p hold_x2p 0 dc 0
l_hold_x2n x2n hold_x2n_l 1p
r_hold_x2n hold_x2n_l hold_x2n 1e12
v_hold_x2n hold_x2n 0 dc 0
l_hold_gp gp hold_gp_l 1p
r_hold_gp hold_gp_l hold_gp 1e12
v_hold_gp hold_gp 0 dc 0
l_hold_gn gn hold_gn_l 1p
r_hold_gn hold_gn_l hold_gn 1e12
v_hold_gn hold_gn 0 dc 0
l_hold_vcmc vcmc hold_vcmc_l 1p
r_hold_vcmc hold_vcmc_l hold_vcmc 1e12
v_hold_vcmc hold_vcmc 0 dc 0

* KLU breaks .noise
.options klu=0

.control
save v(x2p) v(x2n) v(gp) v(gn) v(vcmc)
let tstop = trel + 11*tf
let tmax = th/20
tran 10p $&tstop 0 $&tmax

* levels at the end of phi2b's first half-clock in the last frame, before cmb
let t_phi2b = trel + 10*tf + 6*th - 2n
meas tran h_x2p find v(x2p) at=$&t_phi2b
meas tran h_x2n find v(x2n) at=$&t_phi2b
meas tran h_gp find v(gp) at=$&t_phi2b
meas tran h_gn find v(gn) at=$&t_phi2b
meas tran h_vcmc find v(vcmc) at=$&t_phi2b

* the noise runs save all their vectors
delete all

* holds on, at those levels
alter l_hold_x2p = 1e12
alter r_hold_x2p = 1
alter l_hold_x2n = 1e12
alter r_hold_x2n = 1
alter l_hold_gp = 1e12
alter r_hold_gp = 1
alter l_hold_gn = 1e12
alter r_hold_gn = 1
alter l_hold_vcmc = 1e12
alter r_hold_vcmc = 1
alter v_hold_x2p dc = $&h_x2p
alter v_hold_x2n dc = $&h_x2n
alter v_hold_gp dc = $&h_gp
alter v_hold_gn dc = $&h_gn
alter v_hold_vcmc dc = $&h_vcmc

* switch state phi2b: Cs2 from X1's side onto the summing nodes
alter v_phi1 dc = 0
alter v_phi1_b dc = $&vdd
alter v_phi1e dc = 0
alter v_phi1e_b dc = $&vdd
alter v_hold dc = $&vdd
alter v_hold_b dc = 0
alter v_phi2b dc = $&vdd
alter v_phi2b_b dc = 0
alter v_phi2 dc = 0
alter v_phi2_b dc = $&vdd
alter v_phi2d dc = 0
alter v_phi2d_b dc = $&vdd
alter v_cma_rst dc = 0
alter v_cma_b_rst dc = 0
alter v_cma dc = 0
alter v_cma_b dc = $&vdd
alter v_cmb dc = 0
alter v_cmb_b dc = $&vdd
alter v_rsti dc = 0
alter v_rsti_b dc = $&vdd

* in band: 1 Hz to the band edge, weighted by the first integrator's inverse, trapezoids
let fb = 10k/(1 + 3*mode)
set fb_s = "$&fb"
set tf_s = "$&tf"
noise v(x2p,x2n) v_prp dec 20 1 $fb_s
setplot previous
let wsq = (inoise_spectrum*2*sin(pi*frequency*$tf_s))^2
let gsq = (2*sin(pi*frequency*$tf_s))^2
let n = length(frequency)
let acc = 0
let accg = 0
let k = 1
while k < n
  let acc = acc + 0.5*(wsq[k] + wsq[k-1])*(frequency[k] - frequency[k-1])
  let accg = accg + 0.5*(gsq[k] + gsq[k-1])*(frequency[k] - frequency[k-1])
  let k = k + 1
end
let inband_uv = 1e6*sqrt(acc)
set inband_s = "$&inband_uv"
set accg_s = "$&accg"

* spot values at the OTA input, and the flicker share against the thermal floor at 1 MHz
noise v(x2p,x2n) v_prp dec 1 1 1meg
setplot previous
let sp1 = 1e9*inoise_spectrum[0]
let sp100 = 1e9*inoise_spectrum[2]
let sp1k = 1e9*inoise_spectrum[3]
let sp10k = 1e9*inoise_spectrum[4]
let sp100k = 1e9*inoise_spectrum[5]
let sp1meg = 1e9*inoise_spectrum[6]
let thermal_uv = 1e6*inoise_spectrum[6]*sqrt($accg_s)
let flicker_pct = 100*(1 - (thermal_uv/$inband_s)^2)

echo "inband_uv = $inband_s"
echo "spot_1hz_nv = $&sp1"
echo "spot_100hz_nv = $&sp100"
echo "spot_1khz_nv = $&sp1k"
echo "spot_10khz_nv = $&sp10k"
echo "spot_100khz_nv = $&sp100k"
echo "spot_1mhz_nv = $&sp1meg"
echo "flicker_pct = $&flicker_pct"
.endc
.end
