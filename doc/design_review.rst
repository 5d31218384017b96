Design review
=============

The plan of reuvref was reviewed before any design work by reviewers who had only the
requirements and the plan. Each line below is a fault they showed with a failing case,
the fix taken into the plan, and the bench, row or planted fault that covers it. No limit
of the specification was eased by any fix.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - R2b/R1 = 6 assumed a 1.2 V bandgap. The kit's npn13G2 (EA 1.056 eV, VEB slope near
       -1.35 mV/K) balances near 1.045 V, so the drift at tt was about 450 ppm/C and VREF
       3.9% high at 110 C.
     - serious
     - R2b/R1 near 4.3 from a sweep of the kit's device, on a finer unit grid (R1 44,
       R2b 188, R2a 47, R3 72 units). The final R1 count was taken from the drift bench.
     - drift bench at every corner and range; main bench at 110 C; planned fault with one
       R1 unit missing
   * - 2
     - The spread budget added Q1's paths in quadrature, left M2 out of one ratio and used
       the wrong OTA gain. Recomputed, 3 sigma was 2.87% against 3%.
     - serious
     - Nine npn13G2 instances a site (Q1 9, Q2 72), coherent sums for one device's paths,
       budget now 2.0%.
     - mismatch bench, 40 seeds, both ranges (spread row)
   * - 3
     - M3 has 0.28 V at ss and 1.08 V. In strong inversion it leaves saturation at 110 C,
       PSRR falls to 22 to 26 dB and M3 loses 0.4% of its current.
     - serious
     - Mirror units in moderate inversion with L of at least 4 um; the OTA's second stage is
       sized for the larger mirror_gate load.
     - psrr bench at the slow corner, 27 and 110 C, both ranges; loop bench
   * - 3b
     - A transistor test build with a plain mirror gave 27 to 37 dB at DC at the slow corner,
       and 26 to 43 dB up to 10 kHz, because M3's drain sits at 0.80 V while M1 and M2 sit
       at VEB.
     - serious
     - Routes listed in the plan (matched drain voltages, VDD-referenced cascodes, a long
       weak-inversion mirror, a VDD-referenced OTA output stage); the routes tried and
       their figures are in the design notes.
     - psrr bench at every corner and temperature, both ranges
   * - 4
     - With EN low the precharged kick node turned the kick NMOS on against the
       power-down PMOS, so VREF rose in power-down and EN rising never started from zero.
     - serious
     - Each kick device is in series with an NMOS gated by EN.
     - enable bench, EN low for 20 us with VREF and supply current printed there;
       enable_stuck row
   * - 5
     - The benches could pass stuck or unreleased states: settling was measured against
       the run's own last sample and the enable bench had no final value.
     - serious
     - Rows enable_stuck (final VREF 97 to 103%) and startup_release (start-up cell current
       after release at most 0.05 uA); start-up and enable runs of at least 60 us.
     - startup and enable benches; planned fault with the release path tied off
   * - 6
     - A weak-inversion input pair slews mirror_gate at about 0.08 V/us, so start-up at the
       slow corner passed 20 us.
     - serious
     - Pair in strong inversion (4/20 um devices), output leg doubled to 8 uA into a
       100 kOhm string. The kick slews the mirror's gate-source voltage at 0.70 V/us (startup
       deck, slow corner, -20 C, range 1, run by hand). The OTA's own slew, tail current over
       the Miller capacitor, fell to 0.15 V/us when that capacitor grew to 28.8 pF for phase
       margin, and is about 0.2 V/us with the 21.6 pF of the released circuit. It is below
       the plan's 0.3 V/us (listed in signoff/pending). The cascoded circuit settles in
       19.05 us at the slow corner, -20 C, range 1 (startup bench, release run of commit
       366b098). Line 47 of the fifth review below took its last microseconds away from this
       slew, and the start-up work then traced them to the bias kick and kick's slow fall.
     - startup bench at the slow corner, -20 C, range 1, with the mirror_gate recovery time
       printed
   * - 7
     - The model's PTAT term VT ln 32 left out the emission coefficient and its drift, worth
       6 to 14 mV at VREF, and had no mirror VDS term.
     - serious
     - PTAT and VEB coefficients fitted from block simulations at the same corner, and the
       mirror ratio at its real VDS.
     - model bench (model_agreement, model_drift and the model's own rows)
   * - 8
     - With the OTA inputs swapped, node_a = node_b is still a DC solution, so DC benches
       pass, and a margin formula may pass a positive-feedback loop.
     - minor
     - The swap fault names startup_stuck. The loop bench prints a failing margin when the
       low-frequency loop gain has the wrong sign.
     - loop bench; planned fault with the OTA inputs swapped
   * - 9
     - Output noise is set by M2, M3, R1 and the OTA, not by kT/C. The first operating point
       gave 100 to 115 uVrms against the 60 uVrms stretch row.
     - minor
     - Currents doubled. The stretch row is printed as unmet if it stays so.
     - noise bench at every corner, with its check that rppd makes thermal noise
   * - 10
     - A strong-inversion 4/4 um first-stage load left the input pair 0.09 V of drain to
       source at ss, 1.08 V and -20 C.
     - minor
     - First-stage load in moderate inversion.
     - loop and psrr benches at the slow corner, -20 C
   * - 11
     - A whole unit of R2b moves VREF by about 4.8%, so the plus or minus 1% typical row
       was met only by luck.
     - serious
     - A knob finer than 1% apart from R2b/R1: the R3 string takes segments of parallel
       units, so a third of a unit can be added below the tap or the top.
     - main bench at tt, both ranges (vref_typical row)
   * - 12
     - The budgets left out the OTA's systematic offset (up to 0.5% of VREF) and the
       Miller capacitor's area.
     - minor
     - The second-stage driver is four load units at four times the load current, so the
       pair's drains sit at one voltage; the capacitor's area is counted.
     - main and drift benches at every corner; the area of the drawn core (README)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At the slow corner and -20 C, with the supply ramping, a release NMOS on node_a
       conducts from about 0.4 V, before Q1 (0.72 V) does. There node_a = 4I R2a equals
       node_b = I R2b at any current, so OTA offset and mirror error decide the direction,
       and with the wrong sign the core returns to zero with kick already discharged.
     - serious
     - The release path senses Q1's own current with an npn13G2 unit whose base is node_a,
       in series with an NMOS on bias_n, and a weak restore pull-up recharges kick whenever
       the sense unit stops conducting. Building it showed two more ways back to zero at
       -20 C, both fixed: with the pair below its common-mode range the OTA's driver held the
       mirror off against the kick (a kick chain on pair_a now turns the driver off), and
       after an overshoot node_b, four times slower than node_a, read as too much current
       (a 4.8 pF capacitor on node_a). The case held for the plan.
     - startup and enable benches at -20 C, every corner; the project's own rows skew_stuck,
       skew_settle and skew_release (startup_skew bench: 3-sigma OTA offset and mirror error
       into node_b or node_a, by a supply ramp and by an enable edge, -20 C, every corner)

Third review: the first cut and the supply-rejection change
-----------------------------------------------------------

The first cut was read as at a design review, with stress runs and two feasibility builds
beside it, and the changed plan was read again where its parts meet. Lines R0 to R4 are the
repairs asked of the first cut, lines 13 to 26 the findings of that review. Figures of the
fixes are in README.md and the design notes, each with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R0
     - The lock gained a limits file for the drawn core, and the lock check failed until the
       project held an exact copy.
     - serious
     - signoff/reuvref_core.limits.toml copied from the lock with the same rsync as the other.
     - the lock check of both configurations
   * - R1
     - 43 files of a sign-off run under build/ were tracked.
     - minor
     - Removed from git; build/ stays ignored.
     - tests/test_repository.py fails on any tracked file under build/
   * - R2
     - Supply rejection 26.7 dB at 10 kHz against 40 dB (slow, 110 C, range 1), through four
       stacked paths (finding 13).
     - serious
     - Cascodes on M1 and M2 held at string_top by an equaliser, cascoded bias cell with a
       long PMOS mirror, cascoded sink, 21.6 pF Miller capacitor.
     - psrr at every corner, temperature and range; own row psrr_supply_ends at 1.08 and
       1.32 V at every corner
   * - R3
     - VREF overshot 17 to 62 % after the enable edge and 4 to 7 % after the ramp.
     - serious
     - No kick on pair_a, the driver held as a diode until a copy of the mirror current passes
       half its final value, release on that copy and on Q1's own current, weaker bias kick
       (finding 19).
     - own rows startup_peak and enable_peak (at most 10 %), the dip bench's rows
   * - R4
     - No bench turned EN off while the reference ran.
     - serious
     - The enable bench turns EN off at 90 us and on again, with power-down switches on every
       node that would float (finding 23).
     - own rows powerdown_vref, powerdown_current, restart_settle, restart_stuck and
       restart_peak at every corner
   * - 13
     - Supply rejection short by 13 dB, four paths each hidden behind the one before.
     - serious
     - As R2. The wells of the cascodes sit on their sources, so cascode_gate keeps its
       headroom at -20 C.
     - psrr and psrr_supply_ends on the extracted core
   * - 14
     - The equaliser is a second loop, and with the core off nothing drives cascode_gate, so
       the operating point fell to the zero state.
     - serious
     - A cascode_gate pull-down gated by the kick, in the start-up cell; a 1.2 pF dominant
       pole on cascode_gate. The DC and AC benches stop with an error in the zero state.
     - own row equaliser_margin (at least 55 degrees) at every corner; the running-state
       checks of the psrr, loop and equaliser benches
   * - 15
     - Overshoot after the enable edge, the ramp and a supply dip.
     - serious
     - As R3.
     - startup_peak, enable_peak, restart_peak; dip bench rows at 0.75 V and 0 V
   * - 16
     - EN falling while running stopped ngspice with a too-small time step at slow, -20 C.
     - serious
     - As R4. The 28-PMOS restore stack, whose inner nodes swung with kick, became one long
       PMOS on bias_p.
     - the enable bench at every corner
   * - 17
     - The cascodes remove the VDS term that R2b/R1 had absorbed, so VREF and the spread's
       mean moved.
     - minor
     - R1 re-centred on the drift bench at 44.5 units (44 whole units and two in parallel);
       R2b and R3 kept their counts because VREF stayed within the typical row.
     - main, drift and mismatch benches
   * - 18
     - Build output was committed.
     - minor
     - As R1.
     - tests/test_repository.py
   * - 19
     - The kick on pair_a kept the driver off while mirror_gate ran past its final value, and
       the release came late.
     - serious
     - As R3. The copy of the mirror current is cut off once released, so it draws nothing
       after start-up.
     - startup_peak, enable_peak, startup_release
   * - 20
     - A shallow dip that the bias cell survives fires no kick, and the starved loop opens
       the mirror's VSG, so VREF overshoots on the return.
     - serious
     - reuvref_headroom compares M3's source-drain voltage with a PMOS diode at VDD and
       raises starve under about 0.13 V; starve ties pair_b to mirror_gate through an NMOS in
       reuvref_startup, so the driver is a diode and the Miller capacitor does not wind up
       while the mirror has no room. It is disarmed while kick is high. A floor on kick keeps
       the 0 V dip's falling edge from pushing kick below ground. The attempts before it are
       in the design notes.
     - own rows dip_settle, dip_stuck, dip_peak at 0.75 V and 0 V, every corner, on the
       extracted core; psrr_supply_ends for the monitor's current into the string
   * - 21
     - The long bias mirror slows the bias cell's start, and gating the core kick by bias_n
       made the overshoot worse.
     - serious
     - The start order is shown, not imposed: the startup and enable benches print when
       bias_n and mirror_gate settle.
     - startup and enable benches at every corner; startup_release at fast, 110 C
   * - 22
     - The cascodes of M1 and M2 run in triode at -20 C and have a size window between a
       railed equaliser and lost loop margin.
     - serious
     - Five 4/1 um PMOS cascodes, one a mirror unit, wells on their sources.
     - own row cascode_gate_floor (at least 0.15 V) at every corner; phase_margin on the
       extracted core
   * - 23
     - In power-down the release sensor's emitter, cascode_gate, bias_cascode and the
       equaliser's inner nodes were held only by leakage.
     - serious
     - NMOS switches to ground on en_n for the sensor's emitter, sense, cascode_gate,
       bias_cascode and the equaliser's tail and mirror; PMOS switches on en_p for the
       equaliser's load gates, because an NMOS to ground there would turn the loads on.
     - the enable bench's power-down and restart rows at every corner
   * - 24
     - Drawn, the core loses the wire loads of the nets that run from it to the other blocks.
     - minor
     - Those estimates (node_a, node_b, string_top, string_tap, tail) sit at the top level;
       the core's own come from the extraction.
     - loop bench on the extracted core
   * - 25
     - If the extraction merged parallel units with m, they would share one mismatch draw.
     - minor
     - The extracted netlist keeps one instance a unit and no m.
     - the instance counts recorded in README.md; mismatch bench on the extracted core
   * - 26
     - A kick or pull-down device outside the start-up cell draws leakage that
       startup_release does not read.
     - minor
     - Every kick and pull-down device, the cascode_gate pull-down among them, sits in
       reuvref_startup. The headroom monitor's sense device draws from string_top only, under
       0.5 nA while running (see its file).
     - startup_release

Fourth review: the model, its bench and the datasheet
-----------------------------------------------------

The plan of the real-number model, its bench and the datasheet was read against concrete
cases before and while the model bench was built, with trial runs of the bench at every
corner. Each line is a fault shown with its failing case. The runs are listed in the design
notes (Model bench).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The core alone with its input pair unbiased misses the pair's gate current: at the
       fast corner, -20 C, range 1 the model was 2.66 mV off the transistors, against 3 mV.
     - serious
     - The core-alone deck biases the pair near its running point (drains 0.41 V below the
       supply, tail 0.36 V below the gates). Worst error 0.48 mV.
     - model_agreement at every corner, range and temperature
   * - 28
     - A model fitted and compared at the corner's own supply alone never tests its supply
       term, which a full-chip simulation uses on every droop.
     - serious
     - The supply term comes from a 0.1 V step in a run of its own, and the bench compares at
       the corner's supply and the far end of the supply range (both ends at tt).
     - model_agreement
   * - 29
     - Verilator is two-state, so an unknown EN reads as 0 there and power-down hides it. A
       NaN on VREF would pass a checker written as "error if abs(VREF - 0.5) > 10 mV",
       because every comparison with NaN is false.
     - serious
     - The model reports an unknown EN or RANGE and drives VREF to 1e6 V, which fails every
       window and every power-down check. The Icarus Verilog test proves the report and a
       clean reset.
     - model-test (reuvref_unknown_tb)
   * - 30
     - Coefficients typed into the model would stay at one corner and drift from the circuit
       after any change.
     - serious
     - The model reads a file that the model bench writes at each corner. A missing, repeated,
       unknown or garbled entry stops the simulation. The three corner files are written by
       ``make coefficients``.
     - model-test on the generated tt file; tests/cases/model_bad through test_model_make
   * - 31
     - The fixture loops of the mirror-alone deck can settle in a wrong state (drain_b 77 mV
       low at tt) or hang in ngspice's operating point, and a broken core can crash the
       bench, which would not count as a caught fault.
     - serious
     - No loops in the mirror-alone deck: the drains of M1 and M2 are driven at string_top's
       voltage and the gate is swept, read where M2 carries I_B.
     - the model bench at every corner; the r1_units_typed_wrong fault (model_drift)
   * - 32
     - A cubic fit over -40 to 125 C adds its own error to the agreement.
     - minor
     - The bench prints fit_residual_mv, the fit's largest miss at the fit temperatures
       (0.06 mV at most).
     - model bench printout
   * - 33
     - A datasheet figure without its source could be a schematic, extracted or model figure.
     - minor
     - Every figure of the datasheet names its source and the run that made it.
     - doc/datasheet.md

Fifth review: the released circuit, and the plan for its modes
--------------------------------------------------------------

The released circuit was read as at a design review, with a few short runs at points the rows
do not visit, and the plan for its modes (defined inputs, the curvature trim and the buffered
output) was then read and worked by hand and with short runs of the kit's devices. Lines 34 to
47 are its findings, and line 48 was found later in a mismatch run of the enable edge. The "Fix" column says what the project has done; a fix not built yet says
so, and its row is in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - The kit's LU.b, as signoff's DRC runs it, counts any p+ in PWell as a tie, contacted or
       not, and flags an N+ area only when no part of it is near one. On the drawn core 72
       collector strips lay farther than 20 um from a contacted tie, up to about 49 um.
     - serious
     - Contacted ptap lines on VSS through the bipolar array, symmetric about its centroid; a
       script of the project measures LU.b as the specification states it.
     - layout/latchup.py in ``make test``; DRC and LVS of the core; spread and drift rows
   * - 35
     - EN and RANGE drive minimum-size inverters with no pull and no hysteresis: EN at 0.5 V
       draws 16.4 uA in the control block, RANGE at 0.50 to 0.60 V takes the circuit to 53.5
       to 59.6 uA (tt, 27 C), and a floating EN leaves the power-down switches half on.
     - serious
     - Each input has a weak pull-down (one 0.15/480 um NMOS on the pin), a keeper, a
       Schmitt trigger of 4 um devices and small inverters; EN passes a glitch filter of
       about 0.2 us. The first cut's simulator stops in the start-up cell's saturated sense
       unit went with one long pull-down device, weaker feedback in the filter's Schmitt
       trigger and a thresholds bench on the control block alone (design notes, Input pins).
       CURV0, CURV1 and BUFEN take the same stage when their blocks are built.
     - own rows floating_vref, floating_current, en_rise, en_fall, range_rise, range_fall,
       midrail_current, midrail_corners, pins_high, glitch_ignored, glitch_settle,
       glitch_stuck and glitch_peak
   * - 36
     - The datasheet gave the supply current at tt only; fast, 1.32 V, 110 C draws 52.8 uA.
     - minor
     - The supply bench prints at every corner; the datasheet quotes the worst beside the
       locked tt row.
     - supply_corners row (70 uA, a ceiling of the project's own)
   * - 37
     - The lock's spread row had no lower limit, so the lower 3-sigma value (-2.00 %) was never
       judged, and README quoted +1.43 % as the worst.
     - serious
     - The lock's row has min = -3; documents quote both values and 3 sigma about the mean
       (1.72 %).
     - spread row, both limits
   * - 38
     - The datasheet compared the core's area with whole published references.
     - minor
     - Area left out of the comparison until the macro is drawn; the core's area is quoted as
       the core's.
     - doc/datasheet.md
   * - 39
     - The crossings of process, passives, temperature and supply that the specification asks
       for were not recorded.
     - minor
     - Each block's shortest bench runs once at the crossings (``make crossings``), recorded in
       doc/design_notes.rst.
     - the recorded runs
   * - 40
     - doc/design_review.rst and doc/design_notes.rst cited the 28.8 pF capacitor, 12.35 us
       settling, an unbuilt model and an undrawn core, and called the psrr row unmet.
     - minor
     - Brought up to date.
     - reading
   * - 41
     - A buffer cannot meet a speed row inside the current budget: 8.8 uA are left at tt,
       110 C once Q3's mirror unit is added, and a Miller buffer dips 36 mV on a 0 to 10 uA
       step into 100 pF against 5 mV.
     - serious
     - Not built. Plan: DC load at most 1 uA, an output stage whose speed does not rest on
       gm2 over the load.
     - reuvref_buffer in signoff/pending
   * - 42
     - Shorting the filter's resistor during start-up adds 50 pF to VREF, and VREF reaches 1 %
       at 35 us against 20 us.
     - serious
     - Not built. Plan: the buffer takes VREF directly during start-up and charges the
       filter's capacitor, which is switched in once VREF has settled.
     - reuvref_buffer in signoff/pending
   * - 43
     - The filter's node cannot carry the leakage it sees (32 mV from an off NMOS at ff,
       110 C against about 1.5 mV).
     - serious
     - Not built. Plan: two switches in series with a guarded middle node, the resistor sized
       against leakage, the capacitor discharged in power-down.
     - reuvref_buffer in signoff/pending
   * - 44
     - The CURV codes move the slope as well as the curvature, by about 147 ppm/C at the
       strength that removes the bow.
     - serious
     - Not built. Plan: Q3 at about e times Q1's current density, each code with its own R3
       tap, the default code off.
     - reuvref_curvature in signoff/pending
   * - 45
     - R4 loads the core loop's nodes and raises the spread to about 2.5 % (3 sigma); one R4
       into both nodes would hold the core at zero at start.
     - serious
     - Not built. Plan: R4 split 4:1 as R2 is, the spread printed at every code.
     - reuvref_curvature in signoff/pending
   * - 46
     - An RC filter near 1 kHz does not bring VREF_BUF under 60 uVrms: VREF's flicker noise
       leaves 82 uVrms at slow, 1.08 V, 110 C, range 1.
     - serious
     - Not built. Plan: the sources (mirror, bias cell, OTA loads) come down first.
     - noise_stretch and reuvref_buffer in signoff/pending
   * - 47
     - The start-up margin (19.05 us against 20 us at slow, -20 C, range 1) was put down to the
       slew of mirror_gate, but mirror_gate is within 1 % by 13.35 us; cascode_gate stays near
       0 V under the kick-gated pull-down until about 16.5 us and rises through the
       equaliser's dominant pole, and VREF follows it.
     - serious
     - Diagnosis runs found cascode_gate only following: held at its final value from the
       start it gave 18.75 us. The core loop was still off balance, because the bias kick
       overshot the bias cell and kick took 3 to 5 us to fall. The bias kick is now released on
       a copy of the bias current, and kick is fed from a store through a weak PMOS, so the
       release discharges only the kick devices' gates: 16.85 us (design notes, Start-up
       margin).
     - startup_settle and skew_settle rows
   * - 48
     - After EN rises (slow, -20 C), 7 % of mismatch samples of the core's schematic settle late
       or hang: below Q1's turn-on node_a equals node_b.
     - serious
     - Kick-gated tilt into node_a.
     - skew_fixed_settle, make enable-spread
