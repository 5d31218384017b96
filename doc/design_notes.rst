Design notes
============

Each note is one failure met while building reuvref: what was seen, its cause and the fix.
Figures name the bench, corner and temperature of the ``signoff sim`` run that gave them.
Notes up to Supply rejection are on the first cut, all on the schematic. The later sections
are on the cascoded circuit, and say where the drawn and extracted core was simulated. Runs
before a fix were made on the circuit of that time, and their folders were not kept.

Operating point
---------------

npn13G2 self-heating stalled the operating point
   The DC benches stopped in the cold with the thermal nodes of the 121 npn13G2 units at zero
   current. The units carry at most a few microamperes each, too little to heat them, so the
   first cut set ``selft=0`` on every unit of the core and on the start-up cell's sense unit.
   The extracted netlist of the drawn core does not keep that parameter (see Drawn core), so
   the core's schematic now keeps the kit's self-heating too, and the benches reach their
   operating points with it (1 pS from every node, and the transient operating point).

A PWL supply gave a zero-volt operating point to the AC benches
   The loop and psrr benches ramp the supply with a PWL source, whose value at t = 0 is 0 V, so
   the first ac analyses linearised a dead circuit. The sources carry ``dc {vdd}`` beside the
   ramp, and both benches stop with an error unless VREF is over half its nominal value.

