* reuvref_select: range transmission gates onto VREF

.subckt reuvref_select VDD VSS range_p range_n string_top string_tap VREF

* Range 1, string top (0.80 V)
xtop_n string_top range_p VREF VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtop_p string_top range_n VREF VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* Range 0, tap (0.50 V)
xtap_n string_tap range_n VREF VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtap_p string_tap range_p VREF VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

xwire_out VREF VSS cparasitic c=30f

.ends reuvref_select
