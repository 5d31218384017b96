* Running state of the reference instance xdut, for the benches that start from an operating
* point (drift, mismatch, noise, psrr, loop). Values near the typical operating point at
* 1.2 V; the restore stack's 27 inner nodes share VDD evenly. Without these values Newton
* failed on the stack at the slow corner and -20 C, or found the zero state.
.nodeset v(xdut.node_a)=0.655 v(xdut.node_b)=0.655 v(xdut.mirror_gate)={vdd-0.437}
+ v(xdut.bias_n)=0.273 v(xdut.bias_p)={vdd-0.432} v(xdut.string_top)=0.8 v(xdut.xcore.q2_base)=0.564
+ v(xdut.pair_a)={vdd-0.406} v(xdut.pair_b)={vdd-0.406} v(xdut.xota.miller)={vdd-0.406}
+ v(xdut.tail)=0.294 v(xdut.xstartup.kick)=0.018
+ v(xdut.bias_cascode)=0.578 v(xdut.xbias.wide)=0.278 v(xdut.xbias.stack)=0.273 v(xdut.xota.sink)=0.278
+ v(xdut.cascode_gate)=0.294 v(xdut.drain_b)=0.803 v(xdut.xmirror.drain_a)=0.803
+ v(xdut.xequaliser.equaliser_tail)=0.52 v(xdut.xequaliser.sense_b)={vdd-0.43}
+ v(xdut.xequaliser.sense_top)={vdd-0.43} v(xdut.xequaliser.turn)=0.248
+ v(xdut.xstartup.restore_1)={vdd*1/28} v(xdut.xstartup.restore_2)={vdd*2/28} v(xdut.xstartup.restore_3)={vdd*3/28} v(xdut.xstartup.restore_4)={vdd*4/28} v(xdut.xstartup.restore_5)={vdd*5/28}
+ v(xdut.xstartup.restore_6)={vdd*6/28} v(xdut.xstartup.restore_7)={vdd*7/28} v(xdut.xstartup.restore_8)={vdd*8/28} v(xdut.xstartup.restore_9)={vdd*9/28} v(xdut.xstartup.restore_10)={vdd*10/28}
+ v(xdut.xstartup.restore_11)={vdd*11/28} v(xdut.xstartup.restore_12)={vdd*12/28} v(xdut.xstartup.restore_13)={vdd*13/28} v(xdut.xstartup.restore_14)={vdd*14/28} v(xdut.xstartup.restore_15)={vdd*15/28}
+ v(xdut.xstartup.restore_16)={vdd*16/28} v(xdut.xstartup.restore_17)={vdd*17/28} v(xdut.xstartup.restore_18)={vdd*18/28} v(xdut.xstartup.restore_19)={vdd*19/28} v(xdut.xstartup.restore_20)={vdd*20/28}
+ v(xdut.xstartup.restore_21)={vdd*21/28} v(xdut.xstartup.restore_22)={vdd*22/28} v(xdut.xstartup.restore_23)={vdd*23/28} v(xdut.xstartup.restore_24)={vdd*24/28} v(xdut.xstartup.restore_25)={vdd*25/28}
+ v(xdut.xstartup.restore_26)={vdd*26/28} v(xdut.xstartup.restore_27)={vdd*27/28}
