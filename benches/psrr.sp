* psrr: supply rejection of VREF from 0.1 Hz to 10 kHz
.include ../spice/reuvref.spice
.include load.spice
.param vdd=1.2 range=1
.csparam nominal={0.5 + 0.3*range}

* Supply ramp through 1 Ohm, EN tied high, RANGE static, both through 1 kOhm.
* The dc values set the operating point, because a pwl source alone would give it at t = 0.
vsupply supply 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
rsupply supply vdd 1
ven en_drive 0 dc {vdd} pwl(0 0 10u {vdd})
ren en_drive en 1k
vrange range_drive 0 {vdd*range}
rrange range_drive range 1k

xdut vdd 0 en range vref reuvref
xload vref 0 reuvref_load

.include running_state.spice

* rshunt (1 pS from every node) lets the operating point converge on the floating release
* node of the start-up cell and the inner nodes of rppd.
.option method=gear reltol=1e-4 rshunt=1e12

.control
op
let vref_op = v(vref)
print vref_op
* A zero-state operating point would reject the supply perfectly, so stop with an error.
* The test is written so that a NaN from a failed operating point also stops.
if vref_op > 0.5 * nominal
  echo "operating point is the running state"
else
  echo "error: operating point is not the running state"
  quit 1
end

* ac repeats the operating point; from a reset circuit it is found as above
reset
ac dec 20 0.1 10k
* and is checked again: a dead mirror would reject the supply perfectly
let m3_ua = 1e6*@n.xdut.xmirror.xm3_1.nsg13_lv_pmos[ids]
print m3_ua
if m3_ua > 1
  echo "ac operating point is the running state"
else
  echo "error: the ac operating point is not the running state"
  quit 1
end
let rejection = db(v(vdd) / v(vref))
meas ac worst_db min rejection
let dc_db = rejection[0]
let high_db = rejection[length(rejection) - 1]
print dc_db high_db
.endc

.end
