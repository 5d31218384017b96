* reuvref_mirror: PMOS current mirror of the core, with cascodes on M1 and M2 and power-down

.subckt reuvref_mirror VDD mirror_gate node_a node_b string_top en_p cascode_gate drain_b

* Unit 48/6 um, four fingers: 4 uA at an inversion coefficient near 4, 0.21% current sigma
* M1, branch A: four units
xm1_1 drain_a mirror_gate VDD VDD sg13_lv_pmos w=48u l=6u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
xm1_2 drain_a mirror_gate VDD VDD sg13_lv_pmos w=48u l=6u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
xm1_3 drain_a mirror_gate VDD VDD sg13_lv_pmos w=48u l=6u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
xm1_4 drain_a mirror_gate VDD VDD sg13_lv_pmos w=48u l=6u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u

* M2, branch B: one unit
xm2_1 drain_b mirror_gate VDD VDD sg13_lv_pmos w=48u l=6u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u

* M3, output leg: two units into the R3 string, bare because 0.28 V leaves no room for a cascode
xm3_1 string_top mirror_gate VDD VDD sg13_lv_pmos w=48u l=6u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
xm3_2 string_top mirror_gate VDD VDD sg13_lv_pmos w=48u l=6u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u

* Cascodes, one a unit. The equaliser holds drain_b at string_top, so that M1, M2 and M3
* see one VSD and one output conductance. At -20 C they have about 70 mV and run in triode.
* 4/1 um is a window: smaller and the equaliser rails at its floor, larger and the channel
* charge on node_b costs the core loop its phase margin. Their wells sit on their sources
* (one for M1's four, one for M2's), because with the wells on VDD the body effect took
* cascode_gate down to 0.150 V at the slow corner, 1.32 V and -20 C; it is 0.232 V so.
xc1_1 node_a cascode_gate drain_a drain_a sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1_2 node_a cascode_gate drain_a drain_a sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1_3 node_a cascode_gate drain_a drain_a sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1_4 node_a cascode_gate drain_a drain_a sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc2_1 node_b cascode_gate drain_b drain_b sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Power-down: mirror_gate to VDD while EN is low
xoff mirror_gate en_p VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xwire_gate mirror_gate VDD cparasitic c=120f
xwire_drain_a drain_a VDD cparasitic c=20f
xwire_drain_b drain_b VDD cparasitic c=15f

.ends reuvref_mirror
