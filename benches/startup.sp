* startup: VREF settling, bias-cell current and start-up release after a 10 us supply ramp
.include reuvref_probed.spice
.include load.spice
.param vdd=1.2 range=1
.csparam nominal={0.5 + 0.3*range}

* Supply ramp through 1 Ohm, EN tied high, RANGE static, both through 1 kOhm
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
ven en_drive 0 pwl(0 0 10u {vdd})
ren en_drive en 1k
vrange range_drive 0 {vdd*range}
rrange range_drive range 1k

* The top level with probe points, so that the bias and start-up cells get their own ammeters.
* The start-up cell is also measured at its ground pin, because a kick left on draws
* its current from mirror_gate and bias_p, not from the cell's own supply pin.
vbias_supply vdd bias_supply 0
vstartup_supply vdd startup_supply 0
vstartup_ground startup_ground 0 0
xdut vdd 0 en range vref bias_supply startup_supply startup_ground reuvref_probed
xload vref 0 reuvref_load

* rshunt (1 pS from every node) holds the extracted core's rppd bodies, nets of their own;
* without it the first operating point, at zero supply, stalled for minutes (singular matrix)
* trtol=1 (from 7): the enable bench stopped at the EN edge with a too-small time step in
* the start-up cell's saturated sense unit, at the slow corner, -20 C; all four transient
* benches take the same integration settings
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12

.control
set num_threads=1
save v(vref) v(vdd) v(xdut.mirror_gate) v(xdut.bias_n) v(xdut.xstartup.kick) i(vbias_supply) i(vstartup_supply) i(vstartup_ground)
tran 50n 60u
if time[length(time) - 1] < 59.9u
  echo "error: transient stopped early"
  quit 1
end
linearize
wrdata startup_vref.data v(vref) v(vdd)
let step = 50n
let stop = 60u
let last = length(time) - 1
let tail = time ge (stop - 5u)
let final = mean(v(vref) * tail) / mean(tail)
let gate_final = mean(v(xdut.mirror_gate) * tail) / mean(tail)

* Settling is the last sample outside the band. A run whose final value is far from
* nominal never settled, so it gets the whole run.
let outside = abs(v(vref) - final) gt (0.01 * final)
let settle_us = 1e6 * vecmax(time * outside)
if abs(final - nominal) > 0.1 * nominal
  let settle_us = 1e6 * stop
end
let final_pct = 100 * final / nominal
let peak_pct = 100 * (vecmax(v(vref)) - final) / final

* Start order: when bias_n (10 mV band) and mirror_gate (1%, at least 10 mV) last leave
* their final values
let bias_final = mean(v(xdut.bias_n) * tail) / mean(tail)
let bias_outside = abs(v(xdut.bias_n) - bias_final) gt 10m
let bias_settle_us = 1e6 * vecmax(time * bias_outside)

let gate_band = 0.01 * gate_final
if gate_band < 10m
  let gate_band = 10m
end
let gate_outside = abs(v(xdut.mirror_gate) - gate_final) gt gate_band
let gate_settle_us = 1e6 * vecmax(time * gate_outside)

let bias_ua = 1e6 * i(vbias_supply)[floor(20u / step)]
let release_ua = 1e6 * mean(i(vstartup_ground) * tail) / mean(tail)
let release_supply_ua = 1e6 * mean(i(vstartup_supply) * tail) / mean(tail)
let kick_final = v(xdut.xstartup.kick)[last]

print settle_us final_pct peak_pct bias_ua release_ua release_supply_ua bias_settle_us gate_settle_us kick_final
.endc

.end
