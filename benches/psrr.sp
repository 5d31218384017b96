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

* Running state
* The restore stack's 27 inner nodes share VDD evenly; without these values Newton failed on
* them at the slow corner and -20 C.
.nodeset v(xdut.node_a)=0.65 v(xdut.node_b)=0.65 v(xdut.xcore.q2_base)=0.55
+ v(xdut.string_top)=0.8 v(xdut.mirror_gate)={vdd - 0.5}
+ v(xdut.pair_a)={vdd - 0.5} v(xdut.pair_b)={vdd - 0.5} v(xdut.tail)=0.15
+ v(xdut.bias_n)=0.35 v(xdut.bias_p)={vdd - 0.5} v(xdut.xstartup.kick)=0.01
+ v(xdut.xstartup.restore_1)={vdd*1/28} v(xdut.xstartup.restore_2)={vdd*2/28} v(xdut.xstartup.restore_3)={vdd*3/28} v(xdut.xstartup.restore_4)={vdd*4/28} v(xdut.xstartup.restore_5)={vdd*5/28}
+ v(xdut.xstartup.restore_6)={vdd*6/28} v(xdut.xstartup.restore_7)={vdd*7/28} v(xdut.xstartup.restore_8)={vdd*8/28} v(xdut.xstartup.restore_9)={vdd*9/28} v(xdut.xstartup.restore_10)={vdd*10/28}
+ v(xdut.xstartup.restore_11)={vdd*11/28} v(xdut.xstartup.restore_12)={vdd*12/28} v(xdut.xstartup.restore_13)={vdd*13/28} v(xdut.xstartup.restore_14)={vdd*14/28} v(xdut.xstartup.restore_15)={vdd*15/28}
+ v(xdut.xstartup.restore_16)={vdd*16/28} v(xdut.xstartup.restore_17)={vdd*17/28} v(xdut.xstartup.restore_18)={vdd*18/28} v(xdut.xstartup.restore_19)={vdd*19/28} v(xdut.xstartup.restore_20)={vdd*20/28}
+ v(xdut.xstartup.restore_21)={vdd*21/28} v(xdut.xstartup.restore_22)={vdd*22/28} v(xdut.xstartup.restore_23)={vdd*23/28} v(xdut.xstartup.restore_24)={vdd*24/28} v(xdut.xstartup.restore_25)={vdd*25/28}
+ v(xdut.xstartup.restore_26)={vdd*26/28} v(xdut.xstartup.restore_27)={vdd*27/28}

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
