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

.include running_state.spice

* rshunt (1 pS from every node) keeps the operating point from going singular on the floating
* release node of the start-up cell. KLU is left off: it breaks .noise.
.option rshunt=1e12

.control
op
let vref_op = v(vref)
let check_ohm = v(check)/100n
print vref_op check_ohm

* Plots in order: op1, then noise1/noise2 (output), noise3/noise4 (rppd unit),
* noise5/noise6 (ideal resistor); every figure below names its plot.
* Each noise analysis repeats the operating point, from a reset circuit as the first
reset
noise v(vref) vsupply dec 10 10 100k
reset
noise v(check) vsupply lin 2 1k 1.001k
reset
noise v(reference) vsupply lin 2 1k 1.001k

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
