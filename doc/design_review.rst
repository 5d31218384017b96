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
       margin; it is below the plan's 0.3 V/us (listed in signoff/pending), and start-up
       still settles in 12.35 us at the slow corner (startup bench, signoff run of
       2026-12-24 on commit 1aab512).
     - startup bench at the slow corner, -20 C, range 1, with the mirror_gate recovery time
       printed
   * - 7
     - The model's PTAT term VT ln 32 left out the emission coefficient and its drift, worth
       6 to 14 mV at VREF, and had no mirror VDS term.
     - serious
     - PTAT and VEB coefficients fitted from block simulations at the same corner, and the
       mirror ratio at its real VDS.
     - model bench (not built yet, listed in signoff/pending)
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
     - main and drift benches at every corner; the area of the drawn core (not drawn yet)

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
