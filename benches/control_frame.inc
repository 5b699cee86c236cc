* frame check shared by control_frame (logic in d_cosim) and control_gates_frame (logic as kit cells):
* stimulus, the analog blocks' gate loads and the check; the deck names the control under test as xcontrol

.param tclk=125n
.options num_threads=1

* supply, clock with 2 ns edges, reset released at 300 ns
vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 20n 2n 2n {tclk/2-2n} {tclk})
rclk clk_source clk 50
vreset reset_source 0 pwl(0 0 300n 0 300.1n {vdd})
rreset reset_source rst_n 1k

* comparator decisions: codes 11, 6 and 15 in the first three conversions
vq q_source 0 pwl( 0n 0 5026n 0 5026.1n {vdd} 5151n {vdd} 5151.1n 0 5276n 0 5276.1n {vdd} 6026n
+ {vdd} 6026.1n 0 6151n 0 6151.1n {vdd} 6401n {vdd} 6401.1n 0 7026n 0 7026.1n {vdd} 7521n {vdd}
+ 7521.1n 0)
rq q_source q 1k

* gate loads of the analog blocks
cl_phi1 phi1 0 160f
cl_phi1_b phi1_b 0 160f
cl_phi1e phi1e 0 100f
cl_phi1e_b phi1e_b 0 100f
cl_hold hold 0 15f
cl_hold_b hold_b 0 15f
cl_strobe strobe 0 60f
cl_strobe_b strobe_b 0 60f
cl_phi2b phi2b 0 30f
cl_phi2b_b phi2b_b 0 30f
cl_phi2 phi2 0 60f
cl_phi2_b phi2_b 0 60f
cl_phi2d phi2d 0 80f
cl_phi2d_b phi2d_b 0 80f
cl_cma cma 0 30f
cl_cma_b cma_b 0 30f
cl_cmb cmb 0 30f
cl_cmb_b cmb_b 0 30f
cl_rsti rsti 0 60f
cl_rsti_b rsti_b 0 60f
cl_up2 up2 0 15f
cl_up2_b up2_b 0 15f
cl_up1 up1 0 15f
cl_up1_b up1_b 0 15f
cl_up0 up0 0 15f
cl_up0_b up0_b 0 15f
cl_dn2 dn2 0 15f
cl_dn2_b dn2_b 0 15f
cl_dn1 dn1 0 15f
cl_dn1_b dn1_b 0 15f
cl_dn0 dn0 0 15f
cl_dn0_b dn0_b 0 15f
cl_mid2 mid2 0 15f
cl_mid2_b mid2_b 0 15f
cl_mid1 mid1 0 15f
cl_mid1_b mid1_b 0 15f
cl_mid0 mid0 0 15f
cl_mid0_b mid0_b 0 15f
cl_dac_up0 dac_up0 0 8f
cl_dac_up0_b dac_up0_b 0 8f
cl_dac_up1 dac_up1 0 8f
cl_dac_up1_b dac_up1_b 0 8f
cl_dac_up2 dac_up2 0 8f
cl_dac_up2_b dac_up2_b 0 8f
cl_dac_up3 dac_up3 0 8f
cl_dac_up3_b dac_up3_b 0 8f
cl_dac_up4 dac_up4 0 8f
cl_dac_up4_b dac_up4_b 0 8f
cl_dac_up5 dac_up5 0 8f
cl_dac_up5_b dac_up5_b 0 8f
cl_dac_up6 dac_up6 0 8f
cl_dac_up6_b dac_up6_b 0 8f
cl_dac_up7 dac_up7 0 8f
cl_dac_up7_b dac_up7_b 0 8f
cl_dac_up8 dac_up8 0 8f
cl_dac_up8_b dac_up8_b 0 8f
cl_dac_up9 dac_up9 0 8f
cl_dac_up9_b dac_up9_b 0 8f
cl_dac_up10 dac_up10 0 8f
cl_dac_up10_b dac_up10_b 0 8f
cl_dac_up11 dac_up11 0 8f
cl_dac_up11_b dac_up11_b 0 8f
cl_dac_up12 dac_up12 0 8f
cl_dac_up12_b dac_up12_b 0 8f
cl_dac_up13 dac_up13 0 8f
cl_dac_up13_b dac_up13_b 0 8f
cl_dac_up14 dac_up14 0 8f
cl_dac_up14_b dac_up14_b 0 8f
cl_dac_dn0 dac_dn0 0 8f
cl_dac_dn0_b dac_dn0_b 0 8f
cl_dac_dn1 dac_dn1 0 8f
cl_dac_dn1_b dac_dn1_b 0 8f
cl_dac_dn2 dac_dn2 0 8f
cl_dac_dn2_b dac_dn2_b 0 8f
cl_dac_dn3 dac_dn3 0 8f
cl_dac_dn3_b dac_dn3_b 0 8f
cl_dac_dn4 dac_dn4 0 8f
cl_dac_dn4_b dac_dn4_b 0 8f
cl_dac_dn5 dac_dn5 0 8f
cl_dac_dn5_b dac_dn5_b 0 8f
cl_dac_dn6 dac_dn6 0 8f
cl_dac_dn6_b dac_dn6_b 0 8f
cl_dac_dn7 dac_dn7 0 8f
cl_dac_dn7_b dac_dn7_b 0 8f
cl_dac_dn8 dac_dn8 0 8f
cl_dac_dn8_b dac_dn8_b 0 8f
cl_dac_dn9 dac_dn9 0 8f
cl_dac_dn9_b dac_dn9_b 0 8f
cl_dac_dn10 dac_dn10 0 8f
cl_dac_dn10_b dac_dn10_b 0 8f
cl_dac_dn11 dac_dn11 0 8f
cl_dac_dn11_b dac_dn11_b 0 8f
cl_dac_dn12 dac_dn12 0 8f
cl_dac_dn12_b dac_dn12_b 0 8f
cl_dac_dn13 dac_dn13 0 8f
cl_dac_dn13_b dac_dn13_b 0 8f
cl_dac_dn14 dac_dn14 0 8f
cl_dac_dn14_b dac_dn14_b 0 8f

