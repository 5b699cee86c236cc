ota2 loop gain in its integrator
* phase margin of ota2 in each switch state of the frame (Tian), next stage on only in phi1; unity-gain frequency with it on throughout
* DC levels from a clocked transient, held through 1 GH inductors during .ac; DC gain and offset of ota2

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

* next stage: the adder array (its X2 sub-array of 2C + C + C with their switches and wiring), connected
* by alter in each state as in phi1e, and set as the frame sets it where the frame leaves it off
.include adder_load.inc

* loop probe, differential: voltage and current injection at the OTA inputs
v_prp gp sump dc 0 ac 0
i_prp 0 sump dc 0 ac 0
v_prn gn sumn dc 0 ac 0 180
i_prn 0 sumn dc 0 ac 0 180

* DC holds for .ac: 1 GH and a source at the transient's level, set by alter after the transient
* (a 1 GH inductor in the transient makes the matrix ill-conditioned at small steps)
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

.control
save v(x2p) v(x2n) v(gp) v(gn) v(vcmc) v(sump) v(sumn) v_prp#branch
let tstop = trel + 11*tf
let tmax = th/20
tran 10p $&tstop 0 $&tmax

* levels at the end of each switch state in the last frame
let t_idle = trel + 10*tf + 1*th - 2n
meas tran h_x2p_idle find v(x2p) at=$&t_idle
set h_x2p_idle = "$&h_x2p_idle"
meas tran h_x2n_idle find v(x2n) at=$&t_idle
set h_x2n_idle = "$&h_x2n_idle"
meas tran h_gp_idle find v(gp) at=$&t_idle
set h_gp_idle = "$&h_gp_idle"
meas tran h_gn_idle find v(gn) at=$&t_idle
set h_gn_idle = "$&h_gn_idle"
meas tran h_vcmc_idle find v(vcmc) at=$&t_idle
set h_vcmc_idle = "$&h_vcmc_idle"
let t_phi1e = trel + 10*tf + 3*th - 2n
meas tran h_x2p_phi1e find v(x2p) at=$&t_phi1e
set h_x2p_phi1e = "$&h_x2p_phi1e"
meas tran h_x2n_phi1e find v(x2n) at=$&t_phi1e
set h_x2n_phi1e = "$&h_x2n_phi1e"
meas tran h_gp_phi1e find v(gp) at=$&t_phi1e
set h_gp_phi1e = "$&h_gp_phi1e"
meas tran h_gn_phi1e find v(gn) at=$&t_phi1e
set h_gn_phi1e = "$&h_gn_phi1e"
meas tran h_vcmc_phi1e find v(vcmc) at=$&t_phi1e
set h_vcmc_phi1e = "$&h_vcmc_phi1e"
let t_phi1 = trel + 10*tf + 4*th - 2n
meas tran h_x2p_phi1 find v(x2p) at=$&t_phi1
set h_x2p_phi1 = "$&h_x2p_phi1"
meas tran h_x2n_phi1 find v(x2n) at=$&t_phi1
set h_x2n_phi1 = "$&h_x2n_phi1"
meas tran h_gp_phi1 find v(gp) at=$&t_phi1
set h_gp_phi1 = "$&h_gp_phi1"
meas tran h_gn_phi1 find v(gn) at=$&t_phi1
set h_gn_phi1 = "$&h_gn_phi1"
meas tran h_vcmc_phi1 find v(vcmc) at=$&t_phi1
set h_vcmc_phi1 = "$&h_vcmc_phi1"
let t_phi2b = trel + 10*tf + 6*th - 2n
meas tran h_x2p_phi2b find v(x2p) at=$&t_phi2b
set h_x2p_phi2b = "$&h_x2p_phi2b"
meas tran h_x2n_phi2b find v(x2n) at=$&t_phi2b
set h_x2n_phi2b = "$&h_x2n_phi2b"
meas tran h_gp_phi2b find v(gp) at=$&t_phi2b
set h_gp_phi2b = "$&h_gp_phi2b"
meas tran h_gn_phi2b find v(gn) at=$&t_phi2b
set h_gn_phi2b = "$&h_gn_phi2b"
meas tran h_vcmc_phi2b find v(vcmc) at=$&t_phi2b
set h_vcmc_phi2b = "$&h_vcmc_phi2b"
let t_phi2bcmb = trel + 10*tf + 12*th - 2n
meas tran h_x2p_phi2bcmb find v(x2p) at=$&t_phi2bcmb
set h_x2p_phi2bcmb = "$&h_x2p_phi2bcmb"
meas tran h_x2n_phi2bcmb find v(x2n) at=$&t_phi2bcmb
set h_x2n_phi2bcmb = "$&h_x2n_phi2bcmb"
meas tran h_gp_phi2bcmb find v(gp) at=$&t_phi2bcmb
set h_gp_phi2bcmb = "$&h_gp_phi2bcmb"
meas tran h_gn_phi2bcmb find v(gn) at=$&t_phi2bcmb
set h_gn_phi2bcmb = "$&h_gn_phi2bcmb"
meas tran h_vcmc_phi2bcmb find v(vcmc) at=$&t_phi2bcmb
set h_vcmc_phi2bcmb = "$&h_vcmc_phi2bcmb"
let vcm_out = ((v(x2p)+v(x2n))/2)
meas tran cm_end find vcm_out at=$&t_idle
let cm_error = 1000*abs(cm_end - vdd/2)

