* noise: integrated output noise from 10 Hz to 100 kHz, estimated from .noise
.include ../spice/reuvref.spice
.include load.spice
.param vdd=1.2 range=1
.csparam nominal={0.5 + 0.3*range}
.csparam supply_v={vdd}

vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1
ven en_drive 0 dc {vdd}
ren en_drive en 1k
vrange range_drive 0 {vdd*range}
rrange range_drive range 1k

xdut vdd 0 en range vref reuvref
xload vref 0 reuvref_load

* Noise check: one rppd unit against an ideal 1 kOhm, each fed by 100 nA, so that
* both densities squared over resistance must give the same 4kT
icheck 0 check 100n
xcheck check 0 0 rppd w=1u l=5u
ireference 0 reference 100n
rreference reference 0 1k

.include running_state.spice

* rshunt (1 pS from every node) holds the extracted core's rppd bodies, nets of their own
* behind 1e15 Ohm, and the kick node. KLU is left off because it breaks .noise.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
* Newton from the start values, then a transient start-up (20 us ramp, 100 us) with gmin and
* source stepping off, as in the psrr bench.
* Each noise analysis repeats the operating point the same way and is checked after it.
optran 1 0 0 100n 100u 20u
op
let vref_op = v(vref)
let string_top_op = v(xdut.string_top)
let offset_mv = 1000 * (v(xdut.node_a) - v(xdut.node_b))
let gate_headroom = supply_v - v(xdut.mirror_gate)
let cascode_gate_v = v(xdut.cascode_gate)
let equaliser_mv = 1000 * (v(xdut.drain_b) - v(xdut.string_top))
let kick_op = v(xdut.xstartup.kick)
print vref_op string_top_op offset_mv gate_headroom cascode_gate_v equaliser_mv kick_op
let running = (vref_op gt 0.9 * nominal) and (string_top_op gt 0.7) and (abs(offset_mv) lt 5)
let running = running and (gate_headroom gt 0.25) and (cascode_gate_v gt 0.02)
let running = running and (cascode_gate_v lt supply_v - 0.3) and (abs(equaliser_mv) lt 20)
let running = running and (kick_op lt 0.2)
if running > 0.5
  echo "operating point is the running state"
else
  echo "error: operating point is not the running state"
  quit 1
end
let check_ohm = v(check)/100n
print check_ohm

* Plots in order: op1, then noise1/noise2 (output), noise3/noise4 (rppd unit),
* noise5/noise6 (ideal resistor); every figure below names its plot.
noise v(vref) vsupply dec 10 10 100k
let m3_ua = 1e6*@n.xdut.xmirror.xm3_1.nsg13_lv_pmos[ids]
print m3_ua
if m3_ua > 1
  echo "noise operating point is the running state"
else
  echo "error: the noise operating point is not the running state"
  quit 1
end
noise v(check) vsupply lin 2 1k 1.001k
let m3_ua = 1e6*@n.xdut.xmirror.xm3_1.nsg13_lv_pmos[ids]
print m3_ua
if m3_ua > 1
  echo "noise operating point is the running state"
else
  echo "error: the noise operating point is not the running state"
  quit 1
end
noise v(reference) vsupply lin 2 1k 1.001k
let m3_ua = 1e6*@n.xdut.xmirror.xm3_1.nsg13_lv_pmos[ids]
print m3_ua
if m3_ua > 1
  echo "noise operating point is the running state"
else
  echo "error: the noise operating point is not the running state"
  quit 1
end

* rppd against the ideal resistor at 1 kHz: densities squared over resistance give 4kT each
let rppd_noise_ratio = (noise3.onoise_spectrum[0]^2/op1.check_ohm)/(noise5.onoise_spectrum[0]^2/1000)
let output_uv = 1e6*noise2.onoise_total

print rppd_noise_ratio
* A silent rppd would make the estimate worthless, so the bench stops with an error then
if rppd_noise_ratio < 0.8 or rppd_noise_ratio > 1.25
  echo "error: rppd thermal noise missing from .noise, output noise not estimated"
  quit 1
end
print output_uv
.endc
.end
