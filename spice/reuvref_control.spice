* reuvref_control: static decode of EN and RANGE

.subckt reuvref_control VDD VSS EN RANGE en_p en_n range_p range_n

* EN, two inverters
xen1_n en_n EN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen1_p en_n EN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xen2_n en_p en_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen2_p en_p en_n VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RANGE, two inverters
xrange1_n range_n RANGE VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrange1_p range_n RANGE VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrange2_n range_p range_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrange2_p range_p range_n VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xwire_en_p en_p VSS cparasitic c=15f
xwire_en_n en_n VSS cparasitic c=15f
xwire_range_p range_p VSS cparasitic c=15f
xwire_range_n range_n VSS cparasitic c=15f

.ends reuvref_control
