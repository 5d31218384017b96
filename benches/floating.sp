* floating: power-down with EN left open
.include reuvref_probed.spice
.include load.spice
.param vdd=1.2 range=1

* Supply ramp through 1 Ohm and RANGE through 1 kOhm. EN has no source at all, so it sits
* on the input stage's pull-down and the gate capacitance.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vrange range_drive 0 pwl(0 0 10u {vdd*range})
rrange range_drive range 1k

vstartup_ground startup_ground 0 0
xdut vdd 0 en range vref vdd vdd startup_ground reuvref_probed
xload vref 0 reuvref_load

* the integration settings are those of the enable bench
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12

.control
set num_threads=1
save v(vref) v(en) v(xdut.en_p) i(vsupply)
tran 50n 60u
if time[length(time) - 1] < 59.9u
  echo "error: transient stopped early"
  quit 1
end
linearize

* The last 10 us, as in the power-down rows of the enable bench
let window = (time ge 49.5u) * (time le 59.5u)
let vref_mv = 1e3 * vecmax(abs(v(vref)) * window)
let idd_ua = -1e6 * mean(i(vsupply) * window) / mean(window)
let en_mv = 1e3 * vecmax(v(en) * window)
let en_p_mv = 1e3 * vecmax(v(xdut.en_p) * (time ge 10u))
print vref_mv idd_ua en_mv en_p_mv
.endc

.end
