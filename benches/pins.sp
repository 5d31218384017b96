* pins: EN and RANGE held high through 1 kOhm against their pull-downs
.include reuvref_probed.spice
.include load.spice
.param vdd=1.08
.csparam supply_v={vdd}

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
ven en_drive 0 pwl(0 0 10u {vdd})
ren en_drive en 1k
vrange range_drive 0 pwl(0 0 10u {vdd})
rrange range_drive range 1k

vstartup_ground startup_ground 0 0
xdut vdd 0 en range vref vdd vdd startup_ground reuvref_probed
xload vref 0 reuvref_load

* the integration settings are those of the enable bench
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12

.control
set num_threads=1
save v(en) v(range) v(xdut.en_p) v(xdut.range_p) i(ven) i(vrange)
tran 0.1u 40u
if time[length(time) - 1] < 39.9u
  echo "error: transient stopped early"
  quit 1
end
linearize

* Over the last 10 us: the lower of the two decoded levels, the pins' voltages and the
* current each pin draws from its driver
let window = (time ge 30u) * (time le 40u)
let en_p_pct = 100 * vecmin(v(xdut.en_p) * window + supply_v * (1 - window)) / supply_v
let range_p_pct = 100 * vecmin(v(xdut.range_p) * window + supply_v * (1 - window)) / supply_v
let high_pct = en_p_pct
if range_p_pct < high_pct
  let high_pct = range_p_pct
end
let en_pin_v = mean(v(en) * window) / mean(window)
let range_pin_v = mean(v(range) * window) / mean(window)
let en_pull_na = -1e9 * mean(i(ven) * window) / mean(window)
let range_pull_na = -1e9 * mean(i(vrange) * window) / mean(window)
print high_pct en_pin_v range_pin_v en_pull_na range_pull_na
.endc

.end