* code and valid pins
cl_code3 code3 0 10f
cl_code2 code2 0 10f
cl_code1 code1 0 10f
cl_code0 code0 0 10f
cl_valid valid 0 10f

.control
save vdd clk rst_n q phi1 phi1_b phi1e phi1e_b hold hold_b strobe strobe_b phi2b phi2b_b phi2 phi2_b
+ phi2d phi2d_b cma cma_b cmb cmb_b rsti rsti_b up2 up2_b up1 up1_b up0 up0_b dn2 dn2_b dn1 dn1_b
+ dn0 dn0_b mid2 mid2_b mid1 mid1_b mid0 mid0_b dac_up0 dac_up0_b dac_up1 dac_up1_b dac_up2
+ dac_up2_b dac_up3 dac_up3_b dac_up4 dac_up4_b dac_up5 dac_up5_b dac_up6 dac_up6_b dac_up7
+ dac_up7_b dac_up8 dac_up8_b dac_up9 dac_up9_b dac_up10 dac_up10_b dac_up11 dac_up11_b dac_up12
+ dac_up12_b dac_up13 dac_up13_b dac_up14 dac_up14_b dac_dn0 dac_dn0_b dac_dn1 dac_dn1_b dac_dn2
+ dac_dn2_b dac_dn3 dac_dn3_b dac_dn4 dac_dn4_b dac_dn5 dac_dn5_b dac_dn6 dac_dn6_b dac_dn7
+ dac_dn7_b dac_dn8 dac_dn8_b dac_dn9 dac_dn9_b dac_dn10 dac_dn10_b dac_dn11 dac_dn11_b dac_dn12
+ dac_dn12_b dac_dn13 dac_dn13_b dac_dn14 dac_dn14_b code3 code2 code1 code0 valid
tran 0.5n 7.75u 0 10n
let vlevel = v(vdd)[1]
let low = 0.1 * vlevel
let high = 0.9 * vlevel

