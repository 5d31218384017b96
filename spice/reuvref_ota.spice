* reuvref_ota: load, tail and second stage of the core's two-stage Miller OTA

.subckt reuvref_ota VDD VSS pair_a pair_b tail bias_n mirror_gate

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
xsink_1 mirror_gate bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_2 mirror_gate bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_3 mirror_gate bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_4 mirror_gate bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_5 mirror_gate bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_6 mirror_gate bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_7 mirror_gate bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_8 mirror_gate bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Miller capacitor, 12 x 40/40 um cap_cmim (28.8 pF), with an rppd nulling resistor of about
* 10 kOhm, above 1/gm of the driver (near 4 kOhm), so its zero sits in the left half-plane. With 9.6 pF
* and 5 kOhm the loop crossed at 780 kHz with 11 degrees of margin at -20 C (tt); this gives
* 300 kHz and 71 to 78 degrees at tt, as the plan's 27 pF for a 300 kHz loop foresaw.
xnull pair_b miller VSS rppd w=1u l=40u
xcc_1 mirror_gate miller cap_cmim w=40u l=40u
xcc_2 mirror_gate miller cap_cmim w=40u l=40u
xcc_3 mirror_gate miller cap_cmim w=40u l=40u
xcc_4 mirror_gate miller cap_cmim w=40u l=40u
xcc_5 mirror_gate miller cap_cmim w=40u l=40u
xcc_6 mirror_gate miller cap_cmim w=40u l=40u
xcc_7 mirror_gate miller cap_cmim w=40u l=40u
xcc_8 mirror_gate miller cap_cmim w=40u l=40u
xcc_9 mirror_gate miller cap_cmim w=40u l=40u
xcc_10 mirror_gate miller cap_cmim w=40u l=40u
xcc_11 mirror_gate miller cap_cmim w=40u l=40u
xcc_12 mirror_gate miller cap_cmim w=40u l=40u

xwire_a pair_a VSS cparasitic c=20f
xwire_b pair_b VSS cparasitic c=20f

.ends reuvref_ota
