* noise: integrated output noise from 10 Hz to 100 kHz, estimated from .noise
.include ../spice/reuvref.spice
.include load.spice
.param vdd=1.2 range=1

vsupply supply 0 {vdd} ac 1
rsupply supply vdd 1
ven en_drive 0 {vdd}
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

.nodeset v(xdut.node_a)=0.655 v(xdut.node_b)=0.655 v(xdut.mirror_gate)={vdd-0.437}
+ v(xdut.bias_n)=0.311 v(xdut.bias_p)={vdd-0.45} v(xdut.string_top)=0.8 v(xdut.xcore.q2_base)=0.567
+ v(xdut.pair_a)={vdd-0.447} v(xdut.pair_b)={vdd-0.447} v(xdut.xota.miller)={vdd-0.447}
+ v(xdut.tail)=0.237 v(xdut.xstartup.kick)=0.016

.control
op
let vref_op = v(vref)
let check_ohm = v(check)/100n
print vref_op check_ohm

* Plots in order: op1, then noise1/noise2 (output), noise3/noise4 (rppd unit),
* noise5/noise6 (ideal resistor); every figure below names its plot.
noise v(vref) vsupply dec 10 10 100k
noise v(check) vsupply lin 2 1k 1.001k
noise v(reference) vsupply lin 2 1k 1.001k

* rppd against the ideal resistor at 1 kHz: densities squared over resistance give 4kT each
let rppd_noise_ratio = (noise3.onoise_spectrum[0]^2/op1.check_ohm)/(noise5.onoise_spectrum[0]^2/1000)
let output_uv = 1e6*noise2.onoise_total

* A silent rppd would make the estimate worthless, so the figure fails then
if rppd_noise_ratio < 0.8 or rppd_noise_ratio > 1.25
  echo "rppd thermal noise missing from .noise, output noise not estimated"
  let output_uv = 1e9
end
print rppd_noise_ratio output_uv
.endc
.end
