* reuvref_ota: load, tail and second stage of the core's two-stage Miller OTA

.subckt reuvref_ota VDD VSS pair_a pair_b tail bias_n mirror_gate bias_cascode

* Tail, 4 uA: four bias units
xtail_1 tail bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail_2 tail bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail_3 tail bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail_4 tail bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* First-stage load, 32/6 um: moderate inversion keeps the pair's drain 0.2 V off its edge at ss and -20 C
xload_a pair_a pair_a VDD VDD sg13_lv_pmos w=32u l=6u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xload_b pair_b pair_a VDD VDD sg13_lv_pmos w=32u l=6u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* Second stage, 8 uA. The driver is four load units at four times the load current,
* so pair_b sits at the diode's voltage and the systematic offset cancels.
xdrive_1 mirror_gate pair_b VDD VDD sg13_lv_pmos w=32u l=6u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xdrive_2 mirror_gate pair_b VDD VDD sg13_lv_pmos w=32u l=6u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xdrive_3 mirror_gate pair_b VDD VDD sg13_lv_pmos w=32u l=6u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xdrive_4 mirror_gate pair_b VDD VDD sg13_lv_pmos w=32u l=6u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xsink_1 sink bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_2 sink bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_3 sink bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_4 sink bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_5 sink bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_6 sink bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_7 sink bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_8 sink bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Sink cascodes on bias_cascode, one a unit, so that mirror_gate no longer sees the units'
* output conductance and their drains sit near bias_n like the bias diode's
xsink_cascode_1 mirror_gate bias_cascode sink VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_cascode_2 mirror_gate bias_cascode sink VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_cascode_3 mirror_gate bias_cascode sink VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_cascode_4 mirror_gate bias_cascode sink VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_cascode_5 mirror_gate bias_cascode sink VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_cascode_6 mirror_gate bias_cascode sink VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_cascode_7 mirror_gate bias_cascode sink VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_cascode_8 mirror_gate bias_cascode sink VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Miller capacitor, 9 x 40/40 um cap_cmim (21.6 pF), small because the loop gain left at
* 10 kHz sets the supply rejection. At fast and -20 C, 19.2 pF left 55.9 degrees of margin
* and this gives 62.3. The nulling rppd is at its best near 20 kOhm: 15 and 30 kOhm both
* lost margin there (49.5 and 38.1 degrees with 19.2 pF).
xnull pair_b miller VSS rppd w=1u l=80u
xcc_1 mirror_gate miller cap_cmim w=40u l=40u
xcc_2 mirror_gate miller cap_cmim w=40u l=40u
xcc_3 mirror_gate miller cap_cmim w=40u l=40u
xcc_4 mirror_gate miller cap_cmim w=40u l=40u
xcc_5 mirror_gate miller cap_cmim w=40u l=40u
xcc_6 mirror_gate miller cap_cmim w=40u l=40u
xcc_7 mirror_gate miller cap_cmim w=40u l=40u
xcc_8 mirror_gate miller cap_cmim w=40u l=40u
xcc_9 mirror_gate miller cap_cmim w=40u l=40u

xwire_a pair_a VSS cparasitic c=20f
xwire_b pair_b VSS cparasitic c=20f
xwire_sink sink VSS cparasitic c=10f

.ends reuvref_ota
