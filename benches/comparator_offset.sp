comparator input offset
* differential input at which q changes, found by a bounded binary search
* with the comparator strobed as in the frame and its inputs on the adder's top-plate impedance
.param mode=0
.options num_threads=1
.param half={mode ? 250n : 62.5n} vcm={vdd / 2} vd=0
.csparam t_stop={6.5 * half} vmax={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* inputs through the top plates' source impedance
vip sp 0 {vcm + vd / 2}
vin sn 0 {vcm - vd / 2}
rip sp inp 20k
rin sn inn 20k
ctopp inp 0 340f
ctopn inn 0 340f

* strobe: high at 1.5, 3.5 and 5.5 half-clocks, logic edges
vclk clk 0 pulse(0 {vdd} {1.5 * half} 100p 100p {half - 100p} {2 * half})

xdut vdd vss inp inn clk q qb comparator

* next stage: one logic input and its wire
cq q 0 5f
cqb qb 0 5f

.save v(q) v(qb)

.control
* q high means the input is above the offset: step 10 times over +-50 mV, to within 0.05 mV, about 1 %
* of the offset's sigma; 14 steps cost 30 % more at tt, and their sigma of the 30 samples was 0.002 mV apart
let lo = -0.05
let hi = 0.05
let step = 0
while step < 10
  let mid = (lo + hi) / 2
  alterparam vd = $&mid
  reset
  tran 0.2n $&t_stop
  let qlast = v(q)[length(v(q)) - 1]
  let qblast = v(qb)[length(v(qb)) - 1]
  if abs(qlast - qblast) < 0.5 * vmax
    echo "error: q and qb not resolved at step $&step"
    quit 1
  end
  if qlast > qblast
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let offset_mv = 1000 * (lo + hi) / 2
echo "offset_mv = $&offset_mv"
.endc
.end
