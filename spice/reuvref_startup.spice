* reuvref_startup: kick for the core and the bias cell, released on the mirror current and Q1's own

.subckt reuvref_startup VDD VSS en_p en_n node_a node_b bias_n mirror_gate bias_p pair_b cascode_gate starve

* Kick store: precharge while EN is low, and supply coupling for a ramp with EN tied high.
* The coupling is 28/28 um (about 1.2 pF) so that a ramp lifts the store to about 0.86 of
* VDD, near the precharged level of an enable edge. At 10/10 um kick reached 0.58 V at ss,
* 1.08 V and -20 C, the kick devices barely conducted and VREF settled at 27.6 us; 20/20 um
* lifted it to 0.84 V and the core ran 1.5 us later than at 28/28 um.
xprecharge kick_store en_p VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcouple VDD kick_store cap_cmim w=28u l=28u

* kick itself, which gates every kick device, is fed from the store through a weak PMOS, so
* the release discharges only kick's own gates and not the coupling capacitor. With one
* node, the sense unit's 0.2 uA took 3 us to bring 0.6 pF down, and the kick on mirror_gate
* and cascode_gate faded out over that time while the core loop tracked it; at 28/28 um it
* took 5 us. The store then sits near the PMOS's threshold. 0.15/60 um followed the ramp too
* slowly (VREF settled at 27.9 us, ss, -20 C, range 1).
xkick_pass kick VSS kick_store VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Floor on the store. When the supply falls from the running state, the store sits low and
* the coupling above pushes it to -0.58 V, where only the drain junctions stop it; it then
* came back to 0.45 V on the supply's return instead of about 0.8 of VDD, the kick devices
* barely conducted, and VREF settled 32 us after a dip to 0 V (slow, -20 C, range 1). With
* its gate on VSS this device is off while the store is above ground and conducts once the
* store falls below it by its threshold; with it that settle was 12.9 us.
xfloor kick_store VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Restore pull-up. A 1/530 copy of the bias cell's PMOS (5 to 10 nA) recharges kick through
* the store if the core falls back after release; it flows through the release path for good,
* so it is small.
xrestore kick_store bias_p VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Kick devices, each in series with one gated by EN so that a charged kick does nothing in
* power-down. The OTA's sink starts the core through the driver diode below, so the kick on
* mirror_gate only carries it through the range where Q1 is still off: 0.3/10 um, under
* 2 uA. The bias kick is two 0.15/20 um. Four times that (two 0.3/10 um) settled faster at
* ss, 1.08 V, -20 C (16.1 against 18.7 us, range 1) but overshot VREF by 28 % after the enable
* edge at ff, 1.32 V, range 0, and twice that by 19 % at 110 C, because bias_n and the OTA's
* sink then run ahead of the core. At 0.15/4 um on the first cut's 1 pF bias_p, bias_n
* overshot by 80 mV and VREF went 60 % high (enable bench, fast, -20 C).
xkick_core_1 mirror_gate kick kick_core_1 VSS sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_core_2 kick_core_1 kick kick_core_2 VSS sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_core_en kick_core_2 en_p VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_bias_1 bias_p bias_kick kick_bias_1 VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkick_bias_2 kick_bias_1 bias_kick kick_bias_2 VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkick_bias_en kick_bias_2 en_p VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Bias kick released on the bias cell's own current once the core has started. bias_kick
* follows the kick store through a weak PMOS until a copy of the bias current (0.3/10 um,
* 1/33 of a unit) outruns it; the PMOS's gate on bias_n weakens it as the cell comes up, so
* the release is sharp. Held until kick fell, the bias kick drove bias_n 17 mV past its
* final value at ss, 1.08 V, -20 C, and the core loop then tracked the OTA's tail and sink
* through the bias cell's slow recovery, 13 mV off balance, for about 1.5 us. A stronger
* copy (0.3/2 um) released too early when hot: the cell came up slowly from below, VREF
* overshot 2.5 % and settled at 18.05 us (ss, 110 C, range 1). The device on node_a holds
* the bias kick until Q1 nears its turn-on: released on the bias alone, the enable edge with
* an imbalance into node_b (startup_skew) stuck at 37 % of nominal at ss, -20 C, with kick
* high, and the copy drew the store down.
xbias_pass bias_kick bias_n kick_store VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbias_core bias_kick node_a bias_core VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbias_done bias_core bias_n VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Copy of the mirror current, 3/6 um (1/16 of a unit, 0.25 uA when running), against a sink
* of about half that from bias_n (0.5/4 um beside the 2/2 um bias unit). sense rises once
* the mirror carries about half its final current. The sink is switched off as kick falls,
* so sense then stays at VDD and the copy carries no current.
xcopy sense mirror_gate VDD VDD sg13_lv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsink sense bias_n sink VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsink_on sink kick VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Pull-down on the cascodes' gate while kicking. With the core off the equaliser's inputs
* sit at ground and nothing drives cascode_gate; a constant pull-down here would add to the
* equaliser's offset, so this one goes off with the kick. Three 0.15/20 um in series, because
* two 0.3/2 um leaked enough to put the release row at 0.053 uA at ff, 1.32 V and 110 C
* (0.0496 uA so). A weaker chain costs start-up time at the slow corner and -20 C.
xkick_cascode_1 cascode_gate kick kick_cascode_1 VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkick_cascode_2 kick_cascode_1 kick kick_cascode_2 VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkick_cascode_3 kick_cascode_2 kick kick_cascode_3 VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkick_cascode_en kick_cascode_3 en_p VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Driver as a diode until sense rises. pair_b then starts at mirror_gate, so the Miller
* capacitor holds no wound-up charge, and the sink sets the mirror near its final VSG.
* 12/0.3 um keeps pair_b on mirror_gate while the sink pulls it down; at 1/0.5 um pair_b
* lagged and VREF overshot 13 % (enable bench, fast, 110 C, range 0).
xdiode pair_b sense mirror_gate VDD sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* Brake, twice the bias current into mirror_gate until sense rises. The sink's current is
* PTAT and the mirror's is not, so the diode alone sets the mirror high when hot.
xbrake brake bias_p VDD VDD sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xbrake_on mirror_gate sense brake VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Release: sense, then Q1's own current density through one npn13G2 unit, then bias_n. The
* mirror can pass half its current while node_a is still below Q1's turn-on, where node_a
* equals node_b and the OTA's offset decides, so kick waits for Q1 as well.
xrelease kick sense collector VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsense collector node_a release VSS npn13G2 Nx=1 selft=0
xrelease_bias release bias_n VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Power-down. The long switch on sense keeps its leakage out of the release row at 110 C.
* The sense unit's collector floats in power-down once sense has fallen; after the first
* tilt and the anti-windup switch were added, the enable bench stopped as EN fell (time step
* too small in this npn13G2). This switch to ground (finding 23) did not cure that; the
* integration settings of the benches did (design notes).
xoff_release release en_n VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoff_collector collector en_n VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoff_sense sense en_n VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Anti-windup while the mirror has no headroom. When the supply falls to about 0.75 V the
* mirror runs in triode, the loop asks for more current and the Miller capacitor winds
* mirror_gate 0.11 V past its running VSG (tt, 27 C); on the supply's return that excess
* drove VREF 36.6 % high. While reuvref_headroom raises starve, this switch ties pair_b to
* mirror_gate, so the driver is a diode at the sink's current and the capacitor holds no
* wound-up charge. An NMOS, because pair_b and mirror_gate sit near 0.3 V at the bottom of
* the dip, where the PMOS diode switch above has no gate drive. Pulling sense low as well
* (the diode switch and the brake) left 9.3 %, and its leakage put the enable peak at 10.3 %
* (fast, 110 C, range 0).
xshort pair_b starve mirror_gate VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Disarm while kicking. During a ramp with EN tied high the supply is near string_top for
* microseconds; armed then (in the build that pulled sense low), the ramp start-up at the
* slow corner, -20 C took 22.65 us against 19.2 us, so the monitor acts only after release.
xdisarm starve kick VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* kick_n, high once kick has fallen. The pull-up is a 1/130 copy of the bias current, so
* the threshold stays near an NMOS threshold: on a ramp at the fast corner kick only reaches
* about 0.5 V, and an inverter at half the supply (0.15/4 um devices) read that as released.
* The long stack keeps its leakage out of the release row (6.6 nA from one 0.15/4 um device
* at ff, 110 C).
xkick_invert_p kick_n bias_p VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkick_invert_1 kick_n kick kick_invert VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkick_invert_2 kick_invert kick VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Bias kick ends with kick at the latest. Held by its own copy until about 1.5 us after kick
* fell at the fast corner, 110 C, it kept bias_n 15 mV high and the sink pulled mirror_gate
* past its final value (enable peak 10.8 % at range 0 with the tilt below but no return).
xbias_end bias_kick kick_n VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Tilt while kicking: half a bias unit into node_a. Below Q1's turn-on node_a equals node_b
* at any current, so the OTA's offset and the mirror's and resistors' errors would decide
* which way the loop drives. The tilt lifts node_a by about 30 mV there (half a bias unit
* into R2a), several times their 3-sigma sum, and the nominal circuit starts with up to
* 100 nA into node_b (slow, -20 C).
* Once Q1 conducts, node_a sits on its diode (about 4 kOhm against 60 kOhm at node_b), so the
* same current moves the running balance far less than it would at node_b.
* Two units at Q1's base take the tilt current back as Q1 nears its running density, so the
* tilt fades before the release (enable peak 8.0 against 9.3 % at the fast corner, 110 C,
* range 0). Their emitter switch is a stacked pair to keep its leakage out of the release row.
* They carry selft=0 like the sense unit, because the kit's self-heating stalls at the zero
* current of power-down. The source is small: a copy of the bias unit's 24/12 um put 1.2 pF
* on bias_p and slowed the bias cell's start (ramp settling 18.2 us at the slow corner, 110 C).
xtilt_on tilt_supply kick_n VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtilt_source tilt bias_p tilt_supply VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtilt_switch node_a kick_n tilt VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtilt_return_1 tilt node_a tilt_return VSS npn13G2 Nx=1 selft=0
xtilt_return_2 tilt node_a tilt_return VSS npn13G2 Nx=1 selft=0
xtilt_return_on_1 tilt_return kick tilt_return_on VSS sg13_lv_nmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtilt_return_on_2 tilt_return_on kick VSS VSS sg13_lv_nmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

xwire_kick kick VSS cparasitic c=5f
xwire_kick_store kick_store VSS cparasitic c=10f

.ends reuvref_startup
