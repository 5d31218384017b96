* psrr: supply rejection of VREF from 0.1 Hz to 10 kHz
.include ../spice/reuvref.spice
.include load.spice
.param vdd=1.2 range=1
.csparam nominal={0.5 + 0.3*range}
.csparam supply_v={vdd}

* Plain dc sources through 1 Ohm and 1 kOhm. The transient operating-point search ramps them
* itself, and a pwl would hold them at 0 V through it.
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1
ven en_drive 0 dc {vdd}
ren en_drive en 1k
vrange range_drive 0 {vdd*range}
rrange range_drive range 1k

xdut vdd 0 en range vref reuvref
xload vref 0 reuvref_load

.include running_state.spice

* rshunt (1 pS from every node) holds the extracted core's rppd bodies, nets of their own
* behind 1e15 Ohm, and the kick node
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1

* Newton from the start values, then a transient start-up (10 us ramp, 40 us) with gmin and
* source stepping off. On the extracted core Newton fails almost everywhere, the stepping
* methods then ran for minutes and source stepping could end in the zero state, while the
* transient reached the running state at every corner.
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

* A zero state would reject the supply perfectly, so every sign of one stops the bench.
* Each test is true only for a number in range, so a NaN stops it as well.
let running = (vref_op gt 0.9 * nominal) and (string_top_op gt 0.7) and (abs(offset_mv) lt 5)
let running = running and (gate_headroom gt 0.25) and (cascode_gate_v gt 0.02)
let running = running and (cascode_gate_v lt supply_v - 0.3) and (abs(equaliser_mv) lt 20)
let running = running and (kick_op lt 0.2)
if running > 0.5
  echo "operating point is the running state"
else
  echo "error: operating point is not the running state"
  quit 1
end

* The ac repeats the operating point in the same way
ac dec 20 0.1 10k
let m3_ua = 1e6*@n.xdut.xmirror.xm3_1.nsg13_lv_pmos[ids]
print m3_ua
if m3_ua > 1
  echo "ac operating point is the running state"
else
  echo "error: the ac operating point is not the running state"
  quit 1
end

let rejection = db(v(vdd) / v(vref))
wrdata psrr_rejection.data rejection
meas ac worst_db min rejection
let dc_db = rejection[0]
let high_db = rejection[length(rejection) - 1]

* Frequency of the worst point, found by hand because meas has no arg-min
let worst_hz = 0
let lowest = 1e99
let count = length(rejection)
let k = 0
while k < count
  if rejection[k] < lowest
    let lowest = rejection[k]
    let worst_hz = real(frequency[k])
  end
  let k = k + 1
end
print dc_db high_db worst_hz
.endc

.end
