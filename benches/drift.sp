* drift: box-method temperature drift of VREF from -20 to 110 C
.include ../spice/reuvref.spice
.include load.spice

* Blocks around the core. The configuration of the drawn core lists the core alone and
* supplies its extracted netlist, so the deck brings the rest itself.
.include ../spice/reuvref_control.spice
.include ../spice/reuvref_bias.spice
.include ../spice/reuvref_startup.spice
.include ../spice/reuvref_mirror.spice
.include ../spice/reuvref_ota.spice
.include ../spice/reuvref_select.spice
.param vdd=1.2 range=1

vsupply supply 0 {vdd}
rsupply supply vdd 1
ven en_drive 0 {vdd}
ren en_drive en 1k
vrange range_drive 0 {vdd*range}
rrange range_drive range 1k

xdut vdd 0 en range vref reuvref
xload vref 0 reuvref_load

* Running state for the first point; the sweep then follows it
.include running_state.spice

* rshunt (1 pS from every node): the extracted core's rppd bodies are nets of their own,
* held only by 1e15 Ohm, and without it the first point's gmin and source stepping ran for
* over ten minutes at tt
.option rshunt=1e12

* 14 points, 10 C apart
.dc temp -20 110 10
.meas dc vref_cold find v(vref) at=-20
.meas dc vref_room find v(vref) at=30
.meas dc vref_hot find v(vref) at=110
.meas dc vref_max max v(vref)
.meas dc vref_min min v(vref)
.meas dc vref_mean avg v(vref)
.meas dc ppm_per_c param='1e6*(vref_max - vref_min)/(vref_mean*130)'
.end