* slowest driver edge after reset release
let worst = 0
foreach net phi1 phi1_b phi1e phi1e_b hold hold_b strobe strobe_b phi2b phi2b_b phi2 phi2_b phi2d
+ phi2d_b cma cma_b cmb cmb_b rsti_b up2 up2_b up1 up1_b up0 up0_b dn2 dn2_b dn1 dn1_b dn0 dn0_b
+ mid2 mid2_b mid1 mid1_b mid0 mid0_b dac_up0 dac_up0_b dac_up1 dac_up1_b dac_up2 dac_up2_b dac_up3
+ dac_up3_b dac_up4 dac_up4_b dac_up5 dac_up5_b dac_up6 dac_up6_b dac_up7 dac_up7_b dac_up8
+ dac_up8_b dac_up9 dac_up9_b dac_up10 dac_up10_b dac_up11 dac_up11_b dac_up12 dac_up12_b dac_up13
+ dac_up13_b dac_up14 dac_up14_b dac_dn0 dac_dn0_b dac_dn1 dac_dn1_b dac_dn2 dac_dn2_b dac_dn3
+ dac_dn3_b dac_dn4 dac_dn4_b dac_dn5 dac_dn5_b dac_dn6 dac_dn6_b dac_dn7 dac_dn7_b dac_dn8
+ dac_dn8_b dac_dn9 dac_dn9_b dac_dn10 dac_dn10_b dac_dn11 dac_dn11_b dac_dn12 dac_dn12_b dac_dn13
+ dac_dn13_b dac_dn14 dac_dn14_b
  meas tran edge_rise trig v($net) val=$&low rise=1 td=0.7u targ v($net) val=$&high rise=1 td=0.7u
  if edge_rise gt worst
    let worst = edge_rise
  end
end
foreach net phi1 phi1_b phi1e phi1e_b hold hold_b strobe strobe_b phi2b phi2b_b phi2 phi2_b phi2d
+ phi2d_b cma cma_b cmb cmb_b rsti up2 up2_b up1 up1_b up0 up0_b dn2 dn2_b dn1 dn1_b dn0 dn0_b mid2
+ mid2_b mid1 mid1_b mid0 mid0_b dac_up0 dac_up0_b dac_up1 dac_up1_b dac_up2 dac_up2_b dac_up3
+ dac_up3_b dac_up4 dac_up4_b dac_up5 dac_up5_b dac_up6 dac_up6_b dac_up7 dac_up7_b dac_up8
+ dac_up8_b dac_up9 dac_up9_b dac_up10 dac_up10_b dac_up11 dac_up11_b dac_up12 dac_up12_b dac_up13
+ dac_up13_b dac_up14 dac_up14_b dac_dn0 dac_dn0_b dac_dn1 dac_dn1_b dac_dn2 dac_dn2_b dac_dn3
+ dac_dn3_b dac_dn4 dac_dn4_b dac_dn5 dac_dn5_b dac_dn6 dac_dn6_b dac_dn7 dac_dn7_b dac_dn8
+ dac_dn8_b dac_dn9 dac_dn9_b dac_dn10 dac_dn10_b dac_dn11 dac_dn11_b dac_dn12 dac_dn12_b dac_dn13
+ dac_dn13_b dac_dn14 dac_dn14_b
  meas tran edge_fall trig v($net) val=$&high fall=1 td=0.7u targ v($net) val=$&low fall=1 td=0.7u
  if edge_fall gt worst
    let worst = edge_fall
  end
end
let worst_ns = worst * 1e9
set worst_edge = "$&worst_ns"

linearize
let threshold = 0.5 * v(vdd)[1]

* levels after each edge e0 to e15 of a frame
compose p_phi1 values 0 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0
compose p_phi1e values 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0
compose p_hold values 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0
compose p_strobe values 0 0 0 0 0 0 1 0 1 0 1 0 1 0 0 0
compose p_phi2b values 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 0
compose p_phi2 values 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1
compose p_phi2d values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1
compose p_cma values 0 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0
compose p_cmb values 0 0 0 0 0 0 1 1 1 1 1 1 0 0 0 0
compose p_rsti values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose p_after7 values 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1
compose p_after9 values 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1
compose p_after11 values 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1
compose p_mid2 values 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0
compose p_mid1 values 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0 0
compose p_mid0 values 0 0 0 0 0 1 1 1 1 1 1 0 0 0 0 0
compose p_late values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1

