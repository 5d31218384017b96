# reuvref datasheet

reuvref is a sub-1 V current-mode (Banba) bandgap reference for the 1.2 V core rail of IHP
SG13G2. It gives VREF of 0.50 V (RANGE low) or 0.80 V (RANGE high) into the gate of the
next stage's error amplifier and 5 pF, untrimmed, and draws about 43 uA. The same macro sits
in every processor tile, so its figures are given untrimmed and over process, supply and
temperature.

A PTAT current from two diode-connected npn13G2 branches at a 1:8 area ratio and a 4:1
current ratio, and a CTAT current from VEB across rppd resistors, are summed by a cascoded
PMOS mirror into a tapped rppd string. A two-stage Miller OTA with an NMOS input pair holds
the two branch nodes equal, a self-biased cell biases it, and a start-up cell releases the
core and the bias cell and then draws no current. Running,

    VREF = 2 (R3 / R2b) (VEB + (R2b / R1) dVBE)

where R3 is the string from the selected tap to ground and 2 is the ratio of M3 to M2.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | substrate and ground |
| EN | input, CMOS level on VDD, Schmitt trigger, pulled down inside | high: running. Low or left open: power-down, VREF pulled to ground through the string. A low pulse of up to 50 ns is ignored |
| RANGE | input, CMOS level on VDD, Schmitt trigger, pulled down inside | low or left open: 0.50 V. High: 0.80 V. Static while EN is high |
| VREF | output | high impedance (the R3 string through a transmission gate), for the gate of a MOS amplifier in parallel with 5 pF |

EN and RANGE pass the transistor input stages of reuvref_control. The macro has no clocked
logic and no digital block, so there is no logic flow or timing view.

### Inputs

Each input has a pull-down, so that an open pin reads low, a keeper that holds a pin reading
low, and a Schmitt trigger on long-channel devices, so that a pin held near mid-rail by a
driver whose domain is off draws little current. EN passes a glitch filter: a rising EN acts at
once, a falling EN after about 0.2 us, so a low pulse of up to 50 ns leaves VREF within 1 %
and a longer one powers the reference down and restarts it within the enable rows. The
figures are from the .ci/run of commit 15385ca (thresholds on reuvref_control alone, the rest
on the whole circuit with the drawn core extracted; all corners, -20, 27 and 110 C); the
hysteresis and pull-down currents are printed by its benches without a row, and the keeper
current comes from the runs in the design notes (Input pins).

| Parameter | Conditions | Min | Max | Unit |
|---|---|---|---|---|
| rising threshold, EN and RANGE | ramp of 24 mV/us through 1 kOhm | 57.2 | 60.3 | % of VDD |
| falling threshold, EN and RANGE | as above | 33.8 | 36.5 | % of VDD |
| hysteresis | as above | 0.24 | 0.32 | V |
| pull-down current, pin held high | VDD 1.08 V | 33 | 97 | nA |
| keeper current that a driver supplies until the pin reads high | | 1.2 | 4.3 | uA |
| supply current, EN open | | | 0.84 | uA |
| supply current, one input at VDD/2 | tt | | 48.9 | uA |
| supply current, one input at VDD/2 | every corner | | 55.5 | uA |
| low pulse on EN that is ignored (VREF within 1 %) | | 50 | | ns |

A driver that ties a pin high through a resistor must supply the keeper's 4.3 uA at the
rising threshold, so its resistance should stay under about 100 kOhm at 1.08 V.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.20 | 1.32 | V |
| die temperature | -20 | 27 | 110 | C |
| load capacitance on VREF, with the gate of a 10/1 um NMOS | 5 | 5 | 5 | pF |
| source impedance of EN and RANGE in the benches | | 1 | | kOhm |

The corners of every figure below are tt (typical MOS, passives and HBT, 1.20 V), slow (ss,
wcs passives and HBT, 1.08 V) and fast (ff, bcs, 1.32 V). Rows over temperature run at -20,
27 and 110 C at each corner, both ranges.

## Electrical characteristics

