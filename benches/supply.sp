* supply: supply current with the reference running, from a transient
.include ../spice/reuvref.spice
.include load.spice
.param vdd=1.2 range=1
.csparam nominal_v={0.5 + 0.3*range}
.csparam supply_v={vdd}

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
ven en_drive 0 pwl(0 0 10u {vdd})
ren en_drive en 1k
vrange range_drive 0 {vdd*range}
rrange range_drive range 1k

xdut vdd 0 en range vref reuvref
xload vref 0 reuvref_load

* rshunt (1 pS from every node) holds the extracted core's rppd bodies, nets of their own;
* without it the first operating point, at zero supply, stalled for minutes (singular matrix)
* trtol=1 as in the other transient benches: with the start-up cell last in the top level
* this ramp stopped 3.5 us in (time step too small in a core npn13G2, tt, 27 C, range 1)
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12
.control
set num_threads=1
save v(vref) v(xdut.string_top) v(xdut.node_a) v(xdut.node_b) v(xdut.mirror_gate)
+ v(xdut.cascode_gate) v(xdut.drain_b) v(xdut.xstartup.kick) i(vsupply)
tran 0.1u 50u
if time[length(time) - 1] < 49.9u
  echo "error: transient stopped early"
  quit 1
end

* A zero state draws almost nothing, so the current counts only from the running state
let last = length(time) - 1
let vref_end = v(vref)[last]
let string_top_end = v(xdut.string_top)[last]
let offset_mv = 1000 * (v(xdut.node_a)[last] - v(xdut.node_b)[last])
let gate_headroom = supply_v - v(xdut.mirror_gate)[last]
let cascode_gate_v = v(xdut.cascode_gate)[last]
let equaliser_mv = 1000 * (v(xdut.drain_b)[last] - v(xdut.string_top)[last])
let kick_end = v(xdut.xstartup.kick)[last]
print vref_end string_top_end offset_mv gate_headroom cascode_gate_v equaliser_mv kick_end
let running = (vref_end gt 0.9 * nominal_v) and (string_top_end gt 0.7) and (abs(offset_mv) lt 5)
let running = running and (gate_headroom gt 0.25) and (cascode_gate_v gt 0.02)
let running = running and (cascode_gate_v lt supply_v - 0.3) and (abs(equaliser_mv) lt 20)
let running = running and (kick_end lt 0.2)
if running gt 0.5
  echo "final state is the running state"
else
  echo "error: final state is not the running state"
  quit 1
end

* The EN and RANGE drivers draw no current once settled, so the supply source carries it all
let idd = -1e6 * i(vsupply)
meas tran idd_ua avg idd from=40u to=50u
meas tran vref_final avg v(vref) from=40u to=50u
print idd_ua vref_final
.endc
.end
