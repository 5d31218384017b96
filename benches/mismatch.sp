* mismatch: untrimmed VREF of one mismatch sample, from the operating point
.include ../spice/reuvref.spice
.include load.spice
.param vdd=1.2 range=1
.param nominal={0.5 + 0.3*range}
.csparam nominal_v={nominal}
.csparam supply_v={vdd}

vsupply supply 0 dc {vdd}
rsupply supply vdd 1
ven en_drive 0 dc {vdd}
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
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
* Newton from the start values, then a transient start-up (10 us ramp, 40 us) with gmin and
* source stepping off, as in the psrr bench
optran 1 0 0 100n 40u 10u
op
let vref_op = v(vref)
let string_top_op = v(xdut.string_top)
let offset_mv = 1000 * (v(xdut.node_a) - v(xdut.node_b))
let gate_headroom = supply_v - v(xdut.mirror_gate)
let cascode_gate_v = v(xdut.cascode_gate)
let equaliser_mv = 1000 * (v(xdut.drain_b) - v(xdut.string_top))
let kick_op = v(xdut.xstartup.kick)
print vref_op string_top_op offset_mv gate_headroom cascode_gate_v equaliser_mv kick_op
let running = (vref_op gt 0.9 * nominal_v) and (string_top_op gt 0.7) and (abs(offset_mv) lt 5)
let running = running and (gate_headroom gt 0.25) and (cascode_gate_v gt 0.02)
let running = running and (cascode_gate_v lt supply_v - 0.3) and (abs(equaliser_mv) lt 20)
let running = running and (kick_op lt 0.2)
if running > 0.5
  echo "operating point is the running state"
else
  echo "error: operating point is not the running state"
  quit 1
end
let vref_v = v(vref)
let vref_pct = 100*(v(vref) - v(nominal))/v(nominal)
print vref_v vref_pct
.endc
.end
