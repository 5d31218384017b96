* midrail: supply current with one input held at half the supply
.include reuvref_probed.spice
.include load.spice
.param vdd=1.2 range=0 pin=0
.csparam supply_v={vdd} pin_mode={pin} range_level={range}

* Each pin sits at its level through 1 kOhm from the supply ramp (10 us through 1 Ohm) and
* one of them moves to VDD/2 at 30 us with a 100 ns edge, so its decoded level is the one
* it had before:
*   pin 0  EN from low, the reference stays off
*   pin 1  EN from high, the reference keeps running
*   pin 2  RANGE from low with EN high
*   pin 3  RANGE from high with EN high
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
ven en_drive 0 pwl(0 0 10u {pin == 0 ? 0 : vdd} 30u {pin == 0 ? 0 : vdd} 30.1u {pin < 2 ? vdd/2 : vdd})
ren en_drive en 1k
vrange range_drive 0 pwl(0 0 10u {pin == 2 ? 0 : (pin == 3 ? vdd : vdd*range)} 30u {pin == 2 ? 0 : (pin == 3 ? vdd : vdd*range)} 30.1u {pin < 2 ? vdd*range : vdd/2})
rrange range_drive range 1k

vstartup_ground startup_ground 0 0
xdut vdd 0 en range vref vdd vdd startup_ground reuvref_probed
xload vref 0 reuvref_load

* the integration settings are those of the enable bench
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12

.control
set num_threads=1
save v(vref) v(xdut.en_p) v(xdut.range_p) i(vsupply)
tran 0.1u 70u
if time[length(time) - 1] < 69.9u
  echo "error: transient stopped early"
  quit 1
end
linearize

* The decoded state at the end must be the one its history gives
let last = length(time) - 1
let vref_end = v(vref)[last]
let en_p_end = v(xdut.en_p)[last]
let range_p_end = v(xdut.range_p)[last]
print vref_end en_p_end range_p_end
if pin_mode = 0
  let expected = (en_p_end lt 0.1 * supply_v) and (vref_end lt 5m)
end
if pin_mode = 1
  let expected = (en_p_end gt 0.9 * supply_v) and (abs(vref_end - 0.5 - 0.3 * range_level) lt 0.05)
end
if pin_mode = 2
  let expected = (en_p_end gt 0.9 * supply_v) and (range_p_end lt 0.1 * supply_v) and (abs(vref_end - 0.5) lt 0.05)
end
if pin_mode = 3
  let expected = (en_p_end gt 0.9 * supply_v) and (range_p_end gt 0.9 * supply_v) and (abs(vref_end - 0.8) lt 0.05)
end
if expected
  echo "final state is the one expected"
else
  echo "error: final state is not the one expected"
  quit 1
end

let window = (time ge 60u) * (time le 70u)
let idd_ua = -1e6 * mean(i(vsupply) * window) / mean(window)
print idd_ua
.endc

.end
