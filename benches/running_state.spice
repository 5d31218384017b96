* Running state of the reference instance xdut, for the benches that start from an operating
* point (drift, mismatch, noise, psrr, loop). Values near the typical operating point at
* 1.2 V. Without them Newton failed at the slow corner and -20 C, or found the zero state.
.nodeset v(xdut.node_a)=0.655 v(xdut.node_b)=0.655 v(xdut.mirror_gate)={vdd-0.437}
+ v(xdut.bias_n)=0.311 v(xdut.bias_p)={vdd-0.45} v(xdut.string_top)=0.8 v(xdut.xcore.q2_base)=0.567
+ v(xdut.pair_a)={vdd-0.447} v(xdut.pair_b)={vdd-0.447} v(xdut.xota.miller)={vdd-0.447}
+ v(xdut.tail)=0.237 v(xdut.xstartup.kick)=0.006 v(xdut.xstartup.sense)={vdd}
