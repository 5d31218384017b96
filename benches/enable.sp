* enable: power-down state and VREF settling after EN rises, supply steady
.include reuvref_probed.spice
.include load.spice
.param vdd=1.2 range=1
.csparam nominal={0.5 + 0.3*range}
.csparam edge=30u

* Supply ramp through 1 Ohm, then steady. EN held low for 20 us of steady supply,
* then a 100 ns edge through 1 kOhm. RANGE static.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
ven en_drive 0 pwl(0 0 30u 0 30.1u {vdd})
ren en_drive en 1k
vrange range_drive 0 {vdd*range}
rrange range_drive range 1k

* The top level with probe points, for the start-up cell's ammeter at its ground pin
vstartup_ground startup_ground 0 0
xdut vdd 0 en range vref vdd vdd startup_ground reuvref_probed
xload vref 0 reuvref_load

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vref) v(xdut.mirror_gate) v(xdut.xstartup.kick) i(vsupply) i(vstartup_ground)
tran 50n 90u
linearize
let stop = 90u
let last = length(time) - 1
let tail = time ge (stop - 5u)
let final = mean(v(vref) * tail) / mean(tail)

* Power-down window, the last 10 us before the edge with the supply steady
let off = (time ge (edge - 10u)) * (time le (edge - 0.5u))
let off_vref_mv = 1e3 * vecmax(abs(v(vref)) * off)
let off_idd_ua = -1e6 * mean(i(vsupply) * off) / mean(off)
let off_kick = mean(v(xdut.xstartup.kick) * off) / mean(off)

* Settling is counted from the edge. A run whose final value is far from nominal
* never settled, so it gets the whole run after the edge.
let outside = abs(v(vref) - final) gt (0.01 * final)
let settle_us = 1e6 * (vecmax(time * outside) - edge)
if abs(final - nominal) > 0.1 * nominal
  let settle_us = 1e6 * (stop - edge)
end
let final_pct = 100 * final / nominal

let gate_final = mean(v(xdut.mirror_gate) * tail) / mean(tail)
let gate_band = 0.01 * gate_final
if gate_band < 10m
  let gate_band = 10m
end
let gate_outside = abs(v(xdut.mirror_gate) - gate_final) gt gate_band
let gate_settle_us = 1e6 * (vecmax(time * gate_outside) - edge)

let release_ua = 1e6 * mean(i(vstartup_ground) * tail) / mean(tail)
let idd_ua = -1e6 * mean(i(vsupply) * tail) / mean(tail)

print settle_us final_pct off_vref_mv off_idd_ua off_kick gate_settle_us release_ua idd_ua
.endc

.end