* decisions, codes and DWA pointer of frames 4 to 7 (frame 7 only reaches e0)
compose d3 values 1 0 1 0
compose d2 values 0 1 1 0
compose d1 values 1 1 1 0
compose d0 values 1 0 1 0
compose pointer values 0 11 2 2
compose previous values 0 11 6 15
let codes = 8 * d3 + 4 * d2 + 2 * d1 + d0

* sample times: 15 ns after e0 of frame 4 to e0 of frame 7, then in reset, then late in warm-up frame 3
let t4 = 4.646u
let nsamples = 51
let times = 0 * vector(nsamples)
let k = 0
while k lt 49
  let times[k] = t4 + k * 62.5n + 15n
  let k = k + 1
end
let times[49] = 250n
let times[50] = t4 - 2 * 62.5n + 15n
let step = time[1] - time[0]
let index = floor(times / step + 0.5)

* expected levels of the phases
foreach net phi1 phi1e hold strobe phi2b phi2 phi2d cma cmb rsti
  let pattern = p_$net
  let expected = 0 * vector(nsamples)
  let k = 0
  while k lt 49
    let f = floor(k / 16)
    let expected[k] = pattern[k - 16 * f]
    let k = k + 1
  end
  let expected[49] = 0
  let expected[50] = pattern[14]
  let x_$net = expected
end
* in reset every plate sits on its reference (phi1e, hold, phi2b, phi2d and rsti high), and cma and cmb
* follow the clock, which is low at 250 ns
let x_phi1e[49] = 1
let x_hold[49] = 1
let x_phi2b[49] = 1
let x_phi2d[49] = 1
let x_cma[49] = 0
let x_cmb[49] = 1
let x_rsti[49] = 1
let x_rsti[50] = 1

* expected levels of the SAR sub-arrays; warm-up decisions are all 0
let x_mid2 = 0 * vector(nsamples)
let x_up2 = 0 * vector(nsamples)
let x_dn2 = 0 * vector(nsamples)
let x_mid2 = 0 * vector(nsamples)
let x_up1 = 0 * vector(nsamples)
let x_dn1 = 0 * vector(nsamples)
let x_mid1 = 0 * vector(nsamples)
let x_up0 = 0 * vector(nsamples)
let x_dn0 = 0 * vector(nsamples)
let x_mid0 = 0 * vector(nsamples)
let k = 0
while k lt 49
  let f = floor(k / 16)
  let e = k - 16 * f
  let x_up2[k] = p_after7[e] * d3[f]
  let x_dn2[k] = p_after7[e] * (1 - d3[f])
  let x_mid2[k] = p_mid2[e]
  let x_up1[k] = p_after9[e] * d2[f]
  let x_dn1[k] = p_after9[e] * (1 - d2[f])
  let x_mid1[k] = p_mid1[e]
  let x_up0[k] = p_after11[e] * d1[f]
  let x_dn0[k] = p_after11[e] * (1 - d1[f])
  let x_mid0[k] = p_mid0[e]
  let k = k + 1
end
let x_dn2[50] = 1
let x_dn1[50] = 1
let x_dn0[50] = 1
* in reset the SAR sub-arrays' bottom plates are held at vcm
let x_mid2[49] = 1
let x_mid1[49] = 1
let x_mid0[49] = 1

* expected DAC selection: k elements up from the pointer; warm-up frames hold code 0 at pointer 0;
* in reset every element is up
let i = 0
while i lt 15
  let up = 0 * vector(nsamples)
  let down = 0 * vector(nsamples)
  let k = 0
  while k lt 49
    let f = floor(k / 16)
    let e = k - 16 * f
    let offset = i - pointer[f]
    if offset lt 0
      let offset = offset + 15
    end
    let chosen = 0
    if offset lt codes[f]
      let chosen = 1
    end
    let up[k] = p_late[e] * chosen
    let down[k] = p_late[e] * (1 - chosen)
    let k = k + 1
  end
  let down[50] = 1
  let up[49] = 1
  let x_dac_up$&i = up
  let x_dac_dn$&i = down
  let i = i + 1
