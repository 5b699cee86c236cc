* print
.control
load dbg.raw
let tc = 18e-6 + 12 * 62.5e-9
let k = 0
while k < 16
let t = tc - 20e-9 + k * 1.5e-9
meas tran a1 find v(xdut.topn) at=$&t
meas tran a2 find v(xdut.topp) at=$&t
meas tran a3 find v(xdut.xcomp.outm) at=$&t
meas tran a4 find v(xdut.xcomp.outp) at=$&t
meas tran a5 find v(q) at=$&t
meas tran a6 find v(strobe) at=$&t
let d = 1000 * (a1 - a2)
echo "$&t vd_mv $&d topn $&a1 outm $&a3 outp $&a4 q $&a5 clk $&a6"
let k = k + 1
end
.endc
