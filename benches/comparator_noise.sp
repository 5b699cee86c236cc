comparator noise for one decision: an estimate from .noise
* the StrongARM's input-referred noise for one decision, from its input-referred density while it
* integrates and the noise bandwidth of that integration
*
* While the strobe is high and before the latch's NMOS turn on, the input pair's drain nodes xp and xn
* integrate the pair's currents for T_int. Integrating over a window T_int passes noise with a
* bandwidth B = 1/(2 T_int); here the window is taken as a first-order low-pass of the same noise
* bandwidth, corner fc = 1/(pi T_int), and the variance of one decision is the input-referred density
* S(f) integrated with that weight from the frame rate up (dec 20, trapezoids, to 1000 fc): noise
* slower than a frame acts as a slow offset and is left to the offset. The input pair's flicker noise
* reaches tens of MHz here, so it is integrated, not only the white floor.
* T_int is read from a transient at zero input: from the strobe's mid-swing until the latch nodes outm
* and outp have left the supply by 50 mV (the latch's NMOS conduct). S is the .noise density with the
* comparator held where it stands half-way through T_int: strobe high, xp and xn at the level the
* transient gives there, outm and outp at vdd, through 1 TH holds. It is an estimate: ngspice has no
* periodic noise analysis, and the noise of the latch's regeneration is left out (it is divided by the
* gain built up by then). The frame rate is that of the mode (slow: a quarter, which adds about 1 %).

.options num_threads=1
.param mode=0
.param vcm={vdd / 2} tstrobe=2n flo={1meg/(1+3*mode)}
.csparam vdd={vdd} tstrobe={tstrobe} flo={flo}

v_vdd vdd 0 dc {vdd}
v_vss vss 0 dc 0

* inputs at zero, on the adder's top plates, which hold them (capacitive, no series resistance)
v_inp inp 0 dc {vcm} ac 1
v_inn inn 0 dc {vcm}
c_topp inp 0 340f
c_topn inn 0 340f

* strobe: a logic edge at tstrobe; at DC for .noise, high
v_clk clk 0 dc 0 pwl(0 0 {tstrobe} 0 {tstrobe + 100p} {vdd})

xdut vdd vss inp inn clk q qb comparator

* next stage: one logic input and its wire
cq q 0 5f
cqb qb 0 5f

* holds for .noise: 1 TH to a source at the transient's level, off (1 pH, 1 TOhm) during the transient
l_hold_xp xdut.xp hold_xp_l 1p
r_hold_xp hold_xp_l hold_xp 1e12
v_hold_xp hold_xp 0 dc 0
l_hold_xn xdut.xn hold_xn_l 1p
r_hold_xn hold_xn_l hold_xn 1e12
v_hold_xn hold_xn 0 dc 0
l_hold_om xdut.outm hold_om_l 1p
r_hold_om hold_om_l hold_om 1e12
v_hold_om hold_om 0 dc 0
l_hold_op xdut.outp hold_op_l 1p
r_hold_op hold_op_l hold_op 1e12
v_hold_op hold_op 0 dc 0

* KLU breaks .noise
.options klu=0

.control
save v(xdut.xp) v(xdut.xn) v(xdut.outm) v(xdut.outp) v(clk)
let tstop = tstrobe + 10n
tran 1p $&tstop 0 5p
let xcm = (v(xdut.xp) + v(xdut.xn))/2
let ocm = (v(xdut.outm) + v(xdut.outp))/2
let half = vdd/2
let oleft = vdd - 0.05
meas tran t_mid when v(clk)=half rise=1
meas tran t_latch when ocm=oleft fall=1
let t_int = t_latch - t_mid
let t_half = t_mid + t_int/2
meas tran x_half find xcm at=$&t_half
let b_eq = 1/(2*t_int)
let t_int_ns = 1e9*t_int
let b_eq_mhz = b_eq/1e6
echo "t_int_ns = $&t_int_ns"
echo "b_eq_mhz = $&b_eq_mhz"
echo "x_half_v = $&x_half"
set b_s = "$&b_eq"

* noise: strobe high, holds on at those levels (one frequency, so the density's plot stays current)
delete all
alter v_clk dc = $&vdd
alter l_hold_xp = 1e12
alter r_hold_xp = 1
alter v_hold_xp dc = $&x_half
alter l_hold_xn = 1e12
alter r_hold_xn = 1
alter v_hold_xn dc = $&x_half
alter l_hold_om = 1e12
alter r_hold_om = 1
alter v_hold_om dc = $&vdd
alter l_hold_op = 1e12
alter r_hold_op = 1
alter v_hold_op dc = $&vdd
noise v(xdut.xp, xdut.xn) v_inp lin 1 $b_s $b_s
let density_nv = 1e9*inoise_spectrum
echo "density_nv = $&density_nv"
* cross-check: the density at B alone over B
let white_uv = 1e6*inoise_spectrum*sqrt($b_s)
echo "white_uv = $&white_uv"

let fc = 2*$b_s/pi
let fhi = 1000*fc
set flo_s = "$&flo"
set fhi_s = "$&fhi"
set fc_s = "$&fc"
noise v(xdut.xp, xdut.xn) v_inp dec 20 $flo_s $fhi_s
setplot previous
let wsq = inoise_spectrum^2/(1 + (frequency/$fc_s)^2)
let n = length(frequency)
let acc = 0
let k = 1
while k < n
  let acc = acc + 0.5*(wsq[k] + wsq[k-1])*(frequency[k] - frequency[k-1])
  let k = k + 1
end
let comparator_noise_uv = 1e6*sqrt(acc)
echo "comparator_noise_uv = $&comparator_noise_uv"
.endc
.end
