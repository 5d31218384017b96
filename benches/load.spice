* Next stage on VREF: 5 pF of cap_cmim and the 10/1 um NMOS gate of an error amplifier

.subckt reuvref_load VREF VSS
xcap VREF VSS cap_cmim w=57.7u l=57.7u
xgate VSS VREF VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=15.4u pd=11.9u
.ends reuvref_load
