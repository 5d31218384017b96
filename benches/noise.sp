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

* The restore stack's 27 inner nodes share VDD evenly; without these values Newton failed on
* them at the slow corner and -20 C.
.nodeset v(xdut.node_a)=0.655 v(xdut.node_b)=0.655 v(xdut.mirror_gate)={vdd-0.437}
+ v(xdut.bias_n)=0.311 v(xdut.bias_p)={vdd-0.45} v(xdut.string_top)=0.8 v(xdut.xcore.q2_base)=0.567
+ v(xdut.pair_a)={vdd-0.447} v(xdut.pair_b)={vdd-0.447} v(xdut.xota.miller)={vdd-0.447}
+ v(xdut.tail)=0.237 v(xdut.xstartup.kick)=0.016
+ v(xdut.xstartup.restore_1)={vdd*1/28} v(xdut.xstartup.restore_2)={vdd*2/28} v(xdut.xstartup.restore_3)={vdd*3/28} v(xdut.xstartup.restore_4)={vdd*4/28} v(xdut.xstartup.restore_5)={vdd*5/28}
+ v(xdut.xstartup.restore_6)={vdd*6/28} v(xdut.xstartup.restore_7)={vdd*7/28} v(xdut.xstartup.restore_8)={vdd*8/28} v(xdut.xstartup.restore_9)={vdd*9/28} v(xdut.xstartup.restore_10)={vdd*10/28}
+ v(xdut.xstartup.restore_11)={vdd*11/28} v(xdut.xstartup.restore_12)={vdd*12/28} v(xdut.xstartup.restore_13)={vdd*13/28} v(xdut.xstartup.restore_14)={vdd*14/28} v(xdut.xstartup.restore_15)={vdd*15/28}
+ v(xdut.xstartup.restore_16)={vdd*16/28} v(xdut.xstartup.restore_17)={vdd*17/28} v(xdut.xstartup.restore_18)={vdd*18/28} v(xdut.xstartup.restore_19)={vdd*19/28} v(xdut.xstartup.restore_20)={vdd*20/28}
+ v(xdut.xstartup.restore_21)={vdd*21/28} v(xdut.xstartup.restore_22)={vdd*22/28} v(xdut.xstartup.restore_23)={vdd*23/28} v(xdut.xstartup.restore_24)={vdd*24/28} v(xdut.xstartup.restore_25)={vdd*25/28}
+ v(xdut.xstartup.restore_26)={vdd*26/28} v(xdut.xstartup.restore_27)={vdd*27/28}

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

* A silent rppd would make the estimate worthless, so the figure fails then
if rppd_noise_ratio < 0.8 or rppd_noise_ratio > 1.25
  echo "rppd thermal noise missing from .noise, output noise not estimated"
  let output_uv = 1e9
end
print rppd_noise_ratio output_uv
.endc
.end
