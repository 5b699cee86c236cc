ota1 random offset
* input-referred offset of ota1 with the kit's mismatch (one sample a run), referred to U: bench-only
* servo loops null the differential output and hold the output common mode at vcm, at DC
*
* Referral to U: an OTA input error vos moves (Cs + Cdac) vos into Ci each frame against Cs U from the
* input, with Cs 45 and the DAC 15 units of 22.2 fF (spice/integrator1.sp): offset at U = vos 60/45.

.options num_threads=1
.param mode=0
.csparam vdd={vdd}

v_vdd vdd 0 dc {vdd}
v_vss vss 0 dc 0
* bias current from the bench, with its source resistance
i_bias vdd ibias dc 1u
r_ibias vdd ibias 100meg
v_slow slow 0 dc {vdd*mode}
xbias vdd vss ibias slow vbn vbp vbpc vbnc bias_mirror

* references: output common mode vcm, input common mode vcmi as in the integrator
v_vcm vcm 0 dc {vdd/2}
v_vcmi vcmi 0 dc {vdd*0.55/1.8}

xdut vdd vss inp inn outp outn vcmc vbn vbp vbpc vbnc ota1

* differential servo: the input difference vd that nulls outp - outn (inp to outp is non-inverting)
b_vd vd 0 v = -(v(outp) - v(outn))
b_inp inp 0 v = v(vcmi) + v(vd)/2
b_inn inn 0 v = v(vcmi) - v(vd)/2
* common-mode servo in place of the switched-capacitor CMFB: vcmc moves the sinks until the outputs sit at vcm
b_vcmc vcmc 0 v = v(vbn) + 100*((v(outp) + v(outn))/2 - v(vcm))

* the outputs' load: next stage and integrating capacitor, for the record (no effect at DC)
c_outp outp 0 1p
c_outn outn 0 1p

.control
op
let out_cm = (v(outp) + v(outn))/2
let out_cm_err = abs(out_cm - vdd/2)
let out_d = abs(v(outp) - v(outn))
if out_cm_err > 0.01
  echo "error: output common mode $&out_cm V, the common-mode servo did not hold"
  quit 1
end
if out_d > 0.01
  echo "error: outputs apart by $&out_d V, the differential servo did not hold"
  quit 1
end
let vos_mv = 1000*v(vd)
let offset_mv = vos_mv*60/45
echo "vos_in_mv = $&vos_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