Sources: "extracted" is the whole circuit in ngspice with the drawn core's extracted netlist
inside the schematics of the other blocks; "model" is the SystemVerilog model run in
Verilator with the coefficients that its bench fitted at that corner; "drawn core" is the
core's own layout checks. Unless a row says otherwise, min and max are over the three
corners, the three temperatures and both ranges, and typ is tt, 27 C.

The figures are those of the .ci/run of commit 15385ca on a clean clone (2026-12-26), in which
every row of signoff/reuvref.toml was met (50 of 50) and it ended SIGNOFF PASS; the release
run of commit 366b098 is the last `signoff run --release`. Where typ has two values they are
range 0 and range 1.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VREF, RANGE low | | 0.4965 | 0.4991 | 0.5021 | V | extracted |
| VREF, RANGE high | | 0.7941 | 0.7985 | 0.8034 | V | extracted |
| VREF against nominal | tt, 27 C | | -0.18, -0.19 | | % | extracted |
| VREF against nominal | | -0.74 | | 0.43 | % | extracted |
| untrimmed spread, mean minus and plus 3 sigma of 40 mismatch samples | tt, 27 C | -2.41 | | 1.89 | % | extracted |
| untrimmed spread, 3 sigma about the mean | tt, 27 C | | 2.14, 2.15 | | % | extracted |
| drift, box method over -20 to 110 C | each corner and range | 6.5 | 6.5, 6.9 | 15.4 | ppm/C | extracted |
| lowest supply rejection from DC to 10 kHz | | 47.3 | 58.7, 55.2 | | dB | extracted |
| lowest supply rejection from DC to 10 kHz | VDD 1.08 and 1.32 V | 46.2 | | | dB | extracted |
| supply current, running | tt, -20 to 110 C | 41.0 | 43.2 | 47.2 | uA | extracted |
| supply current, running | every corner, -20 to 110 C | 37.0 | | 52.9 | uA | extracted |
| supply current, EN low or open | | 0.02 | 0.04 to 0.05 | 0.84 | uA | extracted |
| VREF with EN low or open | | 0.01 | 0.07 to 0.08, 0.12 to 0.13 | 2.18 | mV | extracted |
| settling to 1 % from the start of a 10 us supply ramp, EN tied to VDD | | 12.1 | 14.9, 15.2 | 16.8 | us | extracted |
| settling to 1 % after EN rises | | 7.0 | 8.4, 8.8 | 10.6 | us | extracted |
| peak above final, supply ramp | | 0 | 0.7, 0 | 3.9 | % | extracted |
| peak above final, EN rising, restarting or after a low pulse on EN | | 0 | 0 | 8.0 | % | extracted |
| settling to 1 % after a supply dip to 0.75 V or 0 V returns | 1 us edges, 5 us at the bottom | 0.5 | 1.5 to 7.1 | 12.4 | us | extracted |
| peak above final after a supply dip | | 0 | 0 to 3.8 | 5.7 | % | extracted |
| start-up cell current after release | | 0.005 | 0.008 | 0.039 | uA | extracted |
| phase margin of the core loop | | 62.9 | 77.3, 77.7 | 86.6 | deg | extracted |
| phase margin of the equaliser loop | | 82.1 | 87.7, 84.9 | 93.1 | deg | extracted |
| output noise, 10 Hz to 100 kHz, estimated from .noise | | 111 | 135, 210 | 254 | uVrms | extracted |
| model VREF, RANGE low | | 0.4966 | 0.4992 | 0.5021 | V | model |
| model VREF, RANGE high | | 0.7946 | 0.7987 | 0.8034 | V | model |
| model drift, box method over -20 to 110 C | each corner and range | 7.0 | 7.0 | 15.5 | ppm/C | model |
| model against transistors | corner's supply and far end of the supply range | 0.03 | 0.10, 0.22 | 0.64 | mV | model and extracted |

## Area

