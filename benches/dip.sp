* dip: VREF after a supply dip from the running state and back
.include reuvref_probed.spice
.include load.spice
.param vdd=1.2 range=1 depth=0
.csparam nominal={0.5 + 0.3*range}
.csparam fall=30u back=36u

* Supply through 1 Ohm: a 10 us ramp with EN tied high, 20 us of running (the ramp start-up
* settles within 17 us at every corner), then 1 us down to
* depth (volts), 5 us there and 1 us back to vdd. EN follows the supply, RANGE is static,
* both through 1 kOhm.
vsupply supply 0 pwl(0 0 10u {vdd} 30u {vdd} 31u {depth} 36u {depth} 37u {vdd})
rsupply supply vdd 1
ven en_drive 0 pwl(0 0 10u {vdd} 30u {vdd} 31u {depth} 36u {depth} 37u {vdd})
ren en_drive en 1k
vrange range_drive 0 {vdd*range}
rrange range_drive range 1k

vbias_supply vdd bias_supply 0
vstartup_ground startup_ground 0 0
xdut vdd 0 en range vref bias_supply vdd startup_ground reuvref_probed
xload vref 0 reuvref_load

* rshunt (1 pS from every node) holds the extracted core's rppd bodies, nets of their own;
* without it the first operating point, at zero supply, stalled for minutes (singular matrix)
* trtol=1 (from 7): the enable bench stopped at the EN edge with a too-small time step in
* the start-up cell's saturated sense unit, at the slow corner, -20 C; all four transient
* benches take the same integration settings
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12

.control
set num_threads=1
save v(vref) v(xdut.mirror_gate) v(xdut.bias_n) v(xdut.xstartup.kick) i(vbias_supply) i(vstartup_ground)
tran 50n 75u
if time[length(time) - 1] < 74.9u
  echo "error: transient stopped early"
  quit 1
end
linearize
let stop = 75u
let tail = time ge (stop - 5u)
let final = mean(v(vref) * tail) / mean(tail)

* Running state before the dip, over the 5 us before the supply falls
let before = (time ge (fall - 5u)) * (time lt fall)
let before_pct = 100 * (mean(v(vref) * before) / mean(before)) / nominal

* Lowest bias cell current at the bottom of the dip, which tells whether it survived
let bottom = (time ge (fall + 1u)) * (time le back)
let bias_low_ua = 1e6 * vecmin(i(vbias_supply) * bottom + 1 - bottom)

* Settling is counted from the start of the return edge. A run whose final value is far
* from nominal never settled, so it gets the whole time after the return.
let after = time ge back
let outside = after * (abs(v(vref) - final) gt (0.01 * final))
let settle_us = 1e6 * (vecmax(time * outside) - back)
if settle_us < 0
  let settle_us = 0
end
if abs(final - nominal) > 0.1 * nominal
  let settle_us = 1e6 * (stop - back)
end
let final_pct = 100 * final / nominal
let peak_pct = 100 * (vecmax(v(vref) * (time ge fall)) - final) / final

* Start order after the return: when bias_n (10 mV band) and mirror_gate (1%, at least
* 10 mV) last leave their final values
let bias_final = mean(v(xdut.bias_n) * tail) / mean(tail)
let bias_outside = after * (abs(v(xdut.bias_n) - bias_final) gt 10m)
let bias_settle_us = 1e6 * (vecmax(time * bias_outside) - back)
if bias_settle_us < 0
  let bias_settle_us = 0
end
let gate_final = mean(v(xdut.mirror_gate) * tail) / mean(tail)
let gate_band = 0.01 * gate_final
if gate_band < 10m
  let gate_band = 10m
end
let gate_outside = after * (abs(v(xdut.mirror_gate) - gate_final) gt gate_band)
let gate_settle_us = 1e6 * (vecmax(time * gate_outside) - back)
if gate_settle_us < 0
  let gate_settle_us = 0
end

let release_ua = 1e6 * mean(i(vstartup_ground) * tail) / mean(tail)

print before_pct bias_low_ua settle_us final_pct peak_pct bias_settle_us gate_settle_us release_ua
.endc

.end
