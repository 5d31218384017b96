* drift: box-method temperature drift of VREF from -20 to 110 C
.include ../spice/reuvref.spice
.include load.spice

* Blocks around the core. The configuration of the drawn core lists the core alone and
* supplies its extracted netlist, so the deck brings the rest itself.
.include ../spice/reuvref_control.spice
.include ../spice/reuvref_bias.spice
.include ../spice/reuvref_startup.spice
.include ../spice/reuvref_headroom.spice
.include ../spice/reuvref_mirror.spice
.include ../spice/reuvref_equaliser.spice
.include ../spice/reuvref_ota.spice
.include ../spice/reuvref_select.spice
.param vdd=1.2 range=1
.csparam nominal={0.5 + 0.3*range}
.csparam supply_v={vdd}

vsupply supply 0 dc {vdd}
rsupply supply vdd 1
ven en_drive 0 dc {vdd}
ren en_drive en 1k
vrange range_drive 0 {vdd*range}
rrange range_drive range 1k

xdut vdd 0 en range vref reuvref
xload vref 0 reuvref_load

.include running_state.spice

* rshunt (1 pS from every node): the extracted core's rppd bodies are nets of their own,
* held only by 1e15 Ohm, and without it the first point's gmin and source stepping ran for
* over ten minutes at tt
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(vref) v(xdut.string_top) v(xdut.node_a) v(xdut.node_b) v(xdut.mirror_gate)
+ v(xdut.cascode_gate) v(xdut.drain_b) v(xdut.xstartup.kick)

* One operating point a temperature, each by Newton from the start values, then a transient
* start-up (20 us ramp, 50 us) with gmin and source stepping off. A dc sweep of temp is not
* used: after a first point found by the transient, each later point converged to a state
* 0.6 to 15 mV away from the operating point found at that temperature, depending on the
* step, and source stepping in the sweep fell to the zero state at tt.
optran 1 0 0 100n 50u 20u
let vrefs = vector(14)
let index = 0
foreach temp_c -20 -10 0 10 20 30 40 50 60 70 80 90 100 110
  option temp=$temp_c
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
  if running gt 0.5
    echo "operating point at $temp_c C is the running state"
  else
    echo "error: operating point at $temp_c C is not the running state"
    quit 1
  end
  let const.vrefs[const.index] = vref_op
  * Datasheet curve, one file a point because wrdata overwrites
  wrdata drift_vref_{$temp_c}.data $temp_c v(vref)
  let const.index = const.index + 1
end

* Box method over the 14 points
setplot const
if index lt 14
  echo "error: not every temperature ran"
  quit 1
end
let vref_cold = vrefs[0]
let vref_room = vrefs[5]
let vref_hot = vrefs[13]
let vref_max = vecmax(vrefs)
let vref_min = vecmin(vrefs)
let vref_mean = mean(vrefs)
let ppm_per_c = 1e6 * (vref_max - vref_min) / (vref_mean * 130)
print vref_cold vref_room vref_hot vref_max vref_min vref_mean
print ppm_per_c
.endc
.end