* integrator drift with X1 at rest: each frame adds the OTA's offset and the switches' injection to X2
* (Cs2 = Ci2), so X2's drift per frame over the last four is the systematic input-referred offset
let t_a = trel + 6*tf + 15.8*th
let t_b = trel + 10*tf + 15.8*th
meas tran x2_a find v(x2p) at=$&t_a
meas tran x2n_a find v(x2n) at=$&t_a
meas tran x2_b find v(x2p) at=$&t_b
meas tran x2n_b find v(x2n) at=$&t_b
let offset = 1000*abs((x2_b - x2n_b) - (x2_a - x2n_a))/4

* small-signal runs, one state at a time
alter l_hold_x2p = 1e9
alter r_hold_x2p = 1
alter l_hold_x2n = 1e9
alter r_hold_x2n = 1
alter l_hold_gp = 1e9
alter r_hold_gp = 1
alter l_hold_gn = 1e9
alter r_hold_gn = 1
alter l_hold_vcmc = 1e9
alter r_hold_vcmc = 1
set pmmin = 1000
set ugmin = 1e12
set fcmin = 1e12
set gainmin = 1e9
* the adder's controls: in each state's loaded run the adder is connected as in phi1e (X1, X2 and U
* on their sub-arrays, top plates on vcm), in its frame run as the frame sets it in that state; in phi1
* the frame connects it, with the top plates left free once phi1e has fallen
set adder_controls = ( v_a_phi1 v_a_phi1e v_a_hold v_a_mid2 v_a_mid1 v_a_mid0 v_a_up2 v_a_dn1 v_a_up0 )

