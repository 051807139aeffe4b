* Starting values for the operating point of a powered bench (R11): with them ngspice's
* Newton iteration starts near the bias, at -40 C too, instead of falling back to a transient.
* Node names as in lna_core's schematic and the level above; the bench's instance is xdut. C2 and E1 get
* none: an inductor holds each to its rail, and a nodeset there stalled Newton at slow.
.nodeset v(xdut.xlna.xcore.b1)=0.83 v(xdut.xlna.xcore.a)=0.82 v(iref)=0.84 v(xdut.xlna.xcore.x)=0.62
+ v(xdut.xlna.xcore.b2)=1.47
* the gain step's switch in the high gain: BS at VSS, N high
+ v(xdut.xlna.xcore.bs)=0 v(xdut.xlna.xcore.n)=1.4 v(xdut.xlna.xcore.n1)=1.4 v(xdut.xlna.xcore.n2)=0
* 10 Gohm from every node to ground: with the nodesets alone, one mismatch sample at tt found no
* operating point by Newton, gmin or source stepping (notes, sizing operating point)
.option rshunt=1e10
