* reuvref_ota
.subckt reuvref_ota VDD VSS pair_a pair_b tail bias_n mirror_gate
xtail_1 tail bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail_2 tail bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail_3 tail bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail_4 tail bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_a pair_a pair_a VDD VDD sg13_lv_pmos w=32u l=6u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xload_b pair_b pair_a VDD VDD sg13_lv_pmos w=32u l=6u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xdrive_1 mirror_gate pair_b VDD VDD sg13_lv_pmos w=32u l=6u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xdrive_2 mirror_gate pair_b VDD VDD sg13_lv_pmos w=32u l=6u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xdrive_3 mirror_gate pair_b VDD VDD sg13_lv_pmos w=32u l=6u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xdrive_4 mirror_gate pair_b VDD VDD sg13_lv_pmos w=32u l=6u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xsink_1 mirror_gate bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_2 mirror_gate bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_3 mirror_gate bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_4 mirror_gate bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_5 mirror_gate bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_6 mirror_gate bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_7 mirror_gate bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_8 mirror_gate bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnull pair_b miller VSS rppd w=1u l=20u
xcc_1 mirror_gate miller cap_cmim w=40u l=40u
xcc_2 mirror_gate miller cap_cmim w=40u l=40u
xcc_3 mirror_gate miller cap_cmim w=40u l=40u
xcc_4 mirror_gate miller cap_cmim w=40u l=40u
xwire_a pair_a VSS cparasitic c=20f
xwire_b pair_b VSS cparasitic c=20f
.ends reuvref_ota
