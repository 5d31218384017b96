* reuvref_control: input stages for EN and RANGE, and the glitch filter on EN

* Schmitt trigger, inverting. The 4 um input devices hold the current through the stack at
* mid-rail to about 0.5 uA at tt. Each feedback device sets its threshold by its W/L against
* the input devices' (half of it on the PMOS side, which lifts the falling threshold to about
* a third of VDD), on a small area because the output drives it.
.subckt reuvref_schmitt VDD VSS in out
xn_low n_mid in VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_high out in n_mid VSS sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_feedback VDD out n_mid VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_high p_mid in VDD VDD sg13_lv_pmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp_low out in p_mid VDD sg13_lv_pmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp_feedback VSS out p_mid VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends reuvref_schmitt

* Schmitt trigger on the filter capacitor. Its input sits at a rail except while the filter
* moves, so its current at mid-rail does not matter. The feedback devices are weak (0.15/4
* and 0.15/2 um), a small hysteresis on a node that only ramps: with them as strong as the
* input devices, the flip 0.2 us after EN fell stopped ngspice with a too-small time step
* at tt and slow, -20 C, range 0 (enable bench).
.subckt reuvref_filter_schmitt VDD VSS in out
xn_low n_mid in VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_high out in n_mid VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_feedback VDD out n_mid VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_high p_mid in VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp_low out in p_mid VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp_feedback VSS out p_mid VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends reuvref_filter_schmitt

* One input pin: pull-down, keeper and Schmitt trigger. high follows the pin, low is its
* complement.
.subckt reuvref_input VDD VSS PIN high low

* Pull-down, 33 to 97 nA with the pin held at 1.08 V (pins bench): one 0.15/480 um device, drawn as one
* narrow active strip under a long gate. Six 0.15/80 um in series are the same device, but
* their five inner nodes float with the pin low, carried only by subthreshold leakage, and
* ngspice stopped at EN edges with a too-small time step at 5 of 18 enable points with them
* (design notes). The gate sits on the pin and not on VDD, so the gate tunnelling of its
* 72 um2 (a good part of the 90 nA at ff, 110 C) is drawn from the pin's driver while it is
* high and stops while it is low.
xpull PIN PIN VSS VSS sg13_lv_nmos w=0.15u l=480u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Keeper. The pull-down fades near its own threshold, close to the falling threshold, so a
* pin that reads low is held there by a few microamperes, which a driver must supply until
* the pin reads high. 0.15/4 um took 3.2 to 10.2 uA (thresholds bench), so a pin tied high
* through 100 kOhm would never read high; 0.15/40 um took a tenth of that, but the tunnelling
* of its 6 um2 gate, on VDD while the pin reads low, put 47 nA a pin into the power-down
* current at ff, 110 C (0.890 against 0.795 uA). 0.15/12 um takes 1.2 to 4.3 uA and leaves
* the power-down current at 0.817 uA.
xkeep PIN low VSS VSS sg13_lv_nmos w=0.15u l=12u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

xschmitt VDD VSS PIN schmitt_out reuvref_schmitt

* Small inverters, because an off NMOS leaks 5 to 30 nA at ff, 110 C
xhigh_n high schmitt_out VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhigh_p high schmitt_out VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlow_n low high VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlow_p low high VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends reuvref_input

.subckt reuvref_control VDD VSS EN RANGE en_p en_n range_p range_n

xinput_en VDD VSS EN en_high en_low reuvref_input
xinput_range VDD VSS RANGE range_high range_low reuvref_input

* Glitch filter. EN low lets the weak sink discharge 1.2 pF, about 0.2 us from the rail to
* the falling threshold; EN high refills it at once.
xfill filter en_low VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink filter en_low VSS VSS sg13_lv_nmos w=0.15u l=3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfilter filter VSS cap_cmim w=28u l=28u
xschmitt_filter VDD VSS filter filter_low reuvref_filter_schmitt

* filter_high follows the filter
xfilter_high filter_high filter_low VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfilter_high_p filter_high filter_low VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* en_n is low while EN reads high or the filter is still high, so a rising EN passes
* straight through and only a falling EN waits for the filter. The gate is weak on purpose:
* its edges take 9 to 15 ns, as those of the two inverters before it did behind a 100 ns EN
* edge, so the power-down switches see the edges they were simulated with.
xen_n_a en_n en_high VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xen_n_b en_n filter_high VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xen_n_c en_n_mid en_high VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xen_n_d en_n filter_high en_n_mid VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* en_p as strong as before
xen_p_n en_p en_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_p_p en_p en_n VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RANGE drivers
xrange_p_n range_p range_low VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrange_p_p range_p range_low VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrange_n_n range_n range_p VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrange_n_p range_n range_p VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xwire_en_p en_p VSS cparasitic c=15f
xwire_en_n en_n VSS cparasitic c=15f
xwire_range_p range_p VSS cparasitic c=15f
xwire_range_n range_n VSS cparasitic c=15f

.ends reuvref_control