The drawn core (81 npn13G2 units in a ring of 40 dummies, 408 rppd units with their dummies,
the input pair quad and two 40/40 um cap_cmim on node_a) is 173.6 by 118.8 um, 20623 um2,
with 732 fF of wiring, in the run of signoff/reuvref_core.toml in the .ci/run of commit
cd662e5 (the core with its contacted ptap tie lines through the bipolar array). The other
blocks are not drawn yet. Their largest parts are the seven 48/6 um mirror units and the OTA's
21.6 pF Miller capacitor, so the macro will be larger than the core.

## Start-up and power-down

With EN tied to VDD, VREF settles within 1 % by 20 us after the start of a 10 us supply ramp at
every corner, with no zero state. After an EN rising edge at steady supply it settles in 7 to
11 us. Mismatch moves that by about a microsecond either way. At the slow corner, 1.08 V,
-20 C, where the enable bench settles in 10.3 us (range 1), 100 mismatch samples at each
range settled in 8.95 to 11.35 us with the drawn core and in 9.25 to 11.6 us with the core's
schematic, every sample within 98.6 to 102.0 % of nominal (`make enable-spread` on commit
e2ff1f6, a sweep outside CI). With the 5 pF load the start-up overshoots by up to 8 % of the
final value at the fast corner. With the gate alone it overshoots by more than 10 % after EN
rises at the fast corner, 110 C. A stage that must not see the overshoot should wait for the
settling time.
The start-up cell releases and then draws under 0.04 uA.

With EN low the mirror's gate is pulled to VDD, the OTA, equaliser and bias cell are cut off,
VREF falls to within a few millivolts of ground and the supply current is under 1 uA. EN
rising again restarts the reference as from power-up. A supply dip to 0.75 V or to 0 V (1 us
edges, 5 us at the bottom) recovers within 20 us of the supply's return.

The model draws the start-up as a delay and a first-order settle, with coefficients from the
model bench at 27 C, range 1, where each corner starts slowest after the enable edge, so that
a system check timed on the model does not start before the nominal transistors have settled
(the fitted files settle 0.05 to 0.06 us after them). A part's own mismatch can delay it by
more than that: the slow file settles 10.5 us after EN, and mismatch samples at the slow
corner, -20 C took up to 11.6 us. A check that must never start early should therefore add
1.5 us to the model's settling, or wait the 20 us that the specification allows.

| Corner | Start-up level | Delay after the trigger | Time constant | Supply sensitivity |
|---|---|---|---|---|
| tt, 27 C | 0.916 V | 2.02 us | 1.44 us | 0.027 %/V |
| slow, 27 C | 0.917 V | 3.35 us | 1.55 us | -0.018 %/V |
| fast, 27 C | 0.913 V | 1.44 us | 1.25 us | 0.055 %/V |

These are the coefficient files of `make coefficients` run on commit b863d22 and committed in
8870e66. The start-up level is the supply at which VREF falls 1 % out of regulation on a slow
supply fall. The model holds VREF at zero below it and starts again when the supply comes
back through it with EN high.

## Real-number model

model/reuvref.sv has the macro's pins, with VDD and VREF as `real`, EN and RANGE as `logic`,
and the die temperature as a `real` input (`temp_c`). It reads its coefficients from a file
(parameter `COEFFICIENTS`, or the plusarg `+reuvref_coefficients=FILE`). The files
model/reuvref_tt.coef, model/reuvref_slow.coef and model/reuvref_fast.coef are written by
`make coefficients` from the model bench. For example:

    reuvref #(.COEFFICIENTS("model/reuvref_slow.coef")) tile_reference (
      .VDD(vdd_core), .EN(reference_enable), .RANGE(reference_range),
      .temp_c(die_temperature), .VREF(vref));

An unknown EN or RANGE is reported with `$error` and drives VREF to 1e6 V, so that every
window check downstream fails. The model leaves out the start-up overshoot and the output's
own RC, and moves VREF at once when RANGE changes while running.

## Not specified

- Trimming: there is none, and every figure is untrimmed.
- Output current: VREF drives a MOS gate. A resistive load pulls it down through the string's
  tens of kilohms.
- Noise: the integrated noise from 10 Hz to 100 kHz (a stretch goal of 60 uVrms) is estimated
  from .noise at 110 to 254 uVrms and is not met.
