* Start values of the reference instance xdut for the benches that start from an operating
* point (drift, mismatch, noise, psrr, loop, equaliser), near the typical running state at
* 1.2 V. Only ports of the drawn core and nets of the other blocks can be named, because the
* extracted core's inner nets are renamed (q2_base keeps its label).
.nodeset v(xdut.node_a)=0.655 v(xdut.node_b)=0.655 v(xdut.mirror_gate)={vdd-0.437}
+ v(xdut.bias_n)=0.273 v(xdut.bias_p)={vdd-0.432} v(xdut.string_top)=0.8 v(xdut.xcore.q2_base)=0.564
+ v(xdut.pair_a)={vdd-0.406} v(xdut.pair_b)={vdd-0.406} v(xdut.xota.miller)={vdd-0.406}
+ v(xdut.tail)=0.294 v(xdut.xstartup.kick)=0.006 v(xdut.xstartup.sense)={vdd}
+ v(xdut.bias_cascode)=0.578 v(xdut.xbias.wide)=0.278 v(xdut.xbias.stack)=0.273 v(xdut.xota.sink)=0.278
+ v(xdut.cascode_gate)=0.294 v(xdut.drain_b)=0.803 v(xdut.xmirror.drain_a)=0.803
+ v(xdut.xequaliser.equaliser_tail)=0.52 v(xdut.xequaliser.sense_b)={vdd-0.43}
+ v(xdut.xequaliser.sense_top)={vdd-0.43} v(xdut.xequaliser.turn)=0.248
