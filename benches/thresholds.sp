* thresholds: input thresholds of EN and RANGE on slow ramps, on the input stages alone
.param vdd=1.2
.csparam supply_v={vdd}

* The thresholds belong to reuvref_control's input stages, so this bench drives that block
* alone, from a steady supply; its outputs carry their wire loads inside the block. With the
* whole circuit, the reference started and stopped at each EN crossing, and ngspice stopped
* there in the start-up cell's saturated sense unit at one to three of the nine points
* (design notes, Input pins).
*
* One pin at a time from 0 to VDD or back over 50 us, each through 1 kOhm: EN up from 20 us
* with RANGE low, RANGE up from 80 us and down from 140 us with EN high, EN down from 200 us
* with RANGE low. Each threshold is read with the other pin static. At 24 mV/us the glitch
* filter's delay on EN falling (about 0.25 us) moves the reading by about 6 mV.
vsupply vdd 0 {vdd}
ven en_drive 0 pwl(0 0 20u 0 70u {vdd} 200u {vdd} 250u 0)
ren en_drive en 1k
vrange range_drive 0 pwl(0 0 80u 0 130u {vdd} 140u {vdd} 190u 0)
rrange range_drive range 1k

xcontrol vdd 0 en range en_p en_n range_p range_n reuvref_control

* the integration settings are those of the enable bench
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12

.control
set num_threads=1
save v(en) v(range) v(en_p) v(range_p) i(vsupply) i(ven) i(vrange)
tran 0.1u 260u
if time[length(time) - 1] < 259.9u
  echo "error: transient stopped early"
  quit 1
end

* Pin voltage where the decoded output crosses half the supply, once each way
meas tran en_rise_v find v(en) when v(en_p) = 'supply_v/2' rise=1
meas tran en_fall_v find v(en) when v(en_p) = 'supply_v/2' fall=1
meas tran range_rise_v find v(range) when v(range_p) = 'supply_v/2' rise=1
meas tran range_fall_v find v(range) when v(range_p) = 'supply_v/2' fall=1
* Current that each pin draws from its driver on the way up, before it reads high: the
* pull-down and the keeper, which holds a pin that reads low
meas tran en_rise_t when v(en_p) = 'supply_v/2' rise=1
meas tran range_rise_t when v(range_p) = 'supply_v/2' rise=1
let en_sink_ua = 1e6 * vecmax(-i(ven) * (time ge 20u) * (time le en_rise_t))
let range_sink_ua = 1e6 * vecmax(-i(vrange) * (time ge 80u) * (time le range_rise_t))
let en_rise_pct = 100 * en_rise_v / supply_v
let en_fall_pct = 100 * en_fall_v / supply_v
let range_rise_pct = 100 * range_rise_v / supply_v
let range_fall_pct = 100 * range_fall_v / supply_v
let en_hysteresis_mv = 1e3 * (en_rise_v - en_fall_v)
let range_hysteresis_mv = 1e3 * (range_rise_v - range_fall_v)
print en_rise_pct en_fall_pct range_rise_pct range_fall_pct en_hysteresis_mv range_hysteresis_mv en_sink_ua range_sink_ua
.endc

.end
