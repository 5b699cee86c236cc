unit capacitors, one mismatch sample
* each of the feedback DAC's 15 elements (a 22.2 fF MIM unit a side, W = L = 3.18 um, as in integrator1)
* and each unit of the adder's two 16-unit sides (20 fF, W = L = 3 um, as in adder_array: X1 on units 1
* to 8, U on 9 to 12, X2 on 13 and 14 (2C) and 15 and 16 (C + C)), every one its own kit instance
*
* One mismatch sample: the kit's MIM mismatch needs MC_MM_SWITCH=1, which benches/model_params.tcl sets
* after the header with a fixed seed (1); the header of a sign-off run has it off unless run with samples.
* Each unit's capacitance comes from its current at 1 V, 1 MHz: C = Im(I) / (2 pi f). Printed: each DAC
* element's error against the mean of the 15 (its p and n units averaged), numbered 1 to 15 for elements
* 0 to 14, and each adder sub-array's error against its nominal share of its side (p and n averaged).
.options num_threads=1
.param fmeas=1meg
.csparam fmeas={fmeas}

* the drive side at VDD/2, where the arrays work, the sense side at 0 V
vdrive drive 0 dc {vdd/2} ac 1

* DAC elements 0 to 14, p and n units
xdp0 drive sdp0 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdp0 sdp0 0 0
xdp1 drive sdp1 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdp1 sdp1 0 0
xdp2 drive sdp2 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdp2 sdp2 0 0
xdp3 drive sdp3 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdp3 sdp3 0 0
xdp4 drive sdp4 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdp4 sdp4 0 0
xdp5 drive sdp5 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdp5 sdp5 0 0
xdp6 drive sdp6 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdp6 sdp6 0 0
xdp7 drive sdp7 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdp7 sdp7 0 0
xdp8 drive sdp8 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdp8 sdp8 0 0
xdp9 drive sdp9 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdp9 sdp9 0 0
xdp10 drive sdp10 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdp10 sdp10 0 0
xdp11 drive sdp11 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdp11 sdp11 0 0
xdp12 drive sdp12 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdp12 sdp12 0 0
xdp13 drive sdp13 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdp13 sdp13 0 0
xdp14 drive sdp14 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdp14 sdp14 0 0
xdn0 drive sdn0 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdn0 sdn0 0 0
xdn1 drive sdn1 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdn1 sdn1 0 0
xdn2 drive sdn2 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdn2 sdn2 0 0
xdn3 drive sdn3 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdn3 sdn3 0 0
xdn4 drive sdn4 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdn4 sdn4 0 0
xdn5 drive sdn5 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdn5 sdn5 0 0
xdn6 drive sdn6 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdn6 sdn6 0 0
xdn7 drive sdn7 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdn7 sdn7 0 0
xdn8 drive sdn8 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdn8 sdn8 0 0
xdn9 drive sdn9 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdn9 sdn9 0 0
xdn10 drive sdn10 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdn10 sdn10 0 0
xdn11 drive sdn11 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdn11 sdn11 0 0
xdn12 drive sdn12 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdn12 sdn12 0 0
xdn13 drive sdn13 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdn13 sdn13 0 0
xdn14 drive sdn14 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vdn14 sdn14 0 0

* adder units 1 to 16, p and n sides
xap1 drive sap1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vap1 sap1 0 0
xap2 drive sap2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vap2 sap2 0 0
xap3 drive sap3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vap3 sap3 0 0
xap4 drive sap4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vap4 sap4 0 0
xap5 drive sap5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vap5 sap5 0 0
xap6 drive sap6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vap6 sap6 0 0
xap7 drive sap7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vap7 sap7 0 0
xap8 drive sap8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vap8 sap8 0 0
xap9 drive sap9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vap9 sap9 0 0
xap10 drive sap10 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vap10 sap10 0 0
xap11 drive sap11 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vap11 sap11 0 0
xap12 drive sap12 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vap12 sap12 0 0
xap13 drive sap13 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vap13 sap13 0 0
xap14 drive sap14 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vap14 sap14 0 0
xap15 drive sap15 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vap15 sap15 0 0
xap16 drive sap16 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vap16 sap16 0 0
xan1 drive san1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
van1 san1 0 0
xan2 drive san2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
van2 san2 0 0
xan3 drive san3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
van3 san3 0 0
xan4 drive san4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
van4 san4 0 0
xan5 drive san5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
van5 san5 0 0
xan6 drive san6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
van6 san6 0 0
xan7 drive san7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
van7 san7 0 0
xan8 drive san8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
van8 san8 0 0
xan9 drive san9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
van9 san9 0 0
xan10 drive san10 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
van10 san10 0 0
xan11 drive san11 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
van11 san11 0 0
xan12 drive san12 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
van12 san12 0 0
xan13 drive san13 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
van13 san13 0 0
xan14 drive san14 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
van14 san14 0 0
xan15 drive san15 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
van15 san15 0 0
xan16 drive san16 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
van16 san16 0 0

.ac lin 1 {fmeas} {fmeas}

.control
run
let w = 2*pi*fmeas

* DAC: each element's mean of its p and n units, against the mean of the fifteen
let cdac = vector(15)
let k = 0
while k < 15
  set kk = "$&k"
  let cdac[k] = (abs(imag(i(vdp$kk))) + abs(imag(i(vdn$kk))))/(2*w)
  let k = k + 1
end
let dac_unit_ff = 1e15*mean(cdac)
echo "dac_unit_ff = $&dac_unit_ff"
let k = 0
while k < 15
  let e = 100*(cdac[k]/mean(cdac) - 1)
  let kn = k + 1
  set kk = "$&kn"
  echo "dac_unit_error_pct_$kk = $&e"
  let k = k + 1
end

* adder: each sub-array's share of its side against its nominal share, p and n averaged
let u_err = 0
let x1_err = 0
let x2_err = 0
foreach side p n
  let cadd = vector(16)
  let k = 0
  while k < 16
    let kn = k + 1
    set kk = "$&kn"
    let cadd[k] = abs(imag(i(va$side$kk)))/w
    let k = k + 1
  end
  let total = 16*mean(cadd)
  let x1_err = x1_err + 50*((cadd[0] + cadd[1] + cadd[2] + cadd[3] + cadd[4] + cadd[5] + cadd[6] + cadd[7])/total/(8/16) - 1)
  let u_err = u_err + 50*((cadd[8] + cadd[9] + cadd[10] + cadd[11])/total/(4/16) - 1)
  let x2_err = x2_err + 50*((cadd[12] + cadd[13] + cadd[14] + cadd[15])/total/(4/16) - 1)
end
let adder_unit_ff = 1e15*total/16
echo "adder_unit_ff = $&adder_unit_ff"
echo "adder_u_error_pct = $&u_err"
echo "adder_x1_error_pct = $&x1_err"
echo "adder_x2_error_pct = $&x2_err"
.endc
.end
