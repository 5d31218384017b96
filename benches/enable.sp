* enable: power-down, VREF after EN rises, EN falling while running, and the restart
.include reuvref_probed.spice
.include load.spice
.param vdd=1.2 range=1
.csparam nominal={0.5 + 0.3*range}
.csparam edge=30u fall=90u restart=120u

* Supply ramp through 1 Ohm, then steady. EN held low for 20 us of steady supply, high
* from 30 us, low again from 90 us while the reference runs and high from 120 us, with
* 100 ns edges through 1 kOhm. RANGE static.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
ven en_drive 0 pwl(0 0 30u 0 30.1u {vdd} 90u {vdd} 90.1u 0 120u 0 120.1u {vdd})
ren en_drive en 1k
vrange range_drive 0 {vdd*range}
rrange range_drive range 1k

* The top level with probe points, for the start-up cell's ammeter at its ground pin
vstartup_ground startup_ground 0 0
xdut vdd 0 en range vref vdd vdd startup_ground reuvref_probed
xload vref 0 reuvref_load

* rshunt (1 pS from every node) holds the extracted core's rppd bodies, nets of their own;
* without it the first operating point, at zero supply, stalled for minutes (singular matrix)
* trtol=1 (from 7): the enable bench stopped at the EN edge with a too-small time step in
* the start-up cell's saturated sense unit, at the slow corner, -20 C; all four transient
* benches take the same integration settings
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12

.control
set num_threads=1
save v(vref) v(en) v(xdut.mirror_gate) v(xdut.bias_n) v(xdut.xstartup.kick) i(vsupply) i(vstartup_ground)
tran 50n 180u
if time[length(time) - 1] < 179.9u
  echo "error: transient stopped early"
  quit 1
end
linearize
wrdata enable_vref.data v(vref) v(en)
let stop = 180u
let last = length(time) - 1

* First enable, judged over the 60 us before EN falls
let tail = (time ge (fall - 5u)) * (time lt fall)
let final = mean(v(vref) * tail) / mean(tail)

* Power-down window, the last 10 us before the edge with the supply steady
let off = (time ge (edge - 10u)) * (time le (edge - 0.5u))
let off_vref_mv = 1e3 * vecmax(abs(v(vref)) * off)
let off_idd_ua = -1e6 * mean(i(vsupply) * off) / mean(off)
let off_kick = mean(v(xdut.xstartup.kick) * off) / mean(off)

* Settling is counted from the edge. A run whose final value is far from nominal
* never settled, so it gets the whole time up to EN falling.
let window = (time ge edge) * (time lt fall)
let outside = window * (abs(v(vref) - final) gt (0.01 * final))
let settle_us = 1e6 * (vecmax(time * outside) - edge)
if abs(final - nominal) > 0.1 * nominal
  let settle_us = 1e6 * (fall - edge)
end
let final_pct = 100 * final / nominal
let peak_pct = 100 * (vecmax(v(vref) * window) - final) / final

* Start order after the edge: when bias_n (10 mV band) and mirror_gate (1%, at least
* 10 mV) last leave their final values
let bias_final = mean(v(xdut.bias_n) * tail) / mean(tail)
let bias_outside = window * (abs(v(xdut.bias_n) - bias_final) gt 10m)
let bias_settle_us = 1e6 * (vecmax(time * bias_outside) - edge)
let gate_final = mean(v(xdut.mirror_gate) * tail) / mean(tail)
let gate_band = 0.01 * gate_final
if gate_band < 10m
  let gate_band = 10m
end
let gate_outside = window * (abs(v(xdut.mirror_gate) - gate_final) gt gate_band)
let gate_settle_us = 1e6 * (vecmax(time * gate_outside) - edge)

let release_ua = 1e6 * mean(i(vstartup_ground) * tail) / mean(tail)
let idd_ua = -1e6 * mean(i(vsupply) * tail) / mean(tail)

* EN falling while running: VREF and the supply current over the last 10 us of power-down
let down = (time ge (restart - 10u)) * (time le (restart - 0.5u))
let down_vref_mv = 1e3 * vecmax(abs(v(vref)) * down)
let down_idd_ua = -1e6 * mean(i(vsupply) * down) / mean(down)

* Restart, judged like the first enable over the 60 us after EN rises again
let again = time ge restart
let restart_tail = time ge (stop - 5u)
let restart_final = mean(v(vref) * restart_tail) / mean(restart_tail)
let restart_outside = again * (abs(v(vref) - restart_final) gt (0.01 * restart_final))
let restart_settle_us = 1e6 * (vecmax(time * restart_outside) - restart)
if abs(restart_final - nominal) > 0.1 * nominal
  let restart_settle_us = 1e6 * (stop - restart)
end
let restart_final_pct = 100 * restart_final / nominal
let restart_peak_pct = 100 * (vecmax(v(vref) * again) - restart_final) / restart_final
let restart_release_ua = 1e6 * mean(i(vstartup_ground) * restart_tail) / mean(restart_tail)

print settle_us final_pct peak_pct off_vref_mv off_idd_ua off_kick bias_settle_us gate_settle_us release_ua idd_ua
print down_vref_mv down_idd_ua restart_settle_us restart_final_pct restart_peak_pct restart_release_ua
.endc

.end
