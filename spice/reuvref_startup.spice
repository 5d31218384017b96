* reuvref_startup: kick for the core and the bias cell, released by Q1's own current

.subckt reuvref_startup VDD VSS en_p node_a bias_n mirror_gate bias_p

* Kick precharge while EN is low, and supply coupling for a ramp with EN tied high
xprecharge kick en_p VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcouple VDD kick cap_cmim w=10u l=10u

* Restore: about 10 nA into kick, so that a core that falls back to zero is kicked again.
* Four long PMOS in series keep it below the release row's 0.05 uA at ff and 1.32 V.
xrestore_1 kick VSS restore_1 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_2 restore_1 VSS restore_2 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_3 restore_2 VSS restore_3 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrestore_4 restore_3 VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Kick devices, each in series with one gated by EN so that a charged kick does nothing in power-down
xkick_core mirror_gate kick kick_core VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkick_core_en kick_core en_p VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkick_bias bias_p kick kick_bias VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkick_bias_en kick_bias en_p VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Release: one npn13G2 unit beside Q1 copies Q1's current density, so kick falls only once
* Q1 itself conducts (not at an NMOS threshold on node_a), and only while bias_n is up.
xsense kick node_a release VSS npn13G2 Nx=1
xrelease release bias_n VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xwire_kick kick VSS cparasitic c=10f

.ends reuvref_startup
