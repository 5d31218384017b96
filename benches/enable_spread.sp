* enable_spread: the enable edge at steady supply, for mismatch samples
.include ../spice/reuvref.spice
.include load.spice
.param vdd=1.08 range=1
.csparam nominal={0.5 + 0.3*range}
.csparam edge=30u stop=80u

* Supply ramp through 1 Ohm with EN low, then 20 us of steady supply before EN rises with a
* 1 ns edge through 1 kOhm. RANGE static.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
ven en_drive 0 pwl(0 0 30u 0 30.001u {vdd})
ren en_drive en 1k
vrange range_drive 0 {vdd*range}
rrange range_drive range 1k

xdut vdd 0 en range vref reuvref
xload vref 0 reuvref_load

* Integration settings of the other transient benches
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12

.control
set num_threads=1
save v(vref) v(xdut.node_a) v(xdut.node_b) v(xdut.xstartup.kick)
tran 50n 80u
if time[length(time) - 1] < 79.9u
  echo "error: transient stopped early"
  quit 1
end
linearize

* Final value over the last 5 us. Settling is counted from the edge, and a run whose final
* value is far from nominal never settled, so it gets the whole time after the edge.
let tail = time ge (stop - 5u)
let final = mean(v(vref) * tail) / mean(tail)
let window = time ge edge
let outside = window * (abs(v(vref) - final) gt (0.01 * final))
let settle_us = 1e6 * (vecmax(time * outside) - edge)
if abs(final - nominal) > 0.1 * nominal
  let settle_us = 1e6 * (stop - edge)
end
let final_pct = 100 * final / nominal
let peak_pct = 100 * (vecmax(v(vref) * window) - final) / final

* State at the end, to tell a stuck sample from a slow one
let kick_end = mean(v(xdut.xstartup.kick) * tail) / mean(tail)
let node_a_end = mean(v(xdut.node_a) * tail) / mean(tail)
let split_mv = 1e3 * mean((v(xdut.node_a) - v(xdut.node_b)) * tail) / mean(tail)

print settle_us final_pct peak_pct kick_end node_a_end split_mv
.endc

.end
