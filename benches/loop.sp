* loop: phase margin of the core loop at mirror_gate, Tian's two-injection method
.include reuvref_probed.spice
.include load.spice
.param vdd=1.2 range=1
.csparam nominal={0.5 + 0.3*range}
.csparam supply_v={vdd}

* Plain dc sources through 1 Ohm and 1 kOhm, so that the transient operating-point search
* can ramp them
vsupply supply 0 dc {vdd}
rsupply supply vdd 1
ven en_drive 0 dc {vdd}
ren en_drive en 1k
vrange range_drive 0 {vdd*range}
rrange range_drive range 1k

* The top level with probe points; its vprobe and iprobe break the loop at mirror_gate
xdut vdd 0 en range vref vdd vdd 0 reuvref_probed
xload vref 0 reuvref_load

.include running_state.spice
* ota_out and equaliser_out are nets of the probed top level only; from 0 V against
* mirror_gate's start value Newton fell to the zero state at the slow corner, -20 C, range 0
.nodeset v(xdut.ota_out)={vdd-0.437} v(xdut.equaliser_out)=0.294

* rshunt (1 pS from every node) holds the extracted core's rppd bodies, nets of their own
* behind 1e15 Ohm, and the kick node. KLU failed at the slow corner and -20 C where Sparse
* converges.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(xdut.ota_out) v(xdut.mirror_gate) i(v.xdut.vprobe) v(vref) v(xdut.string_top)
+ v(xdut.node_a) v(xdut.node_b) v(xdut.cascode_gate) v(xdut.drain_b) v(xdut.xstartup.kick)
* Newton from the start values, then a transient start-up (10 us ramp, 40 us) with gmin and
* source stepping off. On the extracted core Newton fails almost everywhere, the stepping
* methods then ran for minutes and source stepping could end in the zero state, while the
* transient reached the running state at every corner. Each ac repeats its operating point
* the same way, so an op before it is checked first and the ac's own state after it.
optran 1 0 0 100n 40u 10u

* Voltage injection: tv = -v(xdut.ota_out)/v(xdut.mirror_gate)
op
let vref_op = v(vref)
let string_top_op = v(xdut.string_top)
let offset_mv = 1000 * (v(xdut.node_a) - v(xdut.node_b))
let gate_headroom = supply_v - v(xdut.mirror_gate)
let cascode_gate_v = v(xdut.cascode_gate)
let equaliser_mv = 1000 * (v(xdut.drain_b) - v(xdut.string_top))
let kick_op = v(xdut.xstartup.kick)
print vref_op string_top_op offset_mv gate_headroom cascode_gate_v equaliser_mv kick_op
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
alter v.xdut.vprobe acmag=1
alter i.xdut.iprobe acmag=0
ac dec 40 1 1g
let tv = -ac1.v(xdut.ota_out) / ac1.v(xdut.mirror_gate)
let m3_ua = 1e6*@n.xdut.xmirror.xm3_1.nsg13_lv_pmos[ids]
print m3_ua
if m3_ua > 1
  echo "ac operating point is the running state"
else
  echo "error: the ac operating point is not the running state"
  quit 1
end

* Current injection: the probe carries the OTA's current, iprobe adds to it toward the mirror
op
let vref_op = v(vref)
let string_top_op = v(xdut.string_top)
let offset_mv = 1000 * (v(xdut.node_a) - v(xdut.node_b))
let gate_headroom = supply_v - v(xdut.mirror_gate)
let cascode_gate_v = v(xdut.cascode_gate)
let equaliser_mv = 1000 * (v(xdut.drain_b) - v(xdut.string_top))
let kick_op = v(xdut.xstartup.kick)
print vref_op string_top_op offset_mv gate_headroom cascode_gate_v equaliser_mv kick_op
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
alter v.xdut.vprobe acmag=0
alter i.xdut.iprobe acmag=1
ac dec 40 1 1g
let ti = -ac2.i(v.xdut.vprobe) / (ac2.i(v.xdut.vprobe) + 1)
let m3_ua = 1e6*@n.xdut.xmirror.xm3_1.nsg13_lv_pmos[ids]
print m3_ua
if m3_ua > 1
  echo "ac operating point is the running state"
else
  echo "error: the ac operating point is not the running state"
  quit 1
end

* Middlebrook's combination of the two
setplot ac2
let tloop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain_db = db(tloop)
let phase_deg = 180 / pi * cph(tloop)
wrdata loop_gain.data gain_db phase_deg
let lf_gain_db = gain_db[0]
let lf_real = real(tloop[0])
print lf_gain_db

* Positive feedback at low frequency, or no fall through 0 dB, leaves the failing default.
* The crossing is found by hand because a failed meas would void the run.
let phase_margin_deg = -180
let unity_hz = 0
let count = length(gain_db)
let k = 1
let found = 0
while k < count
  if found = 0
    if gain_db[k] < 0
      let above = gain_db[k - 1]
      let below = gain_db[k]
      let share = above / (above - below)
      let unity_hz = real(frequency[k - 1]) * (real(frequency[k]) / real(frequency[k - 1])) ^ share
      let phase_unity = phase_deg[k - 1] + share * (phase_deg[k] - phase_deg[k - 1])
      let found = 1
    end
  end
  let k = k + 1
end
if lf_real > 0
  if lf_gain_db > 0
    if found = 1
      let phase_margin_deg = 180 + phase_unity
    end
  end
end
print unity_hz
print phase_margin_deg
.endc
.end
