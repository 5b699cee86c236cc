unit capacitor mismatch
* relative error of one unit against the mean of its array, for the feedback DAC unit (22.2 fF, the unit of Cs and Ci)
* and the adder unit (20 fF); one sample of the kit's MIM mismatch a run, so 30 fixed-seed samples give the sigma
.options num_threads=1
.param fmeas=1meg
.csparam fmeas={fmeas}

* every unit is its own kit instance, as in the arrays: 15 DAC units (integrator1's DAC, one side)
* and the 16 units of one side of adder_array; each returns its current through its own 0 V sense source
vdrive drive 0 dc 0 ac 1

xd0 drive sd0 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xd1 drive sd1 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xd2 drive sd2 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xd3 drive sd3 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xd4 drive sd4 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xd5 drive sd5 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xd6 drive sd6 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xd7 drive sd7 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xd8 drive sd8 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xd9 drive sd9 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xd10 drive sd10 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xd11 drive sd11 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xd12 drive sd12 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xd13 drive sd13 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xd14 drive sd14 sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
vd0 sd0 0 0
vd1 sd1 0 0
vd2 sd2 0 0
vd3 sd3 0 0
vd4 sd4 0 0
vd5 sd5 0 0
vd6 sd6 0 0
vd7 sd7 0 0
vd8 sd8 0 0
vd9 sd9 0 0
vd10 sd10 0 0
vd11 sd11 0 0
vd12 sd12 0 0
vd13 sd13 0 0
vd14 sd14 0 0

xa0 drive sa0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xa1 drive sa1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xa2 drive sa2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xa3 drive sa3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xa4 drive sa4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xa5 drive sa5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xa6 drive sa6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xa7 drive sa7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xa8 drive sa8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xa9 drive sa9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xa10 drive sa10 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xa11 drive sa11 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xa12 drive sa12 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xa13 drive sa13 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xa14 drive sa14 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xa15 drive sa15 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
va0 sa0 0 0
va1 sa1 0 0
va2 sa2 0 0
va3 sa3 0 0
va4 sa4 0 0
va5 sa5 0 0
va6 sa6 0 0
va7 sa7 0 0
va8 sa8 0 0
va9 sa9 0 0
va10 sa10 0 0
va11 sa11 0 0
va12 sa12 0 0
va13 sa13 0 0
va14 sa14 0 0
va15 sa15 0 0

.ac lin 1 {fmeas} {fmeas}

.control
run
* capacitance of each unit from its current at 1 V, C = Im(I) / (2 pi f)
let w = 2 * pi * fmeas
let cdac = vector(15)
let k = 0
while k < 15
  set kk = "$&k"
  let cdac[k] = abs(imag(i(vd$kk))) / w
  let k = k + 1
end
let cadd = vector(16)
let k = 0
while k < 16
  set kk = "$&k"
  let cadd[k] = abs(imag(i(va$kk))) / w
  let k = k + 1
end
let dac_unit_ff = 1e15 * cdac[0]
let adder_unit_ff = 1e15 * cadd[0]
let dac_unit_error_pct = 100 * (cdac[0] / mean(cdac) - 1)
let adder_unit_error_pct = 100 * (cadd[0] / mean(cadd) - 1)
echo "dac_unit_ff = $&dac_unit_ff"
echo "adder_unit_ff = $&adder_unit_ff"
echo "dac_unit_error_pct = $&dac_unit_error_pct"
echo "adder_unit_error_pct = $&adder_unit_error_pct"
.endc
.end