* state idle
alter v_phi1 dc = 0
alter v_phi1_b dc = $&vdd
alter v_phi1e dc = 0
alter v_phi1e_b dc = $&vdd
alter v_hold dc = 0
alter v_hold_b dc = $&vdd
alter v_phi2b dc = 0
alter v_phi2b_b dc = $&vdd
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
alter v_hold_x2p dc = $h_x2p_idle
alter v_hold_x2n dc = $h_x2n_idle
alter v_hold_gp dc = $h_gp_idle
alter v_hold_gn dc = $h_gn_idle
alter v_hold_vcmc dc = $h_vcmc_idle
foreach s $adder_controls
alter $s dc = 0
end
alter v_a_phi1 dc = $&vdd
alter v_a_phi1e dc = $&vdd
alter v_prp acmag = 1
alter v_prn acmag = 1
alter i_prp acmag = 0
alter i_prn acmag = 0
ac dec 20 10 1g
let tv = -v(sump)/v(gp)
let av = abs((v(x2p)-v(x2n))/(v(gn)-v(gp)))
meas ac ugbw_idle_loaded when av=1
meas ac gain_idle_loaded find av at=10
set vplot = $curplot
set ug_s = "$&ugbw_idle_loaded"
set gain_s = "$&gain_idle_loaded"
alter v_prp acmag = 0
alter v_prn acmag = 0
alter i_prp acmag = 1
alter i_prn acmag = 1
ac dec 20 10 1g
let ti = -1/i(v_prp) - 1
let tvv = {$vplot}.tv
let loop = (tvv*ti - 1)/(tvv + ti + 2)
let loopmag = abs(loop)
let loopphase = 180 + 180/pi*cph(loop)
meas ac fc_idle_loaded when loopmag=1
meas ac pm_idle_loaded find loopphase when loopmag=1
echo "state idle, next-stage load loaded: pm $&pm_idle_loaded deg, loop crossover $&fc_idle_loaded Hz, ugbw $ug_s Hz"
if pm_idle_loaded < $pmmin
set pmmin = "$&pm_idle_loaded"
end
if fc_idle_loaded < $fcmin
set fcmin = "$&fc_idle_loaded"
end
if $ug_s < $ugmin
set ugmin = $ug_s
end
if $gain_s < $gainmin
set gainmin = $gain_s
end
foreach s $adder_controls
alter $s dc = 0
end
alter v_prp acmag = 1
alter v_prn acmag = 1
alter i_prp acmag = 0
alter i_prn acmag = 0
ac dec 20 10 1g
let tv = -v(sump)/v(gp)
let av = abs((v(x2p)-v(x2n))/(v(gn)-v(gp)))
meas ac ugbw_idle_frame when av=1
meas ac gain_idle_frame find av at=10
set vplot = $curplot
set ug_s = "$&ugbw_idle_frame"
set gain_s = "$&gain_idle_frame"
alter v_prp acmag = 0
alter v_prn acmag = 0
alter i_prp acmag = 1
alter i_prn acmag = 1
ac dec 20 10 1g
let ti = -1/i(v_prp) - 1
let tvv = {$vplot}.tv
let loop = (tvv*ti - 1)/(tvv + ti + 2)
let loopmag = abs(loop)
let loopphase = 180 + 180/pi*cph(loop)
meas ac fc_idle_frame when loopmag=1
meas ac pm_idle_frame find loopphase when loopmag=1
echo "state idle, next-stage load frame: pm $&pm_idle_frame deg, loop crossover $&fc_idle_frame Hz, ugbw $ug_s Hz"
if pm_idle_frame < $pmmin
set pmmin = "$&pm_idle_frame"
end

* state phi1e
alter v_phi1 dc = $&vdd
alter v_phi1_b dc = 0
alter v_phi1e dc = $&vdd
alter v_phi1e_b dc = 0
alter v_cma dc = $&vdd
alter v_cma_b dc = 0
alter v_hold_x2p dc = $h_x2p_phi1e
alter v_hold_x2n dc = $h_x2n_phi1e
alter v_hold_gp dc = $h_gp_phi1e
alter v_hold_gn dc = $h_gn_phi1e
alter v_hold_vcmc dc = $h_vcmc_phi1e
foreach s $adder_controls
alter $s dc = 0
end
alter v_a_phi1 dc = $&vdd
alter v_a_phi1e dc = $&vdd
alter v_prp acmag = 1
alter v_prn acmag = 1
alter i_prp acmag = 0
alter i_prn acmag = 0
ac dec 20 10 1g
let tv = -v(sump)/v(gp)
let av = abs((v(x2p)-v(x2n))/(v(gn)-v(gp)))
meas ac ugbw_phi1e_loaded when av=1
meas ac gain_phi1e_loaded find av at=10
set vplot = $curplot
set ug_s = "$&ugbw_phi1e_loaded"
set gain_s = "$&gain_phi1e_loaded"
alter v_prp acmag = 0
alter v_prn acmag = 0
alter i_prp acmag = 1
alter i_prn acmag = 1
ac dec 20 10 1g
let ti = -1/i(v_prp) - 1
let tvv = {$vplot}.tv
let loop = (tvv*ti - 1)/(tvv + ti + 2)
let loopmag = abs(loop)
let loopphase = 180 + 180/pi*cph(loop)
meas ac fc_phi1e_loaded when loopmag=1
meas ac pm_phi1e_loaded find loopphase when loopmag=1
echo "state phi1e, next-stage load loaded: pm $&pm_phi1e_loaded deg, loop crossover $&fc_phi1e_loaded Hz, ugbw $ug_s Hz"
if pm_phi1e_loaded < $pmmin
set pmmin = "$&pm_phi1e_loaded"
end
if fc_phi1e_loaded < $fcmin
set fcmin = "$&fc_phi1e_loaded"
end
if $ug_s < $ugmin
set ugmin = $ug_s
end
if $gain_s < $gainmin
set gainmin = $gain_s
end

