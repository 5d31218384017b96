* reuvref_probed: the top level of spice/reuvref.spice with probe points, for the benches that
* measure inside it (loop, equaliser, startup, enable, startup_skew). Same cells and nets, except:
* - the OTA drives ota_out, joined to mirror_gate by vprobe (0 V) with iprobe (0 A) into
*   mirror_gate: a short in every bench, and Tian's two injections in the loop bench, which
*   sets their ac magnitudes;
* - the equaliser drives equaliser_out, joined to cascode_gate in the same way by
*   vprobe_equaliser and iprobe_equaliser, for the equaliser bench;
* - the bias cell's supply and the start-up cell's supply and ground are pins, for ammeters.
* tests/test_benches.py holds it to the product's top level.

.subckt reuvref_probed VDD VSS EN RANGE VREF bias_supply startup_supply startup_ground
xcontrol VDD VSS EN RANGE en_p en_n range_p range_n reuvref_control
xbias bias_supply VSS en_p en_n bias_n bias_p bias_cascode reuvref_bias
xstartup startup_supply startup_ground en_p en_n node_a node_b bias_n mirror_gate bias_p pair_b cascode_gate starve reuvref_startup
xmirror VDD mirror_gate node_a node_b string_top en_p cascode_gate drain_b reuvref_mirror
xequaliser VDD VSS bias_n en_p en_n drain_b string_top equaliser_out reuvref_equaliser
xcore node_a node_b string_top string_tap pair_a pair_b tail VSS reuvref_core
xota VDD VSS pair_a pair_b tail bias_n ota_out bias_cascode reuvref_ota
xheadroom VDD VSS en_n bias_n string_top starve reuvref_headroom
xselect VDD VSS range_p range_n string_top string_tap VREF reuvref_select

* Wire loads of the nets that run between the core and the other blocks. The drawn core's
* extraction gives only what lies inside it, so these stay here; node_b stays light so that
* the loop's negative path keeps its lead.
xwire_node_a node_a VSS cparasitic c=60f
xwire_node_b node_b VSS cparasitic c=25f
xwire_string_top string_top VSS cparasitic c=40f
xwire_string_tap string_tap VSS cparasitic c=30f
xwire_tail tail VSS cparasitic c=10f
vprobe ota_out mirror_gate dc 0 ac 0
iprobe VSS mirror_gate dc 0 ac 0
vprobe_equaliser equaliser_out cascode_gate dc 0 ac 0
iprobe_equaliser VSS cascode_gate dc 0 ac 0
.ends reuvref_probed
