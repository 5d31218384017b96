* reuvref_startup: kick for the core and the bias cell, released by Q1's own current

.subckt reuvref_startup VDD VSS en_p node_a bias_n mirror_gate bias_p pair_a cascode_gate

* Kick precharge while EN is low, and supply coupling for a ramp with EN tied high
xprecharge kick en_p VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcouple VDD kick cap_cmim w=10u l=10u

* Restore pull-up, 15 to 40 nA into kick over the corners, so that a core that falls back
* to zero is kicked again. Its current flows through the release path for good, so 28 long
* PMOS in series hold it under the release row at ff and 1.32 V, where -20 C is the worst.
xrestore_1 kick VSS restore_1 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_2 restore_1 VSS restore_2 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_3 restore_2 VSS restore_3 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_4 restore_3 VSS restore_4 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_5 restore_4 VSS restore_5 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_6 restore_5 VSS restore_6 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_7 restore_6 VSS restore_7 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_8 restore_7 VSS restore_8 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_9 restore_8 VSS restore_9 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_10 restore_9 VSS restore_10 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_11 restore_10 VSS restore_11 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_12 restore_11 VSS restore_12 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_13 restore_12 VSS restore_13 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_14 restore_13 VSS restore_14 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_15 restore_14 VSS restore_15 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_16 restore_15 VSS restore_16 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_17 restore_16 VSS restore_17 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_18 restore_17 VSS restore_18 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_19 restore_18 VSS restore_19 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_20 restore_19 VSS restore_20 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_21 restore_20 VSS restore_21 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_22 restore_21 VSS restore_22 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_23 restore_22 VSS restore_23 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_24 restore_23 VSS restore_24 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_25 restore_24 VSS restore_25 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_26 restore_25 VSS restore_26 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_27 restore_26 VSS restore_27 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_28 restore_27 VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Kick devices, each in series with one gated by EN so that a charged kick does nothing in
* power-down. Each kick is two long NMOS in series to cut its leakage at 110 C, which the
* release row counts: 0.3/2 um on mirror_gate, whose 17 pF must slew, limited to a few uA;
* 0.15/4 um on the light nodes bias_p and pair_a, a quarter of the leakage (5 nA a chain at
* ff, 1.32 V and 110 C with 0.3/2 um, where the release row had under 0.1 nA to spare).
xkick_core_1 mirror_gate kick kick_core_1 VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_core_2 kick_core_1 kick kick_core_2 VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_core_en kick_core_2 en_p VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_bias_1 bias_p kick kick_bias_1 VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkick_bias_2 kick_bias_1 kick kick_bias_2 VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkick_bias_en kick_bias_2 en_p VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Kick on the OTA's diode node. With Q1 off, node_a equals node_b and the OTA's output is
* set by offset and leakage, which can turn the mirror off against the kick (seen at -20 C).
* Pulling pair_a down makes the first stage turn the driver off, so the OTA helps the kick.
xkick_ota_1 pair_a kick kick_ota_1 VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkick_ota_2 kick_ota_1 kick kick_ota_2 VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkick_ota_en kick_ota_2 en_p VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Pull-down on the cascodes' gate while kicking. With the core off the equaliser's inputs
* sit at ground and nothing drives cascode_gate; a constant pull-down here would add to the
* equaliser's offset, so this one goes off with the kick. Three 0.15/20 um in series, because
* two 0.3/2 um leaked enough to put the release row at 0.053 uA at ff, 1.32 V and 110 C
* (0.0496 uA so). A weaker chain costs start-up time at the slow corner and -20 C.
xkick_cascode_1 cascode_gate kick kick_cascode_1 VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkick_cascode_2 kick_cascode_1 kick kick_cascode_2 VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkick_cascode_3 kick_cascode_2 kick kick_cascode_3 VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkick_cascode_en kick_cascode_3 en_p VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Release: one npn13G2 unit beside Q1 copies Q1's current density, so kick falls only once
* Q1 itself conducts (not at an NMOS threshold on node_a), and only while bias_n is up.
xsense kick node_a release VSS npn13G2 Nx=1 selft=0
xrelease release bias_n VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

xwire_kick kick VSS cparasitic c=10f

.ends reuvref_startup