* state phi1
alter v_phi1e dc = 0
alter v_phi1e_b dc = $&vdd
alter v_hold_x2p dc = $h_x2p_phi1
alter v_hold_x2n dc = $h_x2n_phi1
alter v_hold_gp dc = $h_gp_phi1
alter v_hold_gn dc = $h_gn_phi1
alter v_hold_vcmc dc = $h_vcmc_phi1
foreach s $adder_controls
alter $s dc = 0
end
alter v_a_phi1 dc = $&vdd
alter v_prp acmag = 1
alter v_prn acmag = 1
alter i_prp acmag = 0
alter i_prn acmag = 0
ac dec 20 10 1g
let tv = -v(sump)/v(gp)
let av = abs((v(x2p)-v(x2n))/(v(gn)-v(gp)))
meas ac ugbw_phi1_loaded when av=1
meas ac gain_phi1_loaded find av at=10
set vplot = $curplot
set ug_s = "$&ugbw_phi1_loaded"
set gain_s = "$&gain_phi1_loaded"
alter v_prp acmag = 0
alter v_prn acmag = 0
alter i_prp acmag = 1
alter i_prn acmag = 1
ac dec 20 10 1g
let ti = -1/i(v_prp) - 1
let tvv = {$vplot}.tv
let loop = (tvv*ti - 1)/(tvv + ti + 2)
let loopmag = abs(loop)
let loopphase = 180 + 180/pi*cph(loop)
meas ac fc_phi1_loaded when loopmag=1
meas ac pm_phi1_loaded find loopphase when loopmag=1
echo "state phi1, next-stage load loaded: pm $&pm_phi1_loaded deg, loop crossover $&fc_phi1_loaded Hz, ugbw $ug_s Hz"
if pm_phi1_loaded < $pmmin
set pmmin = "$&pm_phi1_loaded"
end
if fc_phi1_loaded < $fcmin
set fcmin = "$&fc_phi1_loaded"
end
if $ug_s < $ugmin
set ugmin = $ug_s
end
if $gain_s < $gainmin
set gainmin = $gain_s
end

