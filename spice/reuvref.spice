* reuvref: sub-1 V current-mode bandgap reference, top level

.subckt reuvref VDD VSS EN RANGE VREF
xcontrol VDD VSS EN RANGE en_p en_n range_p range_n reuvref_control
xbias VDD VSS en_p en_n bias_n bias_p reuvref_bias
xstartup VDD VSS en_p node_a bias_n mirror_gate bias_p pair_a reuvref_startup
xmirror VDD mirror_gate node_a node_b string_top en_p reuvref_mirror
xcore node_a node_b string_top string_tap pair_a pair_b tail VSS reuvref_core
xota VDD VSS pair_a pair_b tail bias_n mirror_gate reuvref_ota
xselect VDD VSS range_p range_n string_top string_tap VREF reuvref_select
.ends reuvref
