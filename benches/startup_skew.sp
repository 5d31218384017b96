* startup_skew: start-up and enable with a 3-sigma imbalance between node_a and node_b
.include reuvref_probed.spice
.include load.spice
.param vdd=1.08 range=1
.param skew=1 mode=0 inject=0
.csparam nominal={0.5 + 0.3*range}
.csparam edge={30u*mode}

* mode 0 ramps the supply with EN tied high. mode 1 holds EN low until 30 us, then
* gives it a 100 ns edge. Supply through 1 Ohm, EN and RANGE through 1 kOhm.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
ven en_drive 0 pwl(0 0 10u {vdd*(1-mode)} 30u {vdd*(1-mode)} 30.1u {vdd})
ren en_drive en 1k
vrange range_drive 0 {vdd*range}
rrange range_drive range 1k

vstartup_ground startup_ground 0 0
xdut vdd 0 en range vref vdd vdd startup_ground reuvref_probed
xload vref 0 reuvref_load

* Imbalance, outside the product cells. 3-sigma OTA offset (1.5 mV, about 0.4% of node_b
* near Q1's turn-on) plus 3-sigma mirror error (0.7%) make 1.1% of a branch current. With
* skew = 1 it goes into node_b (1.1% of M2, the sign that pushes the core to zero), with
* skew = -1 into node_a (4.4% of M2, so the same fraction of M1's current).
* Both devices are always there; the one not chosen has its gate held at VDD.
bskew_b skew_gate_b 0 v = {skew} > 0 ? v(xdut.mirror_gate) : v(vdd)
bskew_a skew_gate_a 0 v = {skew} < 0 ? v(xdut.mirror_gate) : v(vdd)
xskew_b xdut.node_b skew_gate_b vdd vdd sg13_lv_pmos w=0.53u l=6u ng=1 as=0.18p ad=0.18p ps=1.74u pd=1.74u
xskew_a xdut.node_a skew_gate_a vdd vdd sg13_lv_pmos w=2.1u l=6u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u

* A fixed current into node_b (inject, in nA), present from power-up whatever the mirror
* carries. Below Q1's turn-on node_a equals node_b at any current, so an imbalance that does
* not shrink with the mirror current is the harder case there.
iinject vdd xdut.node_b dc {inject*1n}

* rshunt (1 pS from every node) holds the extracted core's rppd bodies, nets of their own;
* without it the first operating point, at zero supply, stalled for minutes (singular matrix)
* trtol=1 (from 7): the enable bench stopped at the EN edge with a too-small time step in
* the start-up cell's saturated sense unit, at the slow corner, -20 C; all four transient
* benches take the same integration settings
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12

.control
set num_threads=1
save v(vref) v(xdut.mirror_gate) v(xdut.xstartup.kick) i(vstartup_ground)
tran 50n 90u
if time[length(time) - 1] < 89.9u
  echo "error: transient stopped early"
  quit 1
end
linearize
let stop = 90u
let last = length(time) - 1
let tail = time ge (stop - 5u)
let final = mean(v(vref) * tail) / mean(tail)

let outside = abs(v(vref) - final) gt (0.01 * final)
let skew_settle_us = 1e6 * (vecmax(time * outside) - edge)
if abs(final - nominal) > 0.1 * nominal
  let skew_settle_us = 1e6 * (stop - edge)
end
let skew_final_pct = 100 * final / nominal
let skew_release_ua = 1e6 * mean(i(vstartup_ground) * tail) / mean(tail)

* Kick events after the edge: the first release (kick below 0.1 V), and each restore
* (kick back above 0.3 V after a release), with the longest release-to-restore time
let kick = v(xdut.xstartup.kick)
let released = 0
let skew_first_release_us = -1
let skew_restores = 0
let skew_restore_us = 0
let release_time = 0
let k = 0
while k <= last
  if time[k] > edge
    if released = 0
      if kick[k] < 0.1
        let released = 1
        let release_time = time[k]
        if skew_first_release_us < 0
          let skew_first_release_us = 1e6 * (time[k] - edge)
        end
      end
    else
      if kick[k] > 0.3
        let released = 0
        let skew_restores = skew_restores + 1
        if 1e6 * (time[k] - release_time) > skew_restore_us
          let skew_restore_us = 1e6 * (time[k] - release_time)
        end
      end
    end
  end
  let k = k + 1
end

print skew_settle_us skew_final_pct skew_release_ua skew_first_release_us skew_restores skew_restore_us
.endc

.end
