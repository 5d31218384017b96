* mismatch: untrimmed VREF of one mismatch sample, from the operating point
.include ../spice/reuvref.spice
.include load.spice
.param vdd=1.2 range=1
.param nominal={0.5 + 0.3*range}

vsupply supply 0 {vdd}
rsupply supply vdd 1
ven en_drive 0 {vdd}
ren en_drive en 1k
vrange range_drive 0 {vdd*range}
rrange range_drive range 1k

xdut vdd 0 en range vref reuvref
xload vref 0 reuvref_load

* Nominal value as a node, for the control block
vnominal nominal 0 {nominal}
rnominal nominal 0 1meg

.nodeset v(xdut.node_a)=0.655 v(xdut.node_b)=0.655 v(xdut.mirror_gate)={vdd-0.437}
+ v(xdut.bias_n)=0.311 v(xdut.bias_p)={vdd-0.45} v(xdut.string_top)=0.8 v(xdut.xcore.q2_base)=0.567
+ v(xdut.pair_a)={vdd-0.447} v(xdut.pair_b)={vdd-0.447} v(xdut.xota.miller)={vdd-0.447}
+ v(xdut.tail)=0.237 v(xdut.xstartup.kick)=0.016

.control
op
let vref_v = v(vref)
let vref_pct = 100*(v(vref) - v(nominal))/v(nominal)
let offset_mv = 1000*(v(xdut.node_a) - v(xdut.node_b))
print vref_v vref_pct offset_mv
.endc
.end