- RANGE switching while EN is high, supply steps faster than 1 us, supplies outside 1.08 to
  1.32 V and temperatures outside -20 to 110 C are not characterised.
- Only the core (bipolars, resistor strings, input pair and node_a capacitors) is drawn. The
  mirror, OTA (with its 21.6 pF Miller capacitor), bias, start-up, headroom, equaliser,
  select and control blocks are schematics with estimated wire loads, so the macro's full area
  is not given.
- Ageing, ESD and latch-up beyond the kit's rules, and radiation.

## Comparison with published references

| Design | Untrimmed spread | Drift | PSRR at 10 kHz | Supply current |
|---|---|---|---|---|
| reuvref (extracted, run above) | -2.41 to 1.89 % (mean minus and plus 3 sigma, 40 samples; 3 sigma 2.14 and 2.15 %) | 6.5 to 15.4 ppm/C (-20 to 110 C, all corners) | 47.3 dB worst, 55.2 dB typ (range 1) | 43 uA typ |
| Current-mode reference with parasitic vertical bipolars, 0.6 um CMOS, 603 mV: reference [10] of Design of a CMOS Voltage Reference Source using Geometric Programming (São Paulo, 2010), sections 2.3 and 2.5, Table 2.1 | not given | 15 ppm/C (0 to 100 C) | 44 dB | 18 uA |
| MOS-only reference, 0.35 um CMOS, 670 mV: reference [8] of the same thesis, sections 2.1 and 2.5 | sigma 3.1 % | 10 to 20 ppm/C (0 to 80 C) | 47 dB at 100 Hz | 0.07 uA |
| DTMOS reference, 650 mV: reference [9] of the same thesis, sections 2.2 and 2.5 | 2 % | 57 ppm/C (-20 to 100 C) | not given | 1.2 uA |
| 1.2 V bandgap with dynamic element matching: A Low-Noise Bandgap Voltage Reference Employing Dynamic Element Matching (MIT, 2011), section 5.1, Table 5.1 | 25.2 mV over three chips without DEM (2.0 % of 1.23 V), 0.74 mV with DEM | | | |

The thesis from São Paulo is in Portuguese; its title is given in translation. Its bibliography
is cut from the copy read here, so its references are named by their numbers. Our spread is a
simulated mean and 3 sigma of 40 samples of mismatch at one corner, theirs are measured over a
few chips, so the rows compare orders of magnitude rather than figures. Area is left out until
the macro is drawn: the drawn core alone is 0.021 mm2, and the OTA's 21.6 pF Miller capacitor
adds about 0.014 mm2 of cap_cmim before the mirror and the other blocks are counted, so a
comparison with whole published macros would flatter us.

## Plots

Each plot is made by the script named with it (`make plots`, which runs the benches through
`signoff sim` on the extracted core); the footer of each PNG names its commit.

![VREF against temperature](vref_temperature.png)

VREF against temperature at the three corners, both ranges (doc/plot_vref_temperature.py,
drift bench, signoff sim at commit 268743c).

![Supply rejection](psrr.png)

Supply rejection against frequency, each corner at its own supply and temperature, both ranges
(doc/plot_psrr.py, psrr bench, signoff sim at commit 268743c).

![Start-up and enable](startup_enable.png)

VREF after a 10 us supply ramp with EN tied high, and after EN rises, falls and rises again,
at tt, 27 C and at the slow corner, -20 C, range 1 (doc/plot_transients.py, startup and enable
benches, signoff sim at commit 268743c).

![Loop gain](loop_gain.png)

Gain and phase of the core loop at tt, 27 C, range 1 (doc/plot_loop.py, loop bench, signoff sim
at commit 268743c).

![Spread](spread.png)

VREF error of the 40 fixed-seed mismatch samples at tt, 27 C, both ranges
(doc/plot_spread.py, mismatch bench, signoff sim at commit 268743c).

![Drawn core](reuvref_core_layout.png)

The drawn core (doc/plot_layout.py, from build/gds/reuvref_core.gds as layout/reuvref_core.py
draws it at commit e0886e6).
