* The operating point that a powered bench runs on, printed before its analysis (R9, R11):
* supply current, and Q1's and Q2's VBE, VCE and collector current per emitter (first instance
* of each: Q1 is four npn13G2 of Nx=6, Q2 two of Nx=8, as lna_core's schematic draws them).
* Needs the bench's supply named Vdd and its instance xdut; runs as the deck's first .control block.
.control
op
let idd_op_ma = -i(vdd) * 1000
let q1_vbe = v(xdut.xlna.xcore.b1) - v(xdut.xlna.e1)
let q1_vce = v(xdut.xlna.xcore.x) - v(xdut.xlna.e1)
let q1_ic_per_emitter_ma = @q.xdut.xlna.xcore.xq11.qnpn13g2[ic] * 1000 / 6
let q2_vbe = v(xdut.xlna.xcore.b2) - v(xdut.xlna.xcore.x)
let q2_vce = v(xdut.xlna.c2) - v(xdut.xlna.xcore.x)
let q2_ic_per_emitter_ma = @q.xdut.xlna.xcore.xq21.qnpn13g2[ic] * 1000 / 8
print idd_op_ma q1_vbe q1_vce q1_ic_per_emitter_ma q2_vbe q2_vce q2_ic_per_emitter_ma
.endc
