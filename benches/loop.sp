* loop: phase margin of the core loop at mirror_gate, Tian's two-injection method
.include load.spice
.param vdd=1.2 range=1
.csparam nominal={0.5 + 0.3*range}

* Supply through 1 Ohm, EN tied high, RANGE static, both through 1 kOhm.
* The dc values set the operating point, because a pwl source alone would give it at t = 0.
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 1
ven en_drive 0 dc {vdd} pwl(0 0 10u {vdd})
ren en_drive en 1k
vrange range_drive 0 {vdd*range}
rrange range_drive range 1k

* Top level as in spice/reuvref.spice, except that the OTA drives ota_out
xcontrol vdd 0 en range en_p en_n range_p range_n reuvref_control
xbias vdd 0 en_p en_n bias_n bias_p reuvref_bias
xstartup vdd 0 en_p node_a bias_n mirror_gate bias_p pair_a reuvref_startup
xmirror vdd mirror_gate node_a node_b string_top en_p reuvref_mirror
xcore node_a node_b string_top string_tap pair_a pair_b tail 0 reuvref_core
xota vdd 0 pair_a pair_b tail bias_n ota_out reuvref_ota
xselect vdd 0 range_p range_n string_top string_tap vref reuvref_select
xload vref 0 reuvref_load

* Loop break: series voltage probe from ota_out to mirror_gate, shunt current probe into mirror_gate
vprobe ota_out mirror_gate dc 0 ac 0
iprobe 0 mirror_gate dc 0 ac 0

* The restore stack's 27 inner nodes share VDD evenly; without these values Newton failed on
* them at the slow corner and -20 C.
.nodeset v(node_a)=0.655 v(node_b)=0.655 v(mirror_gate)={vdd-0.437} v(ota_out)={vdd-0.437}
+ v(bias_n)=0.311 v(bias_p)={vdd-0.45} v(string_top)=0.8 v(xcore.q2_base)=0.567
+ v(pair_a)={vdd-0.447} v(pair_b)={vdd-0.447} v(xota.miller)={vdd-0.447}
+ v(tail)=0.237 v(xstartup.kick)=0.016
+ v(xstartup.restore_1)={vdd*1/28} v(xstartup.restore_2)={vdd*2/28} v(xstartup.restore_3)={vdd*3/28} v(xstartup.restore_4)={vdd*4/28} v(xstartup.restore_5)={vdd*5/28}
+ v(xstartup.restore_6)={vdd*6/28} v(xstartup.restore_7)={vdd*7/28} v(xstartup.restore_8)={vdd*8/28} v(xstartup.restore_9)={vdd*9/28} v(xstartup.restore_10)={vdd*10/28}
+ v(xstartup.restore_11)={vdd*11/28} v(xstartup.restore_12)={vdd*12/28} v(xstartup.restore_13)={vdd*13/28} v(xstartup.restore_14)={vdd*14/28} v(xstartup.restore_15)={vdd*15/28}
+ v(xstartup.restore_16)={vdd*16/28} v(xstartup.restore_17)={vdd*17/28} v(xstartup.restore_18)={vdd*18/28} v(xstartup.restore_19)={vdd*19/28} v(xstartup.restore_20)={vdd*20/28}
+ v(xstartup.restore_21)={vdd*21/28} v(xstartup.restore_22)={vdd*22/28} v(xstartup.restore_23)={vdd*23/28} v(xstartup.restore_24)={vdd*24/28} v(xstartup.restore_25)={vdd*25/28}
+ v(xstartup.restore_26)={vdd*26/28} v(xstartup.restore_27)={vdd*27/28}

* rshunt (1 pS from every node) keeps the repeated operating points of the two ac runs from
* failing on the floating inner nodes of rppd and on the kick node. KLU failed at the slow
* corner and -20 C where Sparse converges.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(ota_out) v(mirror_gate) i(vprobe) v(vref)
* The running state is chosen by .nodeset (values near the typical operating point) and
* checked below; from all zeros Newton failed at some temperatures.
let vref_op = 0
op
let vref_op = v(vref)
print vref_op
* A zero-state operating point has no loop to measure, so stop with an error.
if vref_op < 0.5 * nominal
  echo "error: operating point is not the running state"
  quit 1
end

* Each analysis starts from a reset circuit: the operating point that ac repeats fell to the
* zero state after an earlier one (slow corner, -20 C), and after reset it is found as above.
* Voltage injection: tv = -v(ota_out)/v(mirror_gate)
reset
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1 1g
let tv = -ac1.v(ota_out) / ac1.v(mirror_gate)

* Current injection: the probe carries the OTA's current, iprobe adds to it toward the mirror
reset
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g
let ti = -ac2.i(vprobe) / (ac2.i(vprobe) + 1)
* The operating point of the last ac run, checked as the first one was
let m3_ua = 1e6*@n.xmirror.xm3_1.nsg13_lv_pmos[ids]
print m3_ua
if m3_ua > 1
  echo "ac operating point is the running state"
else
  echo "error: the ac operating point is not the running state"
  quit 1
end

* Middlebrook's combination of the two
setplot ac2
let tloop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain_db = db(tloop)
let phase_deg = 180 / pi * cph(tloop)
let lf_gain_db = gain_db[0]
let lf_real = real(tloop[0])
print lf_gain_db

* Positive feedback at low frequency, or no fall through 0 dB, leaves the failing default.
* The crossing is found by hand because a failed meas would void the run.
let phase_margin_deg = -180
let unity_hz = 0
let count = length(gain_db)
let k = 1
let found = 0
while k < count
  if found = 0
    if gain_db[k] < 0
      let above = gain_db[k - 1]
      let below = gain_db[k]
      let share = above / (above - below)
      let unity_hz = real(frequency[k - 1]) * (real(frequency[k]) / real(frequency[k - 1])) ^ share
      let phase_unity = phase_deg[k - 1] + share * (phase_deg[k] - phase_deg[k - 1])
      let found = 1
    end
  end
  let k = k + 1
end
if lf_real > 0
  if lf_gain_db > 0
    if found = 1
      let phase_margin_deg = 180 + phase_unity
    end
  end
end
print unity_hz
print phase_margin_deg
.endc
.end
