* glitch: VREF after a low pulse on EN while the reference runs
.include reuvref_probed.spice
.include load.spice
.param vdd=1.2 range=1 width=50
.csparam nominal={0.5 + 0.3*range} supply_v={vdd}
.csparam low=30u high={30u + width*1n} stop=60u

* Supply ramp through 1 Ohm with EN following it, 20 us of running (the ramp start-up settles
* within 17 us at every corner), then EN low for width
* (ns, between the midpoints of 2 ns edges) through 1 kOhm. RANGE static.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
ven en_drive 0 pwl(0 0 10u {vdd} 29.999u {vdd} 30.001u 0 {30u + width*1n - 1n} 0 {30u + width*1n + 1n} {vdd})
ren en_drive en 1k
vrange range_drive 0 {vdd*range}
rrange range_drive range 1k

vstartup_ground startup_ground 0 0
xdut vdd 0 en range vref vdd vdd startup_ground reuvref_probed
xload vref 0 reuvref_load

* rshunt (1 pS from every node) holds the extracted core's rppd bodies, nets of their own;
* the integration settings are those of the enable bench
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12

.control
set num_threads=1
save v(vref) v(xdut.en_p)
tran 50n 60u
if time[length(time) - 1] < 59.9u
  echo "error: transient stopped early"
  quit 1
end

* en_p low at any time after the pulse starts means the reference powered down. Read on the
* raw points, because linearize could step over a short dip, and carried across it in a
* variable, because linearize starts a new plot.
meas tran en_lowest min v(xdut.en_p) from=30u to=60u
let dipped = en_lowest lt (0.5 * supply_v)
set dipped_flag = "$&dipped"
linearize
let tripped = $dipped_flag

* Running value over the 5 us before the pulse, and the final value over the last 5 us
let before_window = (time ge (low - 5u)) * (time lt low)
let before = mean(v(vref) * before_window) / mean(before_window)
let tail = time ge (stop - 5u)
let final = mean(v(vref) * tail) / mean(tail)
if abs(before - nominal) > 0.1 * nominal
  echo "error: the reference was not running before the pulse"
  quit 1
end

* Largest excursion from the running value after the pulse starts, either way
let after = time ge low
let deviation_pct = 100 * vecmax(abs(v(vref) - before) * after) / before

* Settling counted from the end of the pulse. A run whose final value is far from nominal
* never settled, so it gets the whole time after the pulse.
let restart = time ge high
let outside = restart * (abs(v(vref) - final) gt (0.01 * final))
let settle_us = 1e6 * (vecmax(time * outside) - high)
if settle_us < 0
  let settle_us = 0
end
if abs(final - nominal) > 0.1 * nominal
  let settle_us = 1e6 * (stop - high)
end
let final_pct = 100 * final / nominal
let peak_pct = 100 * (vecmax(v(vref) * after) - final) / final

print deviation_pct tripped settle_us final_pct peak_pct
.endc

.end
