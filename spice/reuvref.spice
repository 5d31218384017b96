* reuvref: sub-1 V current-mode bandgap reference, top level

.subckt reuvref VDD VSS EN RANGE VREF
xbias VDD VSS en_p en_n bias_n bias_p bias_cascode reuvref_bias
xmirror VDD mirror_gate node_a node_b string_top en_p cascode_gate drain_b reuvref_mirror
xequaliser VDD VSS bias_n en_p en_n drain_b string_top cascode_gate reuvref_equaliser
xcore node_a node_b string_top string_tap pair_a pair_b tail VSS reuvref_core
xota VDD VSS pair_a pair_b tail bias_n mirror_gate bias_cascode reuvref_ota
xheadroom VDD VSS en_n bias_n string_top starve reuvref_headroom
xselect VDD VSS range_p range_n string_top string_tap VREF reuvref_select
* The start-up cell and the input stages come last: each device draws its mismatch in netlist
* order, so with them first every change to them gave the analog blocks new samples (the
* spread row moved from -2.04/+1.73 to -2.29/+1.76 % at range 0 when the input stages gained
* their Schmitt triggers)
xstartup VDD VSS en_p en_n node_a node_b bias_n mirror_gate bias_p pair_b cascode_gate starve reuvref_startup
xcontrol VDD VSS EN RANGE en_p en_n range_p range_n reuvref_control

* Wire loads of the nets that run between the core and the other blocks. The drawn core's
* extraction gives only what lies inside it, so these stay here; node_b stays light so that
* the loop's negative path keeps its lead.
xwire_node_a node_a VSS cparasitic c=60f
xwire_node_b node_b VSS cparasitic c=25f
xwire_string_top string_top VSS cparasitic c=40f
xwire_string_tap string_tap VSS cparasitic c=30f
xwire_tail tail VSS cparasitic c=10f
.ends reuvref