Operating points that fell to the zero state
   The loop bench at the slow corner, -20 C, range 0, and the psrr bench at the slow corner,
   -20 C, both ranges, found the zero state (VREF 0.2 mV) after gmin and source stepping
   failed on the floating release node of the start-up cell and the inner nodes of rppd.
   ``rshunt=1e12`` (1 pS from every node) in loop, psrr, noise and mismatch gave the running
   state at first (VREF 0.8019 V, and 72.0 degrees of margin at the slow corner, -20 C,
   range 0, in a run by hand of the loop deck), with KLU in loop and psrr. KLU later failed
   at the slow corner and -20 C where Sparse converges, and it breaks .noise, so it is off in
   every bench. What holds now: ``.nodeset`` on the running state (the core, the OTA and the
   start-up cell's 28-PMOS restore stack at VDD k/28), an ``op`` that stops the bench with an
   error unless VREF is over half its nominal value, and ``reset`` before each ac or noise
   analysis, because the second ac of a deck started from the first one's state and found the
   zero state at some temperatures. loop and psrr also stop with an error unless M3 still
   carries over 1 uA after the ac runs. When the benches came to share one set of start
   values, the loop bench's OTA output (a net of its probed top level only) lost its own, and
   the loop bench found the zero state again at the slow corner, -20 C, range 0 (the
   ``signoff run`` of .ci/run on a clean clone of commit 9850e60). The loop bench gives that
   net the start value of mirror_gate again.

Core ratios
-----------

R1 from the drift bench
   The first cut had 45 units of R1. The drift bench at the typical corner, range 1, gave
   33.1 ppm/C with 45 units, 4.6 ppm/C with 44 and 29.7 ppm/C with 43 (runs by hand of the
   drift deck with the core typed out at each count, present circuit), so R1 is 44 units, the
   plan's figure, and one unit moves the drift by about 30 ppm/C as the plan said.

Start-up and enable
-------------------

Release at an NMOS threshold, before Q1 conducts
   The plan released kick by an NMOS on node_a. That NMOS conducts from about 0.4 V, where Q1
   carries under 1 nA and node_a equals node_b at any current, so offset decides the
   direction (second review, case 1). The release is now an npn13G2 unit whose base is
   node_a, in series with an NMOS on bias_n, so kick falls only once Q1's own current density
   flows; a restore pull-up of 28 long PMOS in series (15 to 40 nA) recharges kick whenever
   the sense unit stops conducting.

Enable at -20 C stuck at 12.9% of nominal
   enable bench, tt, -20 C, range 1: EN rose after 30 us of power-down and VREF stayed at
   12.9% with kick held at 1.17 V by the restore. With Q1 off, node_a = node_b = 0.14 V, below
   the input pair's common-mode range, so the first stage carried no current; pair_b sat at
   0.48 V, the driver PMOS was on, and it overpowered the kick on mirror_gate (0.84 V). Fix: a
   third kick chain pulls pair_a, the diode node of the first-stage load, so the load turns on,
   pair_b rises and the driver turns off; the OTA then helps the kick.

Start-up at -20 C fell back to zero after an overshoot
   startup bench, tt, -20 C, range 1, with the pair_a kick in: a relaxation cycle of about
   8 us and a final VREF of 40% of nominal. While the supply ramped, the mirror ran in triode
   and VREF overshot to 0.89 V; as the OTA cut the currents back, node_b stayed above node_a on
   the way down (0.547 V against 0.529 V at 8.4 us) and the OTA read 'too much current' until
   the core was off. Cause: the input pair's gates load node_a and node_b alike, and R2b is
   four times R2a, so node_b was about four times slower than node_a. Fix: a 4.8 pF cap_cmim
   on node_a (in the core, as the plan allows: added capacitance goes on node_a), which makes
   node_a the slower node on a fall. Start-up then settled in 13.7 us and enable in 8.8 us at
   tt and -20 C.

Start-up cell's current after release at the limit
   startup bench, fast corner, 110 C, range 1: 0.04994 uA against 0.05 uA. Of it, 14.7 nA was
   the leakage of three kick chains of 0.3/2 um devices, 28.7 nA the release path (restore and
   the sense unit's base current). The chains on the light nodes bias_p and pair_a are now
   0.15/4 um; the chain on mirror_gate keeps 0.3/2 um for its slew.

Loop and supply
---------------

Phase margin of 11 to 30 degrees
   loop bench, tt, range 1: 11.1, 18.4 and 30.4 degrees at -20, 27 and 110 C, crossing at
   570 to 780 kHz, with a 9.6 pF Miller capacitor and a 5 kOhm nulling resistor, below 1/gm of
   the driver, so its zero was in the right half-plane. The non-dominant pole at mirror_gate
   (seven 48/6 um mirror units, about 17 pF) is near 1 MHz. Fix: 28.8 pF (12 units of 40/40 um,
   close to the plan's 27 pF) and about 10 kOhm: 70.8, 73.9 and 78.1 degrees at 350, 300 and
   220 kHz (loop bench, tt, range 1). The cascoded circuit later took it down to 21.6 pF
   (nine units, see Cascoded mirror and equaliser).

Slew of mirror_gate below the plan's figure
   With 28.8 pF of Miller capacitance and a 4.4 uA tail at 27 C, the OTA slews mirror_gate at
   about 0.15 V/us, half the 0.3 V/us of the plan (first review, finding 6). The kick, not the
   OTA, moves mirror_gate at start: the mirror's gate-source voltage slews at 0.70 V/us
   (startup deck, slow corner, -20 C, range 1, run by hand), and the startup and enable rows
   hold at every corner. A slew boost is left for a later revision. With the 21.6 pF of the
   released circuit the slew is about 0.2 V/us. The start-up's last microseconds at the
   slow corner were later traced to the bias kick and to kick's slow fall, not to this slew
   nor to cascode_gate (see Start-up margin).

Supply current over the row at 110 C
   supply bench, tt, range 1: 50.4, 54.2 and 60.8 uA at -20, 27 and 110 C against 60 uA. The
   bias cell, at 46 kOhm of Rs, ran 1.6 uA a branch at 27 C, not 1 uA, and the OTA's eight
   sink units follow it. Rs is now 65 kOhm: 43.3, 45.8 and 50.4 uA (supply bench, tt, range 1).

Measurement
-----------

Noise bench read its check from the wrong plot
   The rppd noise check took its densities from plots named by count, but after the first
   ``let`` the vectors lived in another plot, and the run stopped with an error at every
   temperature. The bench now runs the three noise analyses first and names each plot in one
   expression.

Supply rejection
----------------

The first cut missed the psrr row: 26.7 to 41.5 dB, with 31.1 to 50.8 dB at DC, in the signoff run of
2026-12-24 on commit 1aab512. The cascoded mirror with its equaliser (next section) met it,
47.2 dB at worst in the release run of commit 366b098, and the notes here stay as the record
of the first cut. The 10 kHz end is the worst point at every corner, range and
temperature of that run: with the loop at 300 kHz, its gain at 10 kHz is about 30 dB, and
the mirror's open-loop supply sensitivity there is set by M3's drain at 0.80 V against M1
and M2 at VEB (finding 3b of the first review). The 28.8 pF Miller capacitor lowered the
loop gain at 10 kHz and cost about 5 dB at tt against the 9.6 pF build (psrr bench, tt,
27 C, range 1: 38.2 dB with 9.6 pF in a run before the change, whose folder was not kept; 32.8 dB in the
signoff run named above).

Routes of the plan tried on the mirror earlier in this work, at the slow corner, on the
circuit of that time (the two figures are those recorded for each route; the run folders
were not kept, and none was rerun on the present circuit):

- resistors in series with the drains of M1 and M2: 33.3 and 31.9 dB;
- the mirror in weak inversion with long channels: 37.3 and 34.4 dB;
- self-cascoded mirror units: 31.6 and 30.6 dB;
- cascodes with their wells on their sources: 38.0 and 36.1 dB;
- cascodes on M1 and M2 biased from a replica of string_top: 53.6 dB at DC but 36.5 dB at
  10 kHz, and no running operating point in the cold.

None reached 40 dB at 10 kHz, so the plain mirror stood, and the row went to signoff/pending
with its best figure until the cascodes on M1 and M2, with their gate set by the equaliser,
met it (next section).

Cascoded mirror and equaliser
-----------------------------

These notes come from ``signoff sim`` runs on the schematic while the supply-rejection change
was built (M1 and M2 cascoded, the equaliser, the cascoded bias cell and sink).

Equaliser loop with no margin at 110 C
   equaliser bench, tt, 110 C: -5.9 degrees, crossing at 16 MHz, with only the gates on
   cascode_gate (about 0.2 pF). At 110 C the cascodes leave triode and the loop gain rises.
   A 1.2 pF cap_cmim on cascode_gate is the dominant pole: 85 degrees at 1.3 MHz there.

cascode_gate at the equaliser's floor
   With the cascodes' wells on VDD, cascode_gate fell to 0.150 V at the slow corner, 1.32 V,
   -20 C, where the own row asks for 0.15 V. Their wells now sit on their sources (drain_a,
   drain_b), which removes the body effect: 0.227 V at the worst of the 18 corner points.

Core loop margin with 19.2 pF
   loop bench, fast, -20 C, range 0: 55.9 degrees with 19.2 pF of Miller capacitor, and 49.5 and
   38.1 degrees with nulling resistors of 15 and 30 kOhm. 21.6 pF (nine 40/40 um units) with
   about 20 kOhm gives 63.2 degrees.

Drift after the cascodes
   The cascodes removed the VDS term from the PTAT side and the drift slope turned positive
   (drift bench, 15.7 ppm/C at tt and 28.8 ppm/C at the slow corner). R1 is now 44.5 units
   (44 whole units and a pair in parallel), which gave 8.3 ppm/C at tt.

Release row with the cascode_gate pull-down
   startup bench, fast, 110 C: 0.0533 uA against 0.05 uA with a pull-down of two 0.3/2 um
   NMOS gated by kick. It is now three 0.15/20 um in series.

psrr bench crawling in the transient operating point
   A transient operating point first (100 ns steps for 100 us) ran for over 5 minutes at tt,
   -20 C, range 0. The ac after a transient operating point also fell to the zero state.
   Newton from start values runs first now, and each analysis checks the running state.

Start-up on the cascoded circuit
--------------------------------

These notes come from ``signoff sim`` runs of the startup and enable benches while the
start-up cell was rebuilt on the first cut, on the schematic.

Enable overshoot of 62 % at the fast corner, -20 C
   The bias kick pulled several microamperes out of bias_p, bias_n reached 0.385 V against
   0.30 V final, and the eight sink units pulled mirror_gate to 0.67 V within 200 ns, with pair_b
   following through the Miller capacitor. The bias kick went from 0.15/4 um to 0.15/20 um
   (60, 46, then 25 % on the way), and the driver is now held as a diode until the mirror runs.

Time step too small as EN fell
   enable bench, slow, -20 C: first in the release sensor, whose emitter floated in
   power-down (an en_n switch now holds it), then at VDD, from the inner nodes of the 28-PMOS
   restore stack swinging with kick. The stack is now one long PMOS on bias_p.

First enable and restart differed
   25 % against 5 % overshoot, because pair_b and with it the Miller capacitor's charge floated
   in power-down. The diode switch holds pair_b at mirror_gate, which is at VDD, in power-down.

Hot overshoot of 34 to 40 %
   enable bench, fast, 110 C, range 0. pair_b followed mirror_gate only about 84 % of the way,
   so the driver was weak. The diode switch took it to 13 %, and 12/0.3 um for it, in place of
   1/0.5 um, to 8.8 %.

Release on the mirror copy alone stuck at 54 %
   enable bench, slow, -20 C: node_a stays below Q1's turn-on until about 70 % of the final
   current, where node_a equals node_b and the OTA only creeps, so a release at half current
   came too early. The release now also waits for Q1's own current through the sense unit.

Release on Q1 alone gave 22 %
   With the diode held until Q1 conducted, the fast corners overshot 22 %. The diode now opens
   on the copy of the mirror current, and kick falls on Q1.

Release current of 43 to 68 nA in one build
   startup bench, fast, 110 C: leaky power-down switches (12.5 nA in a 0.3/0.5 um one on
   sense), a hold sink and a short sink switch. Long devices, and no hold sink, gave 25.6 nA.

Drawn core
----------

Extraction drops selft=0
   The extracted netlist carries ``nx`` alone on each npn13G2, so the drawn core simulates the
   kit's self-heating, which the schematic had switched off. On the extracted core at tt,
   range 1, the drift bench gave 2.66 ppm/C, against 5.58 ppm/C with ``selft=0`` typed back
   into a copy of the netlist; the schematic without ``selft=0`` gave 2.66 ppm/C as well, so
   the difference is the model's self-heating, not the layout. The rows are judged on the
   extracted core, with the kit's self-heating.

Operating points that stalled on the extracted core
   Each rppd body of the extracted netlist is its own net, held only by 1e15 Ohm. The drift
   bench sat in gmin and source stepping for over 15 minutes, and the startup bench at the
   fast corner, 27 C, range 1 in its first operating point (singular matrix on those nets and
   on the bipolars' inner nodes) until a 10-minute time-out. ``rshunt=1e12`` (1 pS from every
   node) cured both: 16 to 20 s a drift run, 11.5 s the startup run.

The first lag-capacitor count read zero
   The layout script counted ``cap_cmim`` in the core netlist, and a comment line holds that
   word. It reads only instance lines now.

TopMetal1 can't leave the MIM
   MIM.e counts edges that cross the MIM, so the lag capacitors' top plates are joined on
   TopMetal2 and reach the node_a bus through TopMetal1 away from the MIM. This was chosen from
   the rule's source, and the other way was not tried.

Benches on the extracted core
-----------------------------

These notes come from ``signoff sim`` runs of the DC, AC and transient benches with the
cascoded circuit and the drawn core, extracted.

Gmin and source stepping ran for minutes and failed
   loop bench, slow, -20 C: 4 min 42 s before the fallback, and source stepping can end in the
   zero state. Every operating-point bench now uses ``optran 1 0 0 100n 100u 20u`` (Newton from
   the start values, then the transient search, with both steppings off), and checks VREF,
   string_top, node_a against node_b, mirror_gate, cascode_gate, drain_b and kick after each
   ``op``. The checks are written with ``gt`` and ``lt``, because ``<`` in a ``let`` is read as
   a redirect, and so that a NaN fails.

A dc sweep of temperature drifted off the operating point
   drift bench: after a transient first point, each later point of ``.dc temp`` landed 0.6 to
   15 mV from the operating point found at that temperature, and the box figure read 54 to
   162 ppm/C. The bench now takes one checked operating point at each of the 14 temperatures.

The transient benches stalled in their first operating point
   The startup, enable, dip, startup_skew, main and supply benches start at zero supply, and
   without 1 pS from every node their first operating point sat for minutes on the extracted
   core's rppd bodies (7 to 20 minutes a run under load). With ``rshunt=1e12`` the four
   start-up benches ran at every corner in 5.2 minutes on 8 cores.

Slow start on a ramp at the slow corner, -20 C
   startup bench, range 1: 27.55 us. The 10/10 um coupling capacitor against about 0.2 pF of
   kick-device gates lifted kick to only 0.58 V, and the bias kick, sized for the first cut's
   1 pF bias_p, barely moved the 12 pF of the long bias mirror. A 20/20 um coupling capacitor
   gave 18.7 us. A bias kick four times stronger gave 16.1 us but overshot VREF by 28 % after
   the enable edge at the fast corner, -20 C, range 0 (11.0 % at range 1), and twice as strong
   by 19 % at 110 C, so the bias kick stays at two 0.15/20 um.

Supply dip and the skewed enable
--------------------------------

These notes come from ``signoff sim`` runs of the dip, startup, enable and startup_skew
benches on the schematic at the point named, unless a note names the extracted core or a
copy of a run's deck. Each figure is the row's worst over the points run.

Slow return from a dip to 0 V
   dip bench, slow, -20 C, range 1: VREF settled 32 us after the supply returned, against
   20 us. On the falling edge the coupling capacitor pushed kick from ground to -0.58 V, where
   only the drain junctions stopped it, and on the return kick rose to only 0.45 V (0.8 of VDD
   from a precharged 0 V), so the kick devices barely conducted. An NMOS with its gate on VSS
   now stops kick about a threshold below ground: 12.9 us.

Overshoot after a dip to 0.75 V
   dip bench, tt, 27 C, range 1: 36.6 %, and 16 of 18 points over 10 % (the extracted core in
   the ``signoff run`` of commit 4642c39: 36.7 % at worst). At the bottom the mirror runs in
   triode, the loop asks for more current, and over the 5 us there the Miller capacitor winds
   mirror_gate 0.11 V past its running VSG (0.155 V across the capacitor against 0.032 V
   running). On the 1 us return the first stage slews that back at 4 uA into 21.6 pF, about
   0.2 V/us, and the excess current charges the 5 pF load, so VREF follows VDD up. The attempts,
   in order:

   1. 1 to 2 pF from VDD to mirror_gate (first cut): no change. The likely reason, not
      checked by a run: the Miller loop keeps mirror_gate's impedance low at high frequency.
   2. A monitor on string_tap that switched the OTA's tail off while the supply was low:
      40.0 %. The frozen loop could not take the return's overshoot back, and the overshoot
      itself held string_tap high, so the freeze outlasted the dip.
   3. A one-way slew boost, an unbalanced pair on node_a and node_b pulling pair_b down
      through a mirror: 23 to 28 % with boost devices of 4 to 12 um; at 24 um it drove the core
      past its final state into the zero state (16 % final).
   4. The anti-windup switch described below: at most 4.1 % on the 0.75 V dips at every
      corner before the monitor's currents were cut for supply rejection, and at most 5.5 %
      with them cut (schematic); the dip rows of the extracted core are in README.md.

   Diagnosis runs on copies of the deck, tt, 27 C, range 1: an ideal clamp of the Miller
   capacitor's voltage at 0.05, 0.065 and 0.08 V gave 7.9, 15.1 and 20.0 %, so the windup has
   to stay within about 20 mV of the running value, and that value moves from 0.016 to 0.040 V
   over the corners; a first-stage tail of 2, 3 and 4 times 4 uA gave 24.6, 14.3 and 6.1 %;
   an ideal supply detector that pulled the start-up cell's sense node low below 0.9, 0.95 or
   1.0 V gave 1.0, 0.14 and 0 %. So the loop must not wind up while the mirror has no room.

The anti-windup switch
   reuvref_headroom compares M3's source-drain voltage against a PMOS diode at VDD, through a
   sense PMOS whose source sits on string_top; starve rises once the voltage falls under about
   0.13 V (tt, 27 C). Its first two forms were an NMOS pair with a PMOS load, whose inputs sat
   near VDD: at 0.75 V the output swing was too small, and it fired late or not at all (23.5
   and 36.7 % at tt, 27 C, range 1). The sense device on the diode's gate fixed that. What
   starve acts on:

   - Pulling sense low, so that the diode switch and the brake of the start-up cell act: 5.1 %
     at tt, 27 C, then 13.3 % at worst over the corners, and the ramp start-up at the slow
     corner, -20 C took 22.65 us, because the monitor acted during the ramp too. Disarmed
     while kick is high: 19.2 us, but 14.4 % at the slow corner, 27 C, range 0, because at
     0.75 V the PMOS diode switch has little gate drive; and its leakage onto sense put the
     enable peak at 10.3 % (fast, 110 C, range 0, against 8.3 % without it).
   - An NMOS from pair_b to mirror_gate, gated by starve, alone: the driver is a diode while
     starved, and the capacitor holds no wound-up charge. At most 4.1 % on the 0.75 V dips.

Supply rejection lost to the monitor
   psrr bench, slow, 110 C, range 1: 27.2 dB, with a sense device of 16/2 um against a diode
   at one bias unit and a sink of 1/16 of one. The sense device draws from string_top in the
   running state a current exponential in VDD - string_top, a path from the supply into the
   string (that current was not measured in this build). With the diode at 1/8 of a bias unit, the sense device
   four times wider and 1/16 of a bias unit against it, it drew 1.7 nA (fast, 110 C, 1.08 V,
   range 1; 44.3 dB at DC there). With a sense device of the diode's own size and a sink of
   four 0.3/36 um devices in series (about 2 nA), the threshold ratio stays 64 and the worst
   supply rejection is 46.0 dB (fast, 110 C, 1.08 V, range 1) against 47.3 dB without the
   monitor. A smaller sink would release starve too slowly after the dip.

Enable with an imbalance into node_b stuck at 42 %
   startup_skew bench, slow, -20 C, skew into node_b, enable edge: VREF stayed at 42.3 % with
   kick high and 2.33 uA in the release path, on the schematic of commit a0af307 (the
   extracted core passed at 97.23 % in the ``signoff run`` of commit 4642c39). Below Q1's
   turn-on node_a equals node_b, and the imbalance held the OTA against the kick, with sense
   at the copy's threshold. A tilt of about 8 nA out of node_b while kick is high gives 13 us
   there; stronger tilts raised the enable peak at the fast corner, 110 C, range 0 to 14 %
   (a 0.5/4 um sink) and 10.4 % (0.3/8 um).

Time step too small as EN fell, again
   enable bench, slow, -20 C: after the tilt and the anti-windup switch were added, the run at
   range 0 stopped at the EN edge with a time step too small in the start-up cell's sense
   unit, which sits saturated (collector at kick, 6 mV) while running. Removing any one of the
   new devices let it pass, and a power-down switch on the unit's collector moved the stop to
   range 1, so it was the integration and not one device. ``trtol=1`` (from 7) in the four
   transient benches passes every point; the four benches on the extracted core at every
   corner took 5.6 minutes on 8 cores with it.

Planted faults
--------------

One R1 unit missing passes the drift row
   With R1 at 43 units in place of 44 (first cut), the drift bench gave 27.8 to 36.1 ppm/C over
   the three corners, inside the 50 ppm/C row, so a slip of one unit is not caught by drift.
   The planted slip types 34 whole units in place of 44, which gave 355 ppm/C at tt, range 1.

Model bench
-----------

All runs in this section are ``signoff sim signoff/reuvref.toml model`` on the extracted core,
on the working tree of the day before commit 1268409 unless a commit is named.

A behavioural loop around the core fell to the zero state
   The first core-alone deck closed the loop with a behavioural amplifier (node_a equal to
   node_b, branch currents 4:1). Its dc sweep of temperature found the running state at
   -40 C and the zero state (3.7 pA) from -25 C on, and one version took 100 s. The bandgap's
   zero state is a solution of that loop as well. The bench now drives both branch nodes at
   one voltage, sweeps it over 60 mV around a first guess at each fit temperature (temperature
   the inner sweep, 3.3 s in all), and finds the root of I_A/I_B = 4 by a cubic through the
   four points around the crossing.

The input pair's gate current at the fast corner
   With the pair's drains and tail at ground, the model missed the transistors by 2.66 mV at
   the fast corner, -20 C, range 1 (1.57 mV at range 0), against 0.2 to 0.8 mV elsewhere.
   Biased near its running point (drains 0.41 V below the supply, tail 0.36 V below the
   gates), the core alone gave 2.15 mV less at the top of the string there. The tail's bias
   moved it by 0.03 mV for 60 mV and the drains not at all. Over the 24 runs the largest
   error is now 0.48 mV (fast, -20 C, range 1).

The mirror's fixture loops found wrong states, then hung
   The first mirror-alone deck set M2's current with one behavioural loop on the gate and held
   drain_b at string_top with a second. The second loop's sign was wrong, and at tt the dc
   sweep found drain_b 77 mV below string_top at -12.5 and 15 C (mirror ratio 1.6). With the
   sign mended, the copy with the R1 slip (a planted fault) found a state with a gate far
   beyond the rails at 97.5 C. With both outputs held within the rails, the same copy ran at
   tt, range 1, and then hung for 19 minutes in ngspice's transient operating point at tt,
   range 0, in the ``signoff run --release`` of commit 9d08eb9, on inputs that differed from
   the first in the ninth digit. The deck now has no loop: the drains of M1 and M2 are driven
   at string_top's voltage (drain_a by its hierarchical name), the gate is swept over 0.5 V,
   and the ratios are read where M2's current, its drain source's and node_b's together,
   equals I_B. M1/M2 is 4.000001 there at -40 and 125 C. Driving drain_b alone, with the
   cascodes' gate fixed, left M1's drain to its cascode and gave 3.9934 and 4.0051.

Supply sensitivity from an unsettled reference
   A 0.1 V supply step 15 us after the enable edge gave 5.7e-4 /V at tt, 27 C, range 1,
   against 3.9e-4 /V between 1.08 and 1.32 V in the comparison run: the reference had not
   settled to 10 uV. At the slow corner, -20 C, range 1, a step 20 us after the edge gave
   1.19e-3 /V against -2.8e-4 /V from the comparison run. The step now waits 30 us after the
   edge, which gave -4.4e-4 /V there and 2.8e-4 /V at tt, 27 C. The step changes VREF by only
   20 to 50 uV, so the figure scatters by about 2e-4 /V with reltol 1e-4. That is worth under
   0.05 mV at the far supply end.

One start-up transient with EN toggled took 27 s
   The first fit run held the ramp, an EN pulse and the supply step in 115 us with
   ``trtol=1``; it took 27 s of the run's 64 s. With the start-up level taken from a slow
   supply fall (below), the ramp no longer needs EN high, so one run of 70 us with the
   default trtol holds it all: a 10 us ramp with EN low, EN rising at 15 us, the supply step
   at 35 us and the fall from 55 us.

The start-up level from the ramp was 1.03 V at the fast corner
   Backing the trigger out of the ramp's 10 % point by the enable's delay gave a start-up
   level of 1.03 V at the fast corner, 110 C, so the model would have switched VREF off on a
   droop to 1.0 V, where the circuit still regulates. The level is now the supply at which
   VREF falls 1 % out of regulation on a 15 us fall to 0.5 V: 0.95 V there, 0.92 V at tt and
   0.89 V at the slow corner, -20 C.

The agreement was refused as lacking its prefix
   signoff took error_mv = 0.0396 at the slow corner for a figure printed without its unit's
   prefix. The bench lists error_mv and vref_pct in ``as_printed``.

Two simulators, two readers
   Verilator's ``$sscanf`` returns -1 when a line ends before its last conversion, although
   the earlier ones matched, and Icarus Verilog 13 has no associative arrays, no unpacked
   array parameters and no ``inside``. The model's reader splits each line into strings and
   checks the value's form itself. Its first check let ``0.0863.5`` through as 0.0863
   (found by the model's testbench); it now reads a sign, digits with one point and an
   optional exponent, and nothing else.

Five planted faults shared eight cores one each
   signoff gives each fault a share of the jobs, eight over their number. With a second entry
   for the R1 slip (on the model's own drift beside the drift row), five faults got one job
   each, and the drift bench's six runs of about two minutes then ran one after another on one
   core, with the model bench's 18 runs of the slope fault on another, in the
   ``signoff run --release`` of commit 9d08eb9. The R1 slip is now judged on model_drift
   alone (347 to 371 ppm/C on the slipped copy in ``signoff sim`` at every corner, against
   50), so four faults get two jobs each. The drift row caught the same slip at 305 to 357
   ppm/C in the run of commit 41849fc.


.ci/run took 33.5 minutes
   The .ci/run of commit e0886e6 on a clean clone passed (SIGNOFF PASS for both
   configurations) in 2012 s, against 1567 s for commit 41849fc. Its spec check took 1499 s
   (1000 s for 41849fc) for about 11,400 s of simulation on eight cores, of which the model
   bench's 24 runs were 666 s. The folders of the 41849fc run do not give its per-bench times,
   so where the rest of the difference came from was not measured. The benches
   that start from an operating point spent most of each run in the transient that finds it
   (optran, a 20 us ramp and 100 us in all). psrr, loop, equaliser and mismatch now take a
   10 us ramp and 40 us, which is 21 us past the slowest start-up (slow, -20 C, 19 us from
   the start of a 10 us ramp): the psrr run at slow, -20 C, range 1 took 15.1 s against
   23.1 s, with its worst rejection the same to 1e-5 dB, and the spread of 40 samples at
   range 1 came out at 1.425559 % as before. In the drift bench 40 us left the operating
   point at 0 C out of the running state (slow, range 1), so it takes a 20 us ramp and 50 us
   (15.2968 ppm/C there, as before). The noise bench's rppd check failed with either
   (a ratio of 2.8e12), so it keeps 100 us. These runs were ``signoff sim`` at the slow corner
   (-20 and 110 C, range 1), the fast corner (-20 and 110 C, range 0) and tt (40 samples).

Model start-up and the committed files
--------------------------------------

The model settled before the transistors
   The model's start-up delay and time constant were fitted to the 10 and 90 % crossings of
   VREF after the enable edge. At tt, 27 C, range 1 the model then reached 1 % of its final
   value at 6.4 us against the transistors' 9.1 us, because the transistors' last percent is
   slower than their rise, so a system check timed on the model would start too early. The
   fit now matches the 50 % crossing and the 1 % settling (benches/model_fit.py), and the
   bench prints both settling times. In ``signoff sim signoff/reuvref.toml model`` at every
   corner, temperature and range on the working tree that became commit ebe7a87, before its
   coefficient files were rewritten,
   the model settled 0.010 to 0.072 us after the transistors, the transistors in 6.97 to
   11.53 us.

The committed files were never compared
   The rows compared only the file that the model bench fits in its own run. The committed
   files, which full-chip simulation loads, were fitted at each corner's own temperature, so
   the tt file settled 2.6 us before the transistors at -20 C. The bench now also runs the
   corner's committed file against the same transistor run (rows model_committed and
   model_committed_settle), and ``make coefficients`` fits every corner at -20 C on range 1,
   where each corner starts slowest (9.04, 11.53 and 7.49 us at tt, slow and fast in the run
   above). ``make coefficients`` first stopped at the fast corner, because the sim that writes
   the new file also judges the stale one and exits non-zero on its miss; it now copies the
   file whenever the bench printed its figures, and prints the rows.

Latch-up ties in the drawn core
-------------------------------

Collector strips beyond 20 um of a contacted tie
   The first drawing had one contacted tie, the ptap ring around the whole core, and passed
   signoff's DRC, because the kit's LU.b counts any p+ Activ in PWell as a tie and the cells'
   own uncontacted p+ rings sit beside every collector. layout/latchup.py, run on the GDS of
   commit 1240a2f, found 72 of the 125 N+ areas in PWell with parts beyond 20 um, the worst
   49.92 um. Fix: contacted ptap lines on VSS between the bipolar sites and around the dummy
   ring, joined to the ring on Metal1, with the sites moved apart by the same gap on each side
   of the centre so that the common centroid holds (tests/test_layout_core.py). The worst
   distance is now 11.00 um, DRC and LVS pass (``signoff run signoff/reuvref_core.toml --only
   drc,lvs``, area 20623 um2), and ``signoff sim signoff/reuvref.toml mismatch drift loop``
   on the extracted core gave a spread of -2.04 to +1.40 % (3 sigma about the mean 1.72 %),
   drift 4.93 to 15.54 ppm/C and phase margin 62.27 deg at worst, against -2.00 to +1.43 %,
   15.5 ppm/C and 62.2 deg before. The spread moved because the extracted netlist lists its
   devices in another order (the two netlists were compared), so the fixed seed draws them
   differently.

Crossings of the specification's ranges
---------------------------------------

``make crossings JOBS=2`` ran the main, loop, psrr, equaliser, startup and enable benches
through ``signoff sim signoff/reuvref_crossings.toml`` at six crossings that the three corners
do not visit, each at -20, 27 and 110 C and both ranges, on the circuit of commit 1240a2f with
its extracted core (before the latch-up ties): ss MOS with bcs passives at 1.08 V (ss_bcs), ff
MOS with wcs passives at 1.32 V (ff_wcs), the slow corner at 1.32 V (slow_high), the fast
corner at 1.08 V (fast_low), and tt at 1.08 and 1.32 V. It took 54 minutes. Every row was met;
the worst points were:

========================  ============  =========================================
Row                       Worst         Where
========================  ============  =========================================
VREF error                -0.71 %       fast_low, range 1, 110 C
core loop phase margin    63.2 deg      fast_low, range 1, -20 C
equaliser phase margin    82.4 deg      fast_low, range 1, 110 C
psrr, DC to 10 kHz        45.9 dB       fast_low, range 1, 110 C
psrr at the supply ends   44.1 dB       ff_wcs at 1.08 V, range 1, 110 C
cascode_gate, running     0.204 V       ss_bcs, range 1, -20 C
startup settling          18.3 us       ss_bcs, range 1, 110 C
startup peak              9.97 %        ss_bcs, range 0, 110 C
start-up release current  0.031 uA      ff_wcs, range 0, 110 C
enable settling           10.35 us      slow_high, range 1, -20 C
enable and restart peak   3.90 %        tt_high, range 0, 110 C
power-down VREF           2.63 mV       ff_wcs, range 1, 110 C
power-down current        0.78 uA       ff_wcs, range 0, 110 C
========================  ============  =========================================

The start-up peak at ss_bcs, range 0, 110 C is 9.97 % against the 10 % of its row, the
thinnest margin found. ss MOS with low-resistance passives at 1.08 V is the case, so the
startup bench was run again at every crossing on the new start-up cell of commit 30ac2a3
(``signoff sim signoff/reuvref_crossings.toml startup --corner ss_bcs,ff_wcs,slow_high,fast_low,tt_low,tt_high -j 4``,
Start-up margin, below). Every row was met: settling 17.4 us at worst (slow_high, range 1,
110 C), peak 5.77 % (slow_high, range 0, 110 C; 5.03 % at ss_bcs), and the start-up cell's
current after release 0.039 uA against 0.05 (ff_wcs, range 0, 110 C), up from 0.031 uA.

Curvature of VREF
-----------------

These are the first measurements for the curvature-correction trim, which is not built yet.
``make curvature-fit`` runs the drift bench (14 temperatures from -20 to 110 C) on the
extracted core at tt, slow and fast, both ranges, and fits each curve with
benches/curvature_fit.py to

   VREF = a + b (T - T0) + c [T ln(T/T0) - (T - T0)],  T0 = 300.15 K.

The bracket and its slope are both zero at T0, so a is VREF at 27 C, b/a is the tilt there
and c is the T ln T term. The bow is the peak-to-peak residual of the best straight line,
and the fit residual is that of the three-term fit. The last column removes each run's own
c term and keeps its tilt, which is the best that a perfect curvature correction could give
with today's R1. The figures below are from ``make curvature-fit JOBS=2`` at commit 225cf38.
The circuit files were those of that commit, and the fit script and make target were not
yet committed. The signoff command inside the target is
``signoff sim signoff/reuvref.toml drift --corner tt,slow,fast -j 2 --out build/curvature/drift``.

======= ===== =========== ======= ========= ======== ===== ======== ======= ==========
Corner  Range VREF, 27 C  Tilt    c         c/a      Bow   Residual Box     Box, no c
======= ===== =========== ======= ========= ======== ===== ======== ======= ==========
\               V           ppm/C   uV/K      ppm/K    mV    mV       ppm/C   ppm/C
tt      0     0.49906     +4.05   -47.8     -95.7    0.348 0.060    4.93    4.84
tt      1     0.79845     +3.58   -77.8     -97.4    0.564 0.091    5.35    4.33
slow    0     0.50185     +20.44  -53.8     -107.2   0.382 0.051    15.54   21.02
slow    1     0.80295     +20.31  -87.0     -108.4   0.615 0.076    15.30   20.84
fast    0     0.49738     -4.18   -37.8     -76.0    0.287 0.064    8.67    3.66
fast    1     0.79561     -5.97   -63.4     -79.7    0.475 0.095    10.36   5.33
======= ===== =========== ======= ========= ======== ===== ======== ======= ==========

The curvature is about -97 ppm/K of VREF at tt, -108 at slow and -78 at fast, the same on both
ranges because range 0 is a tap of the same string. It leaves 0.29 to 0.61 mV of bow. The
tilt, though, runs from -6 ppm/C at fast to +20 ppm/C at slow, and that spread sets the
drift at the corners. No static code can correct it. Removing each corner's own curvature
takes tt from 5.35 to 4.33 ppm/C and fast from 10.4 to 5.3 ppm/C, but makes slow worse
(15.3 to 20.8 ppm/C), because at slow the bow hides part of the tilt.

The fit residual is 0.05 to 0.10 mV peak to peak, about a sixth of the bow. Most of it is an
upturn of 30 to 60 uV at 110 C, seen at every corner, which a T ln T term cannot follow.
Fitted without the 110 C point, c is 5 to 11 % larger in magnitude (-83.7 uV/K at tt,
range 1). We did not trace the upturn's cause.

The correction by hand
~~~~~~~~~~~~~~~~~~~~~~

The counts give the operating point at 27 C (rppd unit 1.36 kOhm): I_B = VREF/(2 R3) =
4.08 uA, the PTAT current VT ln 32/R1 = 1.48 uA, Q1 5.93 uA in nine units (0.658 uA a unit)
and VEB1 = 0.664 V. Let Q3 be biased by a copy of I_B. Both currents carry the resistors'
1/R, which cancels in their ratio, so

   VEB1 - VEB3 = (k/q) [T ln(T/T0) - (T - T0)] + (k/q) (1 + ln rho) (T - T0) + VT0 ln rho,

with rho the ratio of Q1's current density to Q3's at 27 C. With Q3 at e times Q1's density
(rho = 1/e) the slope term vanishes and the constant is -VT0 = -25.9 mV. Every 1 % of error
in that density ratio leaves a slope of about 1 ppm/C at 0.80 V.

The route into node_a and node_b places R4b from Q3's emitter to node_b and R4a = R4b/4 to
node_a. Q1 keeps four times the PTAT current and dVBE stays the same, so I_B gains
(VEB1 - VEB3)/R4b and VREF gains g (VEB1 - VEB3) with g = 2 R3/R4b. To cancel c = -77.8 uV/K at tt, range 1, we need
g = 77.8/86.17 = 0.903, which gives R4b = 217 kOhm (159.5 units), R4a = 54 kOhm and
R2b/R4b = 1.18. The same R4 serves range 0, whose c is 0.61 of range 1's (the tap is 0.625
of the string). The constant is g times -25.9 mV, that is -23.3 mV or -2.9 %, which each
code's own R3 tap must take back. One unit at the top of the 72-unit string is 1.4 %, so
the taps need sub-units.

Q3's load moves this. R4a and R4b together draw 5 (VEB3 - VEB1)/R4b, about 0.6 uA of Q3's
4.08 uA, and that current is itself nearly PTAT, so the density that zeroes the slope is no
longer e. With Q3's current solved together with its load, two Q3 units on one mirror unit
come to 2.55 times Q1's density at R4b = 167 kOhm and add +6.5 ppm/C, and three units add
+51 ppm/C. Q3's density, after its load, must therefore be set to within about 2 %.

The route into the R3 string from its own copy holds a copy of node_a, which takes the
current (VEB3 - VEB1)/R4' from Q3, and a mirror sinks the same current from string_top, so
g = R3/R4' and R4' = R4b/2. Q3 gives up only (VEB3 - VEB1)/R4', about 0.25 uA. With two units
the hand model gives 2.89 times Q1's density, R4' = 101.5 kOhm (75 units) and -6.1 ppm/C.

Spread. We used the plan's sigmas (npn13G2 unit 2.61 mV, OTA 0.5 mV, mirror 0.30 %,
resistors 0.09 %) and a 0.5 mV offset for the copy's amplifier, with small-signal gains
solved at 27 C by a short script in the run folder (build/curvature/hand). The strength is
the one that nulls c in the experiment below, g = 0.79 (R4b = 247.5 kOhm, R4' = 124 kOhm).
The "1.72 % to" column scales the measured 3 sigma about the mean of the extracted core by
the modelled change. The last column is from 40 mismatch samples of the schematic at tt,
27 C, range 1 (3 sigma about each variant's mean), with every variant run on the same seeds
as today's circuit (see the experiment below).

================= ======== ========== ========== ==== ============ ======= ========= =======
Route             Zb - 4Za OTA        Q1         Q2   Q3, copy     3 sigma 1.72 % to Samples
================= ======== ========== ========== ==== ============ ======= ========= =======
\                 kOhm     gain, %    gain, %    %    %            %       %         %
today             43.4     4.51, 0.28 4.22, 0.46 0.13 none         1.91    1.72      2.15
node_a and node_b 34.0     5.75, 0.36 4.98, 0.54 0.14 0.16         2.26    2.09      2.54
string, node_a    43.4     4.81, 0.30 5.24, 0.57 0.14 0.19         2.27    2.11      2.50, 2.54
string, own Q1    43.4     4.51, 0.28 4.22, 0.46 0.13 0.21         2.01    1.83      not built
================= ======== ========== ========== ==== ============ ======= ========= =======

At the hand strength (R4b = 167 kOhm) the loop's transimpedance falls to 30.9 kOhm, and the
route into node_a and node_b reaches 2.41 % in the model. That agrees with the design
review's 31.0 kOhm and 2.5 %. Injection into the string leaves the loop alone. But a copy of
node_a still passes Q1's error to VREF a second time, at gain g, so it costs as much spread
as the route into node_a and node_b. The samples agree: 2.50 % with an ideal copy and 2.54 %
with the transistor copy, against 2.54 % into node_a and node_b and 2.15 % today. Only a
copy with its own replica of Q1, whose error is independent of Q1's (nine units, 0.87 mV),
would keep the added spread near a tenth of a percent. That route was not built.

A correction fixed at tt that cancels c exactly and adds no slope would take tt, range 1 from
5.35 to 4.46 ppm/C, range 0 from 4.93 to 5.08, fast from 10.4 to 4.9 and slow from 15.3 to
20.9 ppm/C (the measured curves plus the correction term). Taking out the 0.56 mV bow alone
gains less than 1 ppm/C at tt. What matters more is the slope that the correction adds
through Q3's density. That slope can be chosen to cancel tt's +3.6 ppm/C, but it moves slow
and fast by the same amount.

Schematic experiment
~~~~~~~~~~~~~~~~~~~~

Both routes were built as a block added inside the top level, in decks that are kept in the
working tree's build/curvature/experiment, not in spice/. Each variant has Q3 as two npn13G2
units on one extra 48/6 um mirror unit, with rppd units for R4. The route into node_a and
node_b uses R4b of 184 units and R4a of 46. The route into the string uses R4' units from Q3
to a copy node. A two-stage copy amplifier holds that node at node_a, and two NMOS sink
units take the current there while two more sink it from string_top. A diagnosis variant
replaces the amplifier and its mirror with an ideal voltage copy and an ideal current
mirror. It exists only in that folder, to separate the correction itself from the copy's
error. make_experiment.py there writes every variant into signoff's own drift deck of a
schematic run, which came from
``signoff sim signoff/reuvref.toml drift --corner tt --schematic -j 2 --out build/curvature/experiment/base``
and the same command with ``--corner slow,fast --at range=1`` and ``--out .../base_corners``.
Each deck was then run by ``ngspice -b run.sp`` and fitted with benches/curvature_fit.py.
The schematic core gave the extracted core's drift to four digits (5.3462 against
5.3461 ppm/C at tt, range 1).

Box drift, bow and tilt (ppm/C, mV, ppm/C). VREF is at 27 C, range 1.

=========================== ====== =================== ============ =================== ==================
Variant                     VREF   tt, range 1         tt, range 0  slow, range 1       fast, range 1
=========================== ====== =================== ============ =================== ==================
today                       0.7985 5.35, 0.564, +3.6   4.93, 0.348  15.30, 0.615, +20.3 10.36, 0.475, -6.0
string, ideal copy, R4' 75  0.7720 1.60, 0.166, -2.0   1.65, 0.111  not run             not run
string, ideal copy, R4' 91  0.7764 1.90, 0.095, -2.1   1.52, 0.066  13.92, 0.070, +13.8 9.12, 0.174, -10.8
string, transistor copy, 91 0.7755 16.93, 0.128, -16.9 16.38, 0.076 not run             not run
node_a and node_b, R4b 184  0.7788 7.58, 0.091, +7.4   8.15, 0.054  22.89, 0.129, +23.3 1.13, 0.126, -1.4
=========================== ====== =================== ============ =================== ==================

With R4' of 91 units or R4b of 184, both routes remove the curvature. At tt, range 1, c falls
from -77.8 to between -13 and +1 uV/K and the bow from 0.56 to about 0.1 mV, which is the fit
residual. The slope that each route adds decides the drift. Into node_a and node_b, two Q3 units add +3.8 ppm/C,
which makes tt worse (7.6 ppm/C) and slow worse (22.9) but brings fast to 1.1 ppm/C. Into
the string with an ideal copy, -5.7 ppm/C takes tt to 1.9 and slow to 13.9, while fast
barely moves (9.1). The constant is -2.5 % into node_a and node_b and -2.8 % into the
string. With the transistor copy, the copy's offset drift swamps the correction (16.9 ppm/C), as
the second note below describes.

The spread samples came from
``signoff sim signoff/reuvref.toml mismatch --corner tt --at range=1 --schematic -j 2 --out build/curvature/spread/base``
(today's circuit, -2.19 to +2.11 % in its own row), with make_experiment.py writing each
variant into every sample's deck. The added devices come last in the netlist, so the
existing devices draw the same values. Each sample's OTA offset matched today's with a
correlation of 1.000. The variants' VREF spread is 2.50 % (ideal copy), 2.54 % (transistor
copy) and 2.54 % (node_a and node_b), 3 sigma about their own means. The difference from
today's VREF has a sigma of 1.6 to 1.8 mV and a correlation of +0.46 to +0.56 with today's
error, which is the second pass of Q1's error.

Not run: the spread at range 0, on the extracted core or at any other strength, start-up,
supply rejection, loop margin, the extracted core with the correction in it, switches and
codes, range 0 at slow and fast, and the transistor copy at slow and fast.

Failures met in the experiment
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The copy amplifier could not reach its sink's gate
   The first copy, a single-stage amplifier (4/4 um pair) on a 1/10 um sink, held the copy at
   0.614 V against node_a's 0.655 V at tt, 27 C, and VREF fell to 0.735 V. The sink needed
   only 0.39 V of gate, which is at the amplifier's tail (0.36 V). A 1/8 um pair, which drops
   the tail to 0.28 V, and 0.3/20 um sink units, which need about 0.5 V, fixed it.

The copy's offset drifts with temperature
   With the load sized so that the output matched its diode at 27 C, the single stage's offset
   was -1.08, -0.09 and +1.31 mV at -20, 27 and 110 C, and the drift came out at 18.6 ppm/C
   (tt, range 1, R4' of 75 units). A second stage whose driver is a load unit, which is how
   the core's OTA cancels its own systematic offset, still moved +0.23, -0.22 and -1.41 mV
   (75 units) and gave 16.9 ppm/C (91 units). Its first stage has a gain of only about 40 at
   these sizes, judged from how far its output moved against the offset. This is not fixed.
   For 1 ppm/C the copy must hold its offset to about 0.1 mV over the range.

The hand R4' over-corrected by a fifth
   R4' of 75 units left c at +16.2 uV/K (tt, range 1, ideal copy). In that deck
   VEB3 - VEB1 read 27.05, 27.62 and 26.97 mV at -20, 27 and 110 C, a T ln T coefficient of
   about -95 uV/K against the -86 of the hand model, whose treatment of Q3's load is first
   order. 91 units null c (+0.56 uV/K).

Start-up margin
---------------

The ramp start-up at the slow corner, -20 C, range 1 settled in 19.05 us against 20 us. The
diagnosis runs were copies of the startup deck of a ``signoff sim`` run there (extracted
core) that save the start-up nodes. Where a note names an ideal source or a forced edge, it
sat in such a copy and never in the product. The figures after each fix are from such
copies too, and the final ones from ``signoff sim`` of the startup and startup_skew benches
at the slow corner, every temperature and range (16.85 us at worst, at -20 C, range 1).

The last microseconds were not the equaliser
   VREF was 0.742 V at 15 us with node_a 13 mV above node_b, so the core loop itself was
   still off balance. mirror_gate was within its 10 mV band by 13.25 us, but 1 % of VREF
   needs it within about 0.65 mV. cascode_gate held at its final 0.227 V from the start by
   an ideal source gave 18.75 us, the kick-gated pull-down removed 18.95 us, and an
   equaliser tail of two and four units 19.05 us, so cascode_gate only followed. The OTA's
   first stage gave about 0.3 uA then, far below its slew current, so the slew of
   mirror_gate did not set the margin either.

The bias kick overshot the bias cell
   The bias kick held bias_p down until kick fell (13.3 to 16.5 us), bias_n peaked at
   0.345 V against 0.3285 V, and the core loop tracked the OTA's tail and sink through the
   bias cell's slow recovery. bias_n forced to its final value after 13.6 us gave 17.4 us,
   and the bias kick cut at 12.5 us 17.55 us. The bias kick is now released by a copy of the
   bias current (bias_kick in reuvref_startup), which gave 17.45 us with the coupling below.
   A copy of 0.3/2 um released too early when hot (18.05 us at 110 C) and 0.3/6 um too late
   when cold (17.9 us), so the pass PMOS has its gate on bias_n and the copy is 0.3/10 um.

Released on the bias alone, the skewed enable stuck
   startup_skew bench, slow, -20 C, imbalance into node_b, enable edge: 36.9 % of nominal
   with kick high, as before the tilt. The copy drew the kick store down while kick waited,
   and the bias cell ran without the overdrive that had helped the kick there. With the gate
   of the pass on bias_cascode it stuck at 37.0 %. A device on node_a in series with the
   copy now holds the bias kick until Q1 nears its turn-on: 98.39 % in 11.2 us there.

Kick took 3 to 5 us to fall
   One sense unit carries about 0.2 uA at Q1's density, into the 0.6 pF of the coupling
   capacitor, while the kick on mirror_gate and cascode_gate faded out and the core loop
   tracked it. A forced discharge at 13.6 us gave 18.3 us. Two and four sense units gave
   18.75 and 18.65 us but raised the release current 1.7 and 3 times (0.0246 against
   0.0137 uA at the slow corner, 110 C, with two). kick is now fed from a store (the
   coupling capacitor) through a 0.15/20 um PMOS, so the sense unit discharges only the
   gates: 16.65 us in ``signoff sim``, before the device on node_a above, and 16.85 us with
   it. A 0.15/60 um pass followed the ramp too slowly (27.85 us) and 0.3/2 um held kick up
   against the sense unit (17.2 us).

A stronger ramp kick alone
   A 28/28 um coupling capacitor lifts kick to 0.86 of VDD against 0.78 and brought the core
   up 1.5 us earlier, but alone it settled at 18.95 us, since kick then took 5 us to fall.
   It stays with the store.

Routes that failed
   The bias kick returned into bias_n in place of VSS never let bias_p follow (25.4 us). The
   bias kick gated by the sense unit's collector lagged the ramp (20.6 us). The cascode_gate
   pull-down gated by bias_kick released it before the core ran (18.45 us).

The committed model files led the transistors when hot
   With the bias kick released on the bias current, the enable edge settles faster when cold
   and later when hot (enable bench, tt, range 1: 8.8 us at -20 C and 9.75 us at 110 C,
   against 9.15 and 8.9 us before). The committed files, fitted at -20 C, then settled
   0.58 us before the transistors at tt, 110 C and 0.57 us at the fast corner, 110 C
   (model_committed_settle). ``make coefficients`` now fits every corner at 110 C on range 1.

Input pins
----------

EN and RANGE each pass one input stage (reuvref_input in spice/reuvref_control.spice, meant
for CURV0, CURV1 and BUFEN too): a pull-down of one 0.15/480 um NMOS with its gate on the
pin, a 0.15/12 um keeper that holds a pin reading low, a Schmitt trigger of 4 um devices and
two 0.15/4 um inverters. EN then passes a glitch filter: 1.2 pF of cap_cmim that a 0.15/3 um
sink discharges while EN reads low, read by a second Schmitt trigger, and en_n comes from a
weak NOR of EN and the filter, so a rising EN passes straight through and a falling EN waits
about 0.2 us. Its first cut was built at commit 1240a2f and held back by the simulator stops
below. The figures here are from ``signoff sim signoff/reuvref.toml thresholds floating
midrail glitch pins enable --corner tt,slow,fast -j 8`` on the working tree of this change
(schematic of every block, so not the extracted core); the hysteresis is as printed in the
.ci/run of commit 0f65991:

- EN left open: VREF at most 2.19 mV and 0.817 uA at worst (fast, 110 C), inside the
  power-down rows.
- Thresholds on a 24 mV/us ramp through 1 kOhm: rising 57.2 to 60.1 % of VDD, falling 33.8
  to 36.2 % for EN and 34.3 to 36.5 % for RANGE, with 0.24 to 0.32 V of hysteresis (as
  printed in the .ci/run of commit 0f65991).
- Pull-down current with the pin held at 1.08 V: 33 nA (slow, 110 C) to 97 nA (fast,
  110 C). The keeper takes 1.2 to 4.3 uA from the driver until the pin reads high.
- One input at VDD/2: 48.9 uA at worst at tt (RANGE from low, 110 C), 55.5 uA at worst at
  every corner (fast, 110 C). The released circuit drew 59.6 uA at tt, 27 C with RANGE at
  0.50 V.
- Pins held high through 1 kOhm at 1.08 V read 99.98 % of VDD or more.
- Low pulses on EN of 10 and 50 ns move VREF by under 1e-4 %; pulses of 200 ns to 5 us power
  the reference down and restart it in 6.3 to 10.7 us with a peak of 8.06 % at worst (fast,
  range 0, 5 us).

ngspice stopped in the start-up cell's sense unit
   With the first cut on commit 30ac2a3, 13 runs of the transient benches stopped with
   "Timestep too small" in the sense unit's npn13G2, and no integration setting cured them
   (gmin, itl4, self-heating, small capacitors, the emitter on VSS, Schmitt triggers without
   feedback). A stop of the enable bench at tt, -20 C, range 0 (the copy of its deck cut at
   92 us, with every node saved) came 0.21 us after EN fell, while the glitch filter's
   Schmitt trigger began to flip; nothing in the core had moved yet. The sense unit sat in
   deep saturation, as it does whenever the reference runs: base on node_a at 0.718 V,
   collector at 6 mV, emitter at 0.2 mV, because the release chain sinks only the few
   nanoamperes of the restore pull-up while the unit could carry Q1's 0.66 uA. Its
   convergence test compares each internal current with its linear prediction to within
   reltol and 1 pA, which a deeply saturated unit can fail on any fast step elsewhere. An ideal
   0.3 V source in series with its collector, a diagnosis only, let all five stopped decks
   on which it was tried run to their end (one enable deck and four threshold decks).
   Three changes took the stops away without touching the start-up cell:

   - The pull-down became one 0.15/480 um device in place of six 0.15/80 um in series. The
     five inner nodes floated on subthreshold leakage while the pin was low; with one
     device, and the enable bench back on its released settings (gmin=1e-11 had been
     added for the first cut), 3 runs stopped.
   - The filter's Schmitt trigger has weak feedback devices (0.15/4 and 0.15/2 um, from
     0.3/2 and 0.6/0.5 um); the two enable stops at EN falling went with it.
   - The thresholds bench drives reuvref_control alone, one pin at a time. On the whole
     circuit the reference started and stopped at each EN crossing, and one to three of the
     nine points stopped there whichever way the ramps ran.

   The saturated sense unit stays as it is; it is the weak point of the start-up cell for
   simulation, and a release sensor that does not saturate (one that carries its own current
   into a mirror, for example) would cost its current in startup_release unless it is
   switched off after release, which the restore path needs it not to be. The benches'
   integration settings are those of the released enable bench.

The keeper asked too much of the driver
   The first cut's 0.15/4 um keeper took 3.2 to 10.2 uA from the driver until the pin read
   high, so a pin tied high through 100 kOhm would never have read high. 0.15/40 um took a
   tenth of that, but the tunnelling of its 6 um2 gate, on VDD while the pin reads low, added
   47 nA a pin to the power-down current at ff, 110 C (0.890 against 0.795 uA). 0.15/12 um
   takes 1.2 to 4.3 uA and leaves 0.817 uA.

CI's time with the input pins
   The .ci/run of commit a552b90 took 30.3 minutes, against 22.4 before, and missed
   model_committed_settle at the slow corner, 110 C, range 1 (-0.032 us): the committed files
   still came from the circuit before the input stages. ``make coefficients`` refitted them
   (``signoff sim signoff/reuvref.toml model --corner tt,slow,fast`` then gave 0.037 to
   1.39 us). The glitch bench took 27 minutes of simulation over its 36 runs; it now pulses
   EN at 30 us and stops at 60 us with a 50 ns step (16 minutes; the settling moved by at
   most 0.23 us, the peak by 0.01 %, and the excursion after 10 and 50 ns pulses rose from
   under 0.0001 % to under 0.0005 %, against 1 %), and midrail_corners runs at 27 and
   110 C only, where the current is highest.
   The .ci/run of commit 71c6d02 then took 30.0 minutes (29.2 for 0f65991, with the same
   benches). The dip bench now dips at 30 us in place of 40 us and stops at 75 us in place of
   110 us; ``signoff sim signoff/reuvref.toml dip --corner tt,slow,fast -j 8`` gave the same
   worst figures as before (11.1 us, 99.33 %, 5.95 %) in 23 minutes of simulation against 27.

The input stages reshuffled the spread samples
   In the .ci/run of commit bb6854e the spread row read -2.29/+1.76 % at range 0 and
   -2.30/+1.73 % at range 1 (3 sigma about the mean 2.03 and 2.02 %), against -2.04/+1.73
   and -1.99/+1.66 % (1.89 and 1.83 %) at commit cd662e5. The input stages cannot move VREF;
   the kit's mismatch is drawn device by device in netlist order, and reuvref_control came
   first in the top level, so its new devices shifted every later draw. With it moved last
   (``signoff sim signoff/reuvref.toml mismatch --corner tt -j 8`` on that change) range 0
   gave -2.04/+1.73 % again and range 1 -2.07/+1.73 %. Two sample sets of the same circuit
   thus gave 1.89 and 2.03 % for 3 sigma about the mean, about what 40 samples allow (the
   estimate of a sigma from 40 samples has a spread of about 11 %). The control block now
   stays last, so that changes to the input stages leave the analog blocks' samples alone.

Enable edge with mismatch
-------------------------

A part stuck near half of VREF after EN rose
   ``make enable-spread`` runs the enable edge (1 ns edge through 1 kOhm after 20 us of
   power-down at a steady 1.08 V) at the slow corner, -20 C, over 100 fixed-seed mismatch
   samples at each range, once on the core's schematic and once on the drawn core extracted.
   On the circuit of commit a5ab5e6 the schematic run gave 14 of its 200 points over 20 us,
   and sample 91 still at 48.8 % of nominal (range 1) with kick high 50 us after the edge.
   The extracted run gave none (9.5 to 12.1 us). The stuck sample sat with node_a 1.4 mV
   above node_b at about 0.45 V, below Q1's turn-on, creeping up on the kick alone. The
   startup_skew bench with a fixed 40 nA into node_b from power-up, on the nominal circuit,
   stayed at 22.3 % of nominal (slow, -20 C, enable edge).

   Cause: below Q1's turn-on R2a = R2b/4 makes node_a equal node_b at any mirror current, so
   there the loop has no sign of its own. The OTA's offset and the errors of the mirror and of
   R2a against R2b (about 5 mV at 3 sigma near 0.45 V) decided it, against a tilt of 8 nA out
   of node_b (about 2 mV). Driven down, the current fell until sense dropped and the driver
   became a diode again; with the bias kick already released, that diode holds the mirror at
   about 22 % of its current at this corner, below the point where sense rises again, and
   the kick on mirror_gate alone cannot lift it.

   Fix: the tilt is half a bias unit into node_a while kick is high. Below Q1's turn-on it
   lifts node_a by about 30 mV; once Q1 conducts, node_a's impedance is about 4 kOhm against
   60 kOhm at node_b, so it moves the running balance far less than a current at node_b
   would. The nominal circuit now starts with up to 100 nA into node_b and stays down with
   120 nA (slow, -20 C, enable edge). Two npn13G2 units at node_a take the tilt current back
   as Q1 nears its running density, the bias kick ends with kick at the latest, and kick_n
   comes from a detector whose pull-up is a copy of the bias current. With the start-up
   cell last in the top level, so that both circuits drew the same samples for every other
   block, the schematic run gave 12 of 200 points over 20 us (up to 43.1 us) before the fix
   and none after (9.25 to 11.6 us), and the extracted run 9.2 to 12.25 us before and 8.95
   to 11.35 us after, every final value within 98.66 to 102.0 % of nominal. These four runs
   were ``signoff sim signoff/reuvref_enable_spread.toml enable_spread -j 8``, with
   ``--schematic`` for the schematic ones, on the working tree of this change with the start-up
   cell of commit a5ab5e6 copied in for the runs before the fix. ``make enable-spread`` on
   commit e2ff1f6 gave the same figures after the fix, both rows met, in 20 minutes.

   The runs named with a variant below were copies of the decks of ``signoff sim`` runs on
   the extracted core with reuvref_startup replaced, on the nominal circuit; their folders
   were not kept. The attempts, in order:

   1. A copy of the bias unit's 24/12 um at half its current into node_a, behind a PMOS
      switch on an inverted kick: the nominal circuit started with 120 nA into node_b, but
      the ramp start-up at the slow corner, 110 C, range 1 settled at 18.2 us against 15.25 us,
      because its 1.2 pF of gate on bias_p slowed the bias cell's start. A quarter of a unit
      settled at 16.9 us there but stayed down with 80 nA.
   2. A copy of the mirror (1/8, 1/6 and 1/4 of a unit) into node_a: 14.75 us on that ramp,
      but the enable peak at the fast corner, 110 C, range 0 rose from 8.07 to 9.5, 10.1 and
      11.3 %.
   3. A small copy of the bias unit (2/2 um, half its current): 14.3 us, but an enable peak
      of 10.8 % (9.3 % at a quarter). The peak came from the bias kick, which its own copy
      released about 1.5 us after kick, with bias_n 15 mV high.
   4. The bias kick ended by the inverted kick, with an inverter of 0.15/4 um devices: an
      enable peak of 5.5 %, but the ramp start-up at the fast corner, 110 C, range 0 took
      25 us, because on a ramp kick reaches only about 0.5 V there and the inverter read that
      as a release. Feeding the bias kick from kick in place of the store gave 3.7 % but
      20.1 us on the slow ramp at 110 C. The bias kick's hold on node_b in place of node_a
      changed nothing.
   5. The detector with a bias-current pull-up and a stack of two long NMOS, with the tilt
      returned by the two units: the rows below.

   A single 0.15/4 um NMOS in the detector leaked 6.6 nA at ff, 110 C into the release row,
   so it is a stack of two 0.15/10 um. The return units' emitter switch as a stack of two
   1/2 um stopped the startup bench at the slow corner, -20 C, range 1 (time step too small
   in the sense unit 4.76 us into the ramp); one 1/4 um and a stack of two 0.6/1 um ran, and
   the stack keeps the release row lower (0.039 against 0.041 uA at fast, 110 C).

   ``signoff sim signoff/reuvref.toml enable startup startup_skew dip --corner tt,slow,fast
   -j 8`` on the fixed circuit (before the start-up cell moved in the top level, which no
   bench of these runs with mismatch) met every row: ramp settling 16.8 us at worst (16.85
   before), enable settling 10.6 us (11.25), enable peak 8.01 % (8.07), release current
   0.039 uA (0.034), power-down current 0.84 uA (0.82), dip settling 12.35 us (11.1), dip
   peak 5.73 % (5.95), and 10.5 us with 40 nA into node_b.

   Why the extracted core started every sample before the fix, where the schematic did not,
   was not traced. Without mismatch the extracted core stays down with 40 nA into node_b too
   (22.3 %), so it is not free of the fault; the schematic was not run so. The extraction
   adds only 77 and 40 fF of wiring to node_a and node_b, against the 4.8 pF on node_a.

The old tilt's leakage had flattened the drift at tt
   In the .ci/run of commit 98d1c11 the drift at tt, range 1 read 6.90 ppm/C, against 5.35
   before. The drift deck of that run and a copy with the start-up cell and top-level order
   of commit a5ab5e6, reduced to 110 C with every node saved, differed at node_a by 19 uV and at VREF by
   -174 uV. With the old tilt's first device taken out, the old cell gave VREF within 0.03 uV of
   the new cell with its tilt path taken out (0.797773 V): the old tilt's two kick-gated
   devices, off but leaking out of node_b at 110 C, had lifted VREF there by about 0.15 mV,
   and the new tilt path's two npn13G2 units draw about 1.2 nA of base current from node_a
   (their emitter switch's leakage), which lowers it by 21 uV. A PMOS switch in their base
   path in place of the emitter switch, tried on single decks after the verification runs,
   gave 6.70 ppm/C, an enable peak of 7.0 % and a release current of 0.034 to 0.035 uA at
   the fast corner, 110 C, range 0; it was not carried through the rows and the mismatch sweep.

Time steps too small after the start-up cell moved
   The .ci/run of commit 98d1c11 on a clean clone stopped the main and supply benches at tt,
   27 C, range 1, and the model bench's enable run at tt, 27 C, range 0, each 3.5 us into the
   supply ramp with a time step too small in a core npn13G2 unit. The same decks ran with
   trtol=1, and also with the start-up cell back in its old place in the top level, so the
   order of the netlist had tipped the integration. These three transients now take
   trtol=1, as every other transient bench does (``signoff sim signoff/reuvref.toml main
   supply --corner tt,slow,fast -j 8`` met every row, and ``make coefficients`` gave the same
   start-up coefficients to 0.01 us). The two faults judged on model rows failed in that run
   only because those rows had no value without the fault either.

CI's time with the new start-up cell
   The .ci/run of commit 98d1c11 took 45.9 minutes, its spec check 2032 s, against 29.6
   minutes for commit 215c0b5. Run alone, one glitch deck at the fast corner, range 0, 5 us
   took 42.7 s with the new start-up cell and 34.6 s with the old one (more time in the
   matrix factorisation, 20.4 against 14.6 s, for 6876 against 6455 iterations). The same
   decks vary much more under load: the dip bench's 36 runs took 821 s of simulation with
   the enable, startup and startup_skew benches beside it and 1541 s inside that .ci/run.
   How much of the 16 minutes the cell costs was not separated from that load. The green
   .ci/run of commit 15385ca took 41.6 minutes (spec check 1954 s, faults 324 s), still over
   the 30 minutes that CI aims at.

The committed model files led the transistors at 27 C
   In the .ci/run of commit 2d9368e the files fitted at 110 C settled 0.07 to 0.17 us before
   the transistors at tt, slow and fast, 27 C, range 1, and at fast, -20 C, range 1
   (model_committed_settle). With the tilt into node_a the enable edge now settles latest at
   27 C on range 1 at every corner (8.63, 10.49 and 7.18 us there), so ``make coefficients``
   fits every corner at 27 C; on commit b863d22 each fitted file settled 0.046 to 0.056 us
   after the transistors at that point.
