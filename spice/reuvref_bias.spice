* reuvref_bias: self-biased cell for the OTA, with a cascode bias and power-down

.subckt reuvref_bias VDD VSS en_p en_n bias_n bias_p bias_cascode

* PMOS mirror, 24/12 um, 1 uA a branch. The long channel keeps the current to a few %/V of
* supply; at 8/4 um it moved 37 %/V and took the OTA's tail and sink with it.
xtop_n bias_n bias_p VDD VDD sg13_lv_pmos w=24u l=12u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xtop_p bias_p bias_p VDD VDD sg13_lv_pmos w=24u l=12u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xtop_c bias_cascode bias_p VDD VDD sg13_lv_pmos w=24u l=12u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u

* NMOS pair at 1:4 in weak inversion, so I = n VT ln 4 / Rs; the diode is the OTA's bias unit
xdiode bias_n bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwide_1 wide bias_n degen VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwide_2 wide bias_n degen VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwide_3 wide bias_n degen VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwide_4 wide bias_n degen VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Cascode of the wide side
xcascode bias_p bias_cascode wide VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Cascode bias, two bias units stacked as diodes (about 0.6 V). A cascode of the same
* size then puts its source, the wide side and every sink unit's drain near bias_n, so
* the sink units see the diode's VDS.
xstack_top bias_cascode bias_cascode stack VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstack_bottom stack stack VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Rs, 65 kOhm of rppd: 0.9, 1.1 and 1.4 uA a branch at -20, 27 and 110 C (tt). At 46 kOhm the
* OTA ran at 1.6 uA a unit and the whole reference drew 60.8 uA at 110 C, over the supply row.
xrs degen VSS VSS rppd w=1u l=250u

* Power-down: PMOS gate to VDD, bias_n and bias_cascode to ground
xoff_p bias_p en_p VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_n bias_n en_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_cascode bias_cascode en_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xwire_n bias_n VSS cparasitic c=30f
xwire_p bias_p VSS cparasitic c=20f
xwire_cascode bias_cascode VSS cparasitic c=30f
xwire_wide wide VSS cparasitic c=5f

.ends reuvref_bias
