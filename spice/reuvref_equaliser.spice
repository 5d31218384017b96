* reuvref_equaliser: holds drain_b at string_top through the gate of the mirror's cascodes

.subckt reuvref_equaliser VDD VSS bias_n en_p en_n drain_b string_top cascode_gate

* Tail, one bias unit (about 1 uA)
xtail equaliser_tail bias_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Input pair, 4/4 um for about 1 mV offset sigma
xin_b sense_b drain_b equaliser_tail VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin_top sense_top string_top equaliser_tail VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Diode loads and their copies. The string_top side sources into cascode_gate, the drain_b
* side sinks from it through the NMOS mirror, so the output swings to within about 0.1 V of
* either rail: at -20 C the cascodes need their gate near 0.2 V.
xload_b sense_b sense_b VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_top sense_top sense_top VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcopy_b turn sense_b VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcopy_top cascode_gate sense_top VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xturn turn turn VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpull cascode_gate turn VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Dominant pole of the equaliser loop. The gates alone (about 0.2 pF) put the crossing at
* 16 MHz with no margin at 110 C, where the cascodes leave triode and the loop gain rises;
* 1.2 pF brings it to 1.3 MHz and 85 degrees at tt, 110 C.
xcompensation cascode_gate VSS cap_cmim w=28u l=28u

* Power-down. The PMOS gates go to VDD through PMOS switches, because an NMOS switch to
* ground would turn the loads on and draw current.
xoff_tail equaliser_tail en_n VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff_turn turn en_n VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff_gate cascode_gate en_n VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff_b sense_b en_p VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff_top sense_top en_p VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

xwire_gate cascode_gate VSS cparasitic c=40f
xwire_tail equaliser_tail VSS cparasitic c=5f
xwire_b sense_b VSS cparasitic c=5f
xwire_top sense_top VSS cparasitic c=5f
xwire_turn turn VSS cparasitic c=5f

.ends reuvref_equaliser
