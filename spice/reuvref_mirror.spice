* reuvref_mirror: PMOS current mirror of the core, with power-down

.subckt reuvref_mirror VDD mirror_gate node_a node_b string_top en_p

* Unit 48/6 um, four fingers: 4 uA at an inversion coefficient near 4, 0.21% current sigma
* M1, branch A: four units
xm1_1 node_a mirror_gate VDD VDD sg13_lv_pmos w=48u l=6u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
xm1_2 node_a mirror_gate VDD VDD sg13_lv_pmos w=48u l=6u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
xm1_3 node_a mirror_gate VDD VDD sg13_lv_pmos w=48u l=6u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
xm1_4 node_a mirror_gate VDD VDD sg13_lv_pmos w=48u l=6u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u

* M2, branch B: one unit
xm2_1 node_b mirror_gate VDD VDD sg13_lv_pmos w=48u l=6u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u

* M3, output leg: two units into the R3 string
xm3_1 string_top mirror_gate VDD VDD sg13_lv_pmos w=48u l=6u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
xm3_2 string_top mirror_gate VDD VDD sg13_lv_pmos w=48u l=6u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u

* Power-down: mirror_gate to VDD while EN is low
xoff mirror_gate en_p VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xwire_gate mirror_gate VDD cparasitic c=120f

.ends reuvref_mirror
