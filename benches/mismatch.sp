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

.include running_state.spice

* rshunt (1 pS from every node), as in the other operating-point benches
.option rshunt=1e12

.control
op
let vref_v = v(vref)
let vref_pct = 100*(v(vref) - v(nominal))/v(nominal)
let offset_mv = 1000*(v(xdut.node_a) - v(xdut.node_b))
print vref_v vref_pct offset_mv
.endc
.end
