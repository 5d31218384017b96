* reuvref_headroom: loss-of-headroom monitor on the mirror's output leg

.subckt reuvref_headroom VDD VSS en_n bias_n string_top starve

* M3's source-drain voltage, VDD - string_top, against a PMOS diode at VDD carrying 1/8 of a
* bias unit (about 0.13 uA at 27 C). The sense device, of the diode's size, has its source and
* well on string_top and its gate on the diode, so its gate-source voltage is the diode's less
* M3's source-drain voltage, and in weak inversion it carries the diode's current times
* exp(-VSD / n VT). starve rises once that exceeds the sink below (about 2 nA, 1/64 of the
* diode's current), at VSD of about n VT ln 64 (0.13 V at tt, 27 C in the dip bench). Both
* devices are of one type, so the threshold is a current ratio, not a threshold voltage.
* Running, M3 has 0.28 V or more (the slow corner's 1.08 V), and the sense device draws
* 0.45 nA from the string at the fast corner, 110 C, 1.08 V. That current rises with
* VDD - string_top, a path from the supply into the string: at 1.7 nA (a sense device four
* times wider) the supply rejection there was 43.4 dB, against 46.0 dB now.
xref_sink reference bias_n VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xref reference reference VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsense starve reference string_top string_top sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Sink, four long devices in series: the release after a dip waits for it to discharge starve
xsense_sink_1 starve bias_n sink_1 VSS sg13_lv_nmos w=0.3u l=36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsense_sink_2 sink_1 bias_n sink_2 VSS sg13_lv_nmos w=0.3u l=36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsense_sink_3 sink_2 bias_n sink_3 VSS sg13_lv_nmos w=0.3u l=36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsense_sink_4 sink_3 bias_n VSS VSS sg13_lv_nmos w=0.3u l=36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Power-down: starve to ground. The diode then holds reference near VDD.
xoff_starve starve en_n VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

xwire_reference reference VSS cparasitic c=5f
xwire_starve starve VSS cparasitic c=10f

.ends reuvref_headroom