end

* expected code and valid, which change at e14
let bit = 0
while bit lt 4
  let expected = 0 * vector(nsamples)
  let weight = 2 ^ bit
  let k = 0
  while k lt 49
    let f = floor(k / 16)
    let e = k - 16 * f
    let value = previous[f]
    if e ge 14
      let value = codes[f]
    end
    let expected[k] = floor(value / weight) - 2 * floor(value / (2 * weight))
    let k = k + 1
  end
  let x_code$&bit = expected
  let bit = bit + 1
end
let x_valid = 0 * vector(nsamples)
let k = 0
while k lt 49
  let f = floor(k / 16)
  let x_valid[k] = p_late[k - 16 * f]
  let k = k + 1
end

* compare levels, and count edges between the first and last sample against the expected ones
let errors = 0
let first = index[0]
let last = index[48]
let slot = 0
foreach net phi1 phi1e hold strobe phi2b phi2 phi2d cma cmb rsti up2 up1 up0 dn2 dn1 dn0 mid2 mid1
+ mid0 dac_up0 dac_up1 dac_up2 dac_up3 dac_up4 dac_up5 dac_up6 dac_up7 dac_up8 dac_up9 dac_up10
+ dac_up11 dac_up12 dac_up13 dac_up14 dac_dn0 dac_dn1 dac_dn2 dac_dn3 dac_dn4 dac_dn5 dac_dn6
+ dac_dn7 dac_dn8 dac_dn9 dac_dn10 dac_dn11 dac_dn12 dac_dn13 dac_dn14 code3 code2 code1 code0 valid
  let expected = x_$net
  let complement$&slot = 1 - expected
  let slot = slot + 1
  let wave = v($net)
  let wrong = 0
  let k = 0
  while k lt nsamples
    let j = index[k]
    let level = wave[j] gt threshold
    if level ne expected[k]
      let wrong = 1
    end
    let k = k + 1
  end
  let wanted = mean(abs(expected[1,48] - expected[0,47])) * 48
  let levels = wave[first,last] gt threshold
  let n = length(levels)
  let seen = mean(abs(levels[1,n-1] - levels[0,n-2])) * (n - 1)
  if seen ne wanted
    let wrong = 1
  end
  let errors = errors + wrong
end

* complements, in the same order
let slot = 0
foreach net phi1_b phi1e_b hold_b strobe_b phi2b_b phi2_b phi2d_b cma_b cmb_b rsti_b up2_b up1_b
+ up0_b dn2_b dn1_b dn0_b mid2_b mid1_b mid0_b dac_up0_b dac_up1_b dac_up2_b dac_up3_b dac_up4_b
+ dac_up5_b dac_up6_b dac_up7_b dac_up8_b dac_up9_b dac_up10_b dac_up11_b dac_up12_b dac_up13_b
+ dac_up14_b dac_dn0_b dac_dn1_b dac_dn2_b dac_dn3_b dac_dn4_b dac_dn5_b dac_dn6_b dac_dn7_b
+ dac_dn8_b dac_dn9_b dac_dn10_b dac_dn11_b dac_dn12_b dac_dn13_b dac_dn14_b
  let expected = complement$&slot
  let slot = slot + 1
  let wave = v($net)
  let wrong = 0
  let k = 0
  while k lt nsamples
    let j = index[k]
    let level = wave[j] gt threshold
    if level ne expected[k]
      let wrong = 1
    end
    let k = k + 1
  end
  let wanted = mean(abs(expected[1,48] - expected[0,47])) * 48
  let levels = wave[first,last] gt threshold
  let n = length(levels)
  let seen = mean(abs(levels[1,n-1] - levels[0,n-2])) * (n - 1)
  if seen ne wanted
    let wrong = 1
  end
  let errors = errors + wrong
end

echo "frame_errors = $&errors"
echo "worst_edge_ns = $worst_edge"
.endc