* state phi2b
alter v_phi1 dc = 0
alter v_phi1_b dc = $&vdd
alter v_hold dc = $&vdd
alter v_hold_b dc = 0
alter v_phi2b dc = $&vdd
alter v_phi2b_b dc = 0
alter v_cma dc = 0
alter v_cma_b dc = $&vdd
alter v_hold_x2p dc = $h_x2p_phi2b
alter v_hold_x2n dc = $h_x2n_phi2b
alter v_hold_gp dc = $h_gp_phi2b
alter v_hold_gn dc = $h_gn_phi2b
alter v_hold_vcmc dc = $h_vcmc_phi2b
foreach s $adder_controls
alter $s dc = 0
end
alter v_a_phi1 dc = $&vdd
alter v_a_phi1e dc = $&vdd
alter v_prp acmag = 1
alter v_prn acmag = 1
alter i_prp acmag = 0
alter i_prn acmag = 0
ac dec 20 10 1g
let tv = -v(sump)/v(gp)
let av = abs((v(x2p)-v(x2n))/(v(gn)-v(gp)))
meas ac ugbw_phi2b_loaded when av=1
meas ac gain_phi2b_loaded find av at=10
set vplot = $curplot
set ug_s = "$&ugbw_phi2b_loaded"
set gain_s = "$&gain_phi2b_loaded"
alter v_prp acmag = 0
alter v_prn acmag = 0
alter i_prp acmag = 1
alter i_prn acmag = 1
ac dec 20 10 1g
let ti = -1/i(v_prp) - 1
let tvv = {$vplot}.tv
let loop = (tvv*ti - 1)/(tvv + ti + 2)
let loopmag = abs(loop)
let loopphase = 180 + 180/pi*cph(loop)
meas ac fc_phi2b_loaded when loopmag=1
meas ac pm_phi2b_loaded find loopphase when loopmag=1
echo "state phi2b, next-stage load loaded: pm $&pm_phi2b_loaded deg, loop crossover $&fc_phi2b_loaded Hz, ugbw $ug_s Hz"
if pm_phi2b_loaded < $pmmin
set pmmin = "$&pm_phi2b_loaded"
end
if fc_phi2b_loaded < $fcmin
set fcmin = "$&fc_phi2b_loaded"
end
if $ug_s < $ugmin
set ugmin = $ug_s
end
if $gain_s < $gainmin
set gainmin = $gain_s
end
foreach s $adder_controls
alter $s dc = 0
end
alter v_a_hold dc = $&vdd
alter v_a_mid2 dc = $&vdd
alter v_a_mid1 dc = $&vdd
alter v_a_mid0 dc = $&vdd
alter v_prp acmag = 1
alter v_prn acmag = 1
alter i_prp acmag = 0
alter i_prn acmag = 0
ac dec 20 10 1g
let tv = -v(sump)/v(gp)
let av = abs((v(x2p)-v(x2n))/(v(gn)-v(gp)))
meas ac ugbw_phi2b_frame when av=1
meas ac gain_phi2b_frame find av at=10
set vplot = $curplot
set ug_s = "$&ugbw_phi2b_frame"
set gain_s = "$&gain_phi2b_frame"
alter v_prp acmag = 0
alter v_prn acmag = 0
alter i_prp acmag = 1
alter i_prn acmag = 1
ac dec 20 10 1g
let ti = -1/i(v_prp) - 1
let tvv = {$vplot}.tv
let loop = (tvv*ti - 1)/(tvv + ti + 2)
let loopmag = abs(loop)
let loopphase = 180 + 180/pi*cph(loop)
meas ac fc_phi2b_frame when loopmag=1
meas ac pm_phi2b_frame find loopphase when loopmag=1
echo "state phi2b, next-stage load frame: pm $&pm_phi2b_frame deg, loop crossover $&fc_phi2b_frame Hz, ugbw $ug_s Hz"
if pm_phi2b_frame < $pmmin
set pmmin = "$&pm_phi2b_frame"
end

* state phi2bcmb
alter v_cmb dc = $&vdd
alter v_cmb_b dc = 0
alter v_hold_x2p dc = $h_x2p_phi2bcmb
alter v_hold_x2n dc = $h_x2n_phi2bcmb
alter v_hold_gp dc = $h_gp_phi2bcmb
alter v_hold_gn dc = $h_gn_phi2bcmb
alter v_hold_vcmc dc = $h_vcmc_phi2bcmb
foreach s $adder_controls
alter $s dc = 0
end
alter v_a_phi1 dc = $&vdd
alter v_a_phi1e dc = $&vdd
alter v_prp acmag = 1
alter v_prn acmag = 1
alter i_prp acmag = 0
alter i_prn acmag = 0
ac dec 20 10 1g
let tv = -v(sump)/v(gp)
let av = abs((v(x2p)-v(x2n))/(v(gn)-v(gp)))
meas ac ugbw_phi2bcmb_loaded when av=1
meas ac gain_phi2bcmb_loaded find av at=10
set vplot = $curplot
set ug_s = "$&ugbw_phi2bcmb_loaded"
set gain_s = "$&gain_phi2bcmb_loaded"
alter v_prp acmag = 0
alter v_prn acmag = 0
alter i_prp acmag = 1
alter i_prn acmag = 1
ac dec 20 10 1g
let ti = -1/i(v_prp) - 1
let tvv = {$vplot}.tv
let loop = (tvv*ti - 1)/(tvv + ti + 2)
let loopmag = abs(loop)
let loopphase = 180 + 180/pi*cph(loop)
meas ac fc_phi2bcmb_loaded when loopmag=1
meas ac pm_phi2bcmb_loaded find loopphase when loopmag=1
echo "state phi2bcmb, next-stage load loaded: pm $&pm_phi2bcmb_loaded deg, loop crossover $&fc_phi2bcmb_loaded Hz, ugbw $ug_s Hz"
if pm_phi2bcmb_loaded < $pmmin
set pmmin = "$&pm_phi2bcmb_loaded"
end
if fc_phi2bcmb_loaded < $fcmin
set fcmin = "$&fc_phi2bcmb_loaded"
end
if $ug_s < $ugmin
set ugmin = $ug_s
end
if $gain_s < $gainmin
set gainmin = $gain_s
end
foreach s $adder_controls
alter $s dc = 0
end
alter v_a_hold dc = $&vdd
alter v_a_up2 dc = $&vdd
alter v_a_dn1 dc = $&vdd
alter v_a_up0 dc = $&vdd
alter v_prp acmag = 1
alter v_prn acmag = 1
alter i_prp acmag = 0
alter i_prn acmag = 0
ac dec 20 10 1g
let tv = -v(sump)/v(gp)
let av = abs((v(x2p)-v(x2n))/(v(gn)-v(gp)))
meas ac ugbw_phi2bcmb_frame when av=1
meas ac gain_phi2bcmb_frame find av at=10
set vplot = $curplot
set ug_s = "$&ugbw_phi2bcmb_frame"
set gain_s = "$&gain_phi2bcmb_frame"
alter v_prp acmag = 0
alter v_prn acmag = 0
alter i_prp acmag = 1
alter i_prn acmag = 1
ac dec 20 10 1g
let ti = -1/i(v_prp) - 1
let tvv = {$vplot}.tv
let loop = (tvv*ti - 1)/(tvv + ti + 2)
let loopmag = abs(loop)
let loopphase = 180 + 180/pi*cph(loop)
meas ac fc_phi2bcmb_frame when loopmag=1
meas ac pm_phi2bcmb_frame find loopphase when loopmag=1
echo "state phi2bcmb, next-stage load frame: pm $&pm_phi2bcmb_frame deg, loop crossover $&fc_phi2bcmb_frame Hz, ugbw $ug_s Hz"
if pm_phi2bcmb_frame < $pmmin
set pmmin = "$&pm_phi2bcmb_frame"
end

let ug = $ugmin/1e6
let fc = $fcmin/1e6
let gaindb = 20*log10($gainmin)
echo "pm_deg = $pmmin"
if mode = 0
 echo "ugbw_mhz = $&ug"
 echo "loop_crossover_mhz = $&fc"
 echo "gain_db = $&gaindb"
 echo "ac_cm_error_mv = $&tran1.cm_error"
 echo "offset_mv = $&tran1.offset"
else
 echo "ugbw_slow_mhz = $&ug"
 echo "loop_crossover_slow_mhz = $&fc"
 echo "gain_slow_db = $&gaindb"
 echo "offset_slow_mv = $&tran1.offset"
end
.endc
.end
