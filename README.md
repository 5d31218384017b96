# reuvref

reuvref is a sub-1 V current-mode (Banba) bandgap reference for the 1.2 V core rail of IHP
SG13G2. It gives VREF of 0.50 V (RANGE low) or 0.80 V (RANGE high) into 5 pF and the gate of
the next error amplifier, untrimmed, so that one hard macro serves every processor tile
without fuses. Its main figure is untrimmed accuracy, and matching sets every size: the
bipolar core is 81 npn13G2 units (9 for Q1, 72 for Q2) inside a ring of dummies, the
resistors are identical rppd units, and the OTA's input pair is a cross-coupled quad.

Every block is transistors on the kit. The core (bipolars, resistor strings, input pair and
lag capacitors) is drawn by a klayout.db script, DRC and LVS clean, and every row of the
sign-off runs on its extracted netlist; the other blocks are schematics. A SystemVerilog
real-number model, fitted to block simulations at each corner and compared with the
transistors, serves full-chip simulation, and doc/datasheet.md gives the figures with their
sources.

## Block diagram

```
 VDD ──┬──────────────────┬──────────────────────────────┬──────────────────┬─────────┐
       │        reuvref_mirror (gate mirror_gate, 48/6 um PMOS units)        │         │
       │   M1 4 units ─ cascodes   M2 1 unit ─ cascode   M3 2 units           │         │
       │        │ (gate cascode_gate) │ drain_b            │ string_top       │         │
       │        │   reuvref_equaliser: drain_b held at string_top ─► cascode_gate       │
       │        │ node_a              │ node_b             │                  │         │
  reuvref_bias  reuvref_core (drawn): Q1 9 + Q2 72 npn13G2, R1, R2a, R2b,      │         │
  (bias_n,      R3 string with its tap, input pair quad, node_a lag capacitor  │  reuvref_startup
   bias_p,           │ pair_a, pair_b, tail             │ string_top, string_tap        │
   bias_cascode)     ▼                                  ▼                              │
       └──► reuvref_ota (two-stage Miller,       reuvref_select ──► VREF (5 pF + gate)  │
            cascoded sink) ──► mirror_gate                                             │
  kick on mirror_gate, bias_p and cascode_gate, and a tilt into node_a; driver held ◄──┘
  as a diode until the mirror runs; released on a copy of the mirror current, Q1's own
  current and bias_n
  reuvref_headroom: VDD - string_top under about 0.13 V ──► starve, which ties pair_b to
  mirror_gate in reuvref_startup (no Miller wind-up while the mirror has no room)
  EN, RANGE ──► reuvref_control: pull-down, keeper and Schmitt trigger at each pin, glitch
               filter on EN ──► en_p, en_n, range_p, range_n
```

Each block is one hand-written SPICE subcircuit in spice/, except reuvref_core.spice, which
spice/make_core.py types out (its arrays are regular). spice/reuvref.spice is the top level
with pins VDD VSS EN RANGE VREF, and holds the wire-load estimates of the nets that run
between the core and the other blocks. layout/reuvref_core.py draws the core from the same
counts into build/gds/reuvref_core.gds.

## Results

Figures of the .ci/run of commit 15385ca on a clean clone with an empty HOME, on 2026-12-26
(`make test`, 41.6 minutes). Every row of signoff/reuvref.toml was met (50 of 50) and it
caught its four planted faults, and signoff/reuvref_core.toml passed DRC, LVS, extraction,
its drift rows and its layout fault. Both ended SIGNOFF PASS. The clone sat where no
../shared/lock lies beside it, so signoff's lock check was not applicable there; `signoff
lock` in the checkout found both locked files unchanged. The source column says what the
row simulated: the whole circuit with the drawn core's extracted netlist inside the
schematics of the other blocks (extracted), the SystemVerilog model with its bench's
coefficients (model), reuvref_control's schematic alone (control block), or the drawn
core's own checks. Corners: tt (1.2 V), slow (ss, 1.08 V,
wcs passives and HBT) and fast (ff, 1.32 V, bcs); rows over temperature at -20, 27 and 110 C
at each corner, both ranges. A run writes its report to build/signoff/reuvref/report.json and
build/signoff/reuvref_core/report.json, and the table of every row to spec/table.md beside
it.

| Row | Limit | Worst (where) | Range of values | Source | Status |
|---|---|---|---|---|---|
| VREF error, typical corner | -1 to 1 % | -0.19 % (tt, range 1) | -0.19 to -0.18 % | extracted | met |
| VREF error over -20 to 110 C, all corners | -3 to 3 % | -0.74 % (fast, range 1, 110 C) | -0.74 to 0.43 % | extracted | met |
| drift, box method, each range | at most 50 ppm/C | 15.4 ppm/C (fast, range 1) | 6.5 to 15.4 ppm/C | extracted | met |
| drift at the typical corner (stretch) | at most 25 ppm/C | 6.90 ppm/C (tt, range 1) | 6.47 to 6.90 ppm/C | extracted | met |
| 3-sigma spread, 40 mismatch samples, 27 C (mean minus and plus 3 sigma) | -3 to 3 % | -2.41 % (tt, range 0) | range 0 -2.41 to 1.87 %, range 1 -2.40 to 1.89 %; 3 sigma about the mean 2.14 % (range 0) and 2.15 % (range 1) | extracted | met |
| supply rejection, DC to 10 kHz | at least 40 dB | 47.3 dB at 10 kHz (slow, range 1, 110 C) | 47.3 to 64.3 dB | extracted | met |
| own row: supply rejection at 1.08 and 1.32 V, every corner | at least 40 dB | 46.2 dB (fast, 1.08 V, range 1, 110 C) | 46.2 to 64.3 dB | extracted | met |
| phase margin of the core loop | at least 55 deg | 62.9 deg (fast, range 1, -20 C) | 62.9 to 86.6 deg | extracted | met |
| own row: phase margin of the equaliser loop | at least 55 deg | 82.1 deg (fast, range 1, 110 C) | 82.1 to 93.1 deg | extracted | met |
| own row: cascode_gate in the running state | at least 0.15 V | 0.227 V (slow, range 1, -20 C) | 0.227 to 0.366 V | extracted | met |
| settling after a 10 us supply ramp | at most 20 us | 16.8 us (slow, range 1, -20 C) | 12.05 to 16.8 us | extracted | met |
| final VREF after the ramp | 97 to 103 % | 99.26 % (fast, range 1, 110 C) | 99.26 to 100.43 % | extracted | met |
| OTA bias current 20 us into the ramp | at least 0.2 uA | 1.83 uA (slow, range 1, -20 C) | 1.83 to 3.68 uA | extracted | met |
| start-up cell current after release | at most 0.05 uA | 0.039 uA (fast, range 0, 110 C) | 0.005 to 0.039 uA | extracted | met |
| own row: peak VREF above final after the ramp | at most 10 % | 3.88 % (fast, range 0, 110 C) | 0 to 3.88 % | extracted | met |
| settling after the enable edge | at most 20 us | 10.6 us (slow, range 1, 27 C) | 6.95 to 10.6 us | extracted | met |
| final VREF after the enable edge | 97 to 103 % | 99.26 % (fast, range 1, 110 C) | 99.26 to 100.43 % | extracted | met |
| own row: peak VREF above final after the enable edge | at most 10 % | 8.01 % (fast, range 0, 110 C) | 0 to 8.01 % | extracted | met |
| own row: VREF in power-down after EN falls | at most 5 mV | 2.18 mV (fast, range 1, 110 C) | 0.01 to 2.18 mV | extracted | met |
| own row: supply current in power-down | at most 1 uA | 0.84 uA (fast, range 0, 110 C) | 0.03 to 0.84 uA | extracted | met |
| own rows: restart after power-down (settle, final, peak) | 20 us, 97 to 103 %, 10 % | 10.5 us, 99.26 %, 8.01 % | | extracted | met |
| own rows: dip to 0.75 V and to 0 V, final VREF | 97 to 103 % | 99.26 % (fast, 0.75 V, range 1, 110 C) | 99.26 to 100.43 % | extracted | met |
| own row: dip, settling after the supply returns | at most 20 us | 12.35 us (slow, 0 V, range 1, 110 C) | 0.45 to 12.35 us | extracted | met |
| own row: dip, peak VREF above final | at most 10 % | 5.73 % (slow, 0 V, range 0, 110 C) | 0 to 5.73 % | extracted | met |
| supply current, typical corner | at most 60 uA | 47.2 uA (tt, range 0, 110 C) | 41.0 to 47.2 uA | extracted | met |
| own row: supply current, every corner | at most 70 uA | 52.9 uA (fast, range 0, 110 C) | 37.0 to 52.9 uA | extracted | met |
| own rows: start-up with a 3-sigma imbalance (final, settle, release) | 97 to 103 %, 20 us, 0.05 uA | 97.23 %, 16.9 us, 0.008 uA | | extracted | met |
| own row: enable edge with a fixed 40 nA into node_b (slow, -20 C), settling | at most 20 us | 10.5 us | | extracted | met |
| model against transistors, at the corner's supply and the far supply end | at most 3 mV | 0.64 mV (fast, range 1, 110 C) | 0.03 to 0.64 mV | model and extracted | met |
| own row: the committed coefficient files against transistors | at most 3 mV | 0.67 mV (fast, range 1, 110 C) | 0.01 to 0.67 mV | model and extracted | met |
| own rows: the model's 1 % settling after the transistors' (its own fit, the committed file) | 0 to 1 us, at least 0 | 0.002 us (fast, range 0, 110 C), 0.047 us (fast, range 1, 27 C) | 0.002 to 0.060 us, 0.047 to 0.77 us | model and extracted | met |
| own row: the model's VREF error | -3 to 3 % | -0.68 % (fast, range 0, 110 C) | -0.68 to 0.43 % | model | met |
| own row: the model's drift, box method | at most 50 ppm/C | 15.5 ppm/C (slow, range 1) | 7.0 to 15.5 ppm/C | model | met |
| output noise, 10 Hz to 100 kHz (stretch) | at most 60 uVrms | 254 uVrms (slow, range 1, 110 C) | 111 to 254 uVrms | extracted | missed, printed |
| own rows: EN left open, VREF and supply current | at most 5 mV, at most 1 uA | 2.18 mV (fast, range 1, 110 C), 0.84 uA (fast, range 0, 110 C) | 0.01 to 2.18 mV, 0.02 to 0.84 uA | extracted | met |
| own rows: rising threshold of EN and RANGE | at most 70 % of VDD | 60.3 % (RANGE, slow, -20 C) | 57.2 to 60.3 % | control block | met |
| own rows: falling threshold of EN and RANGE | at least 30 % of VDD | 33.8 % (EN, slow, -20 C) | 33.8 to 36.5 % | control block | met |
| own row: supply current with one input at VDD/2, typical corner | at most 60 uA | 48.9 uA (RANGE from low, 110 C) | 1.9 to 48.9 uA | extracted | met |
| own row: the same at every corner, 27 and 110 C | at most 70 uA | 55.5 uA (fast, RANGE from low, 110 C) | 0.9 to 55.5 uA | extracted | met |
| own row: EN and RANGE held high through 1 kOhm at 1.08 V, lower decoded level | at least 90 % of VDD | 99.98 % (fast, 110 C) | 99.98 to 100.00 % | extracted | met |
| own row: VREF after a low pulse on EN of 10 or 50 ns | at most 1 % | 0.0004 % (slow, range 1, 10 ns) | | extracted | met |
| own rows: restart after a low pulse on EN of 0.2 to 5 us (settle, final, peak) | 20 us, 97 to 103 %, 10 % | 10.4 us, 99.26 %, 8.01 % | | extracted | met |
| DRC and LVS of the drawn core | no violation, match | no violation, match | | drawn core | met |
| LU.b as the specification states it (layout/latchup.py, `make latchup`) | at most 20 um | 11.00 um | | drawn core | met |

Thin margins: the enable, restart and glitch peaks (8.01 %) against 10 % at the fast corner,
110 C, range 0; the start-up cell's current after release (0.039 uA) against 0.05 uA at the
same point; the power-down current (0.84 uA) against 1 uA there; the model's own settling
lag (0.002 us) above zero at fast, 110 C; and CI's time, 41.6 minutes against the 30 it aims
at (design notes, CI's time with the new start-up cell). The 3-sigma spread moved from
-2.04/+1.73 % (range 0) in the .ci/run of commit 0f65991 to -2.41/+1.87 % here, because the
start-up cell now comes after the analog blocks in the top level and the kit draws mismatch
in netlist order, so the fixed seed drew new samples for them; 40 samples fix sigma to about
11 %, and the same analog blocks have given 1.88 to 2.15 % for 3 sigma about the mean over
the three sample sets drawn so far (design notes). After EN rises at the slow corner, -20 C, 100
mismatch samples a range settle in 8.95 to 11.35 us on the drawn core and 9.25 to 11.6 us on
the core's schematic (`make enable-spread` on commit e2ff1f6, outside CI).

## Release

`signoff run --release` at commit 366b098 (2026-12-25):

| Configuration | Verdict | Time |
|---|---|---|
| signoff/reuvref.toml | SIGNOFF PASS: lock, spec (32 of 32 rows) and faults (4 of 4) passed | 39 minutes (spec 1852 s, faults 474 s) |
| signoff/reuvref_core.toml | SIGNOFF PASS: lock, drc, lvs, pex, spec (2 of 2) and faults (1 of 1) passed | 3.4 minutes |

signoff/pending holds five rows of the project's own, which the release bars do not read; none
of them is a row of the specification:

| Key | Why it stands |
|---|---|
| kit_rule_scripts | tool: signoff's DRC runs the kit's LU.b, which counts any p+ as a substrate tie, contacted or not, and passed a drawing with collector strips 49.9 um from a contacted tie; layout/latchup.py stands in (`make latchup`, in `make test`). The wide-metal spacing rules stay with signoff's DRC, whose deck runs them as the specification states them |
| mirror_gate_slew | the plan's 0.3 V/us slew of mirror_gate is not reached (about 0.2 V/us); it does not set the start-up time, and every start-up, enable, restart and dip row holds at every corner without it |
| noise_stretch | the stretch row on output noise (60 uVrms) is missed at 110 to 254 uVrms; it is printed and gates nothing |
| reuvref_curvature | the curvature-correction trim is not built; its first measurements are in the design notes (Curvature of VREF) |
| reuvref_buffer | the buffered output is not built |

Since the release, the lock's spread row has its lower limit (-3 %), the drawn core has
contacted ptap lines through its bipolar array and an own check of LU.b, the start-up cell
releases its bias kick on a copy of the bias current and feeds kick from a store (the ramp
start-up at the slow corner, -20 C, range 1 fell from 19.05 to 16.85 us), the model's
start-up is fitted at the 50 % crossing and the 1 % settling with own rows on the committed
files, the supply current has a row at every corner, `make crossings` and `make
curvature-fit` record sweeps outside CI (design notes), and EN and RANGE have input stages
with a pull-down, a keeper and a Schmitt trigger, and EN a glitch filter, with own rows. The
start-up cell now tilts node_a while kicking, so that the enable edge no longer hangs near
half of VREF with mismatch or with an imbalance into node_b (design notes, Enable edge with
mismatch). The figures under Results are those of that CI run; the release verdicts above belong to commit 366b098, and no `signoff run
--release` has been made since.

reuvref has no clocked logic: EN and RANGE pass the transistor input stages of
reuvref_control (a weak pull-down, so a floating pin reads low, a Schmitt trigger, and a
glitch filter of about 0.2 us on EN falling). So there is no OpenROAD flow, no logic bench and no logic fault.

## Use

    make          # the core's GDS, then the whole circuit at the typical corner: VREF at both ranges, supply current
    make test     # the short tests, the model's testbenches, the GDS from source and `signoff run` of both configurations, whole

Other targets: `make model` (the model bench's probe and the model's testbench, built with
Verilator), `make model-test` (the model's testbenches; `MODEL_COEFFICIENTS=FILE` picks
another coefficient file, model/reuvref_tt.coef by default), `make coefficients` (the three
corner files from the model bench), `make enable-spread` (the enable edge at the slow
corner, -20 C, over 100 mismatch samples a range on the core's schematic and on the drawn
core, about 20 minutes on 8 cores and outside CI; the results are in the design notes),
`make curvature-fit` (the drift bench at every corner
and range, fitted to a line plus a T ln T term, about 4 minutes at two jobs and outside CI;
the results are in the design notes), `make plot` (the layout plot), `make plots` (the
datasheet's plots, about 25 minutes at two jobs) and `make clean`.

`signoff sim signoff/reuvref.toml BENCH --corner tt` runs one bench at one corner, on the
extracted core (`--schematic` for the core's schematic). .ci/run installs what the build uses
and calls `make test`.

## What it needs

- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2).
- KLayout's Python module (in `$PYTHON_EXE` here) for the layout script.
- `signoff`, the machine's sign-off command, which the project needs and does not contain:
  it runs the benches at every corner, holds each figure to the specification's limits
  (signoff/reuvref.limits.toml and signoff/reuvref_core.limits.toml, copies of the locked
  files), and for the drawn core runs DRC, LVS and extraction. Its last line is the verdict,
  and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
  the pending list.
- Verilator (5.046 here) and Icarus Verilog (13.0 here) for the model and its testbenches.
- python3 with NumPy (the model bench's fits) and GNU make; `make plots` installs matplotlib
  into a virtual environment under build/.

## Datasheet

doc/datasheet.md gives the pins, the operating conditions, the electrical characteristics
(min, typ and max, each with its source and the run that made it), the area, the start-up
and power-down behaviour, what is not specified and a comparison with published references,
with the plots made by `make plots`.

## The real-number model

model/reuvref.sv is a SystemVerilog real-number model for full-chip simulation, with the
macro's pins (VDD and VREF as `real`, EN and RANGE as `logic`) and the die temperature as a
`real` input. Running, its VREF is the core's equation with each temperature term a cubic,
times the DC supply sensitivity; after EN rises, or the supply comes up through its start-up
level with EN high, VREF stays at zero for the start-up delay and then settles with the
start-up time constant. An unknown EN or RANGE is reported and drives VREF to 1e6 V.

Its coefficients are never typed in. The model bench (benches/model.py, a command bench)
simulates the core alone, the mirror alone and two whole-circuit transients at each corner,
fits the coefficients, writes them to a file in its run folder, runs the model in Verilator
and compares it with the whole circuit at the corner's supply and the far end of the supply
range. `make coefficients` copies the files of tt, slow and fast, each run at 27 C on range 1
where that corner's enable edge settles latest, to model/reuvref_tt.coef, model/reuvref_slow.coef and model/reuvref_fast.coef, which a
full-chip simulation loads. model/reuvref_tb.sv is a self-checking Verilator testbench, and
model/reuvref_unknown_tb.sv the Icarus Verilog test of an unknown EN and a clean reset; both
run in `make test`.

## The drawn core

layout/reuvref_core.py places the 81 npn13G2 units as a 9 by 9 array with Q1's site in the
centre and a ring of 40 dummies whose terminals all sit on VSS, the 353 rppd units of R1,
R2a, R2b and R3 in columns interleaved in proportion to their counts with dummy columns at
both ends, the input pair as a cross-coupled quad with its own tie, the two node_a lag
capacitors, and a contacted ptap ring around the whole. Contacted ptap lines on VSS run
between the bipolar sites and around the dummy ring, placed symmetrically so that the common
centroid holds, because the kit's LU.b check counts any p+ as a substrate tie, contacted or
not, and passed the first drawing with collector strips up to 49.9 um from a contacted tie.
layout/latchup.py measures the rule as the specification states it (every part of every N+
area in PWell within 20 um of a ptap with contacts and Metal1) and `make latchup`, part of
`make test`, runs it on the core. The arrangement is described at the top of the script.

| Figure | Value |
|---|---|
| area (reuvref_core.area_um2) | 20623 um2 (173.6 by 118.8 um) |
| wiring capacitance (reuvref_core.wiring_fF) | 732 fF |
| DRC | no violation |
| LVS | circuits match uniquely (netgen) |
| extracted instances (the netlist of that run) | 121 npn13G2 (9 Q1, 72 Q2, 40 dummies), 408 rppd (353 units, 55 dummies), 4 NMOS, 2 cap_cmim, one instance a unit and no m= |

The extraction gives no ``selft`` parameter, so the extracted npn13G2 units carry the kit's
self-heating, and the core's schematic keeps it too. The Miller capacitor (21.6 pF) sits in
the OTA, which is not drawn yet, so it is not in this area. doc/reuvref_core_layout.png is
made from the GDS by doc/plot_layout.py (`make plot`).

![Drawn core](doc/reuvref_core_layout.png)

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, the top level, and the core's generator |
| layout/ | reuvref_core.py, the klayout.db script of the core; latchup.py, the check of LU.b as the specification states it |
| benches/ | ngspice decks, one for each bench the rows name; model.py and model_fit.py, the model bench; curvature_fit.py, the fit of the drift bench's VREF(T); load.spice (the next stage on VREF), reuvref_probed.spice (the top level with probe points), running_state.spice (operating-point start values) |
| model/ | reuvref.sv (the model), reuvref_probe.sv (the model bench's driver), reuvref_tb.sv and reuvref_unknown_tb.sv (the testbenches), reuvref_expected.svh (the testbenches' own reader and equation), the three generated coefficient files |
| signoff/ | reuvref.toml (every row, on the extracted core), reuvref_core.toml (the drawn core: DRC, LVS, drift), reuvref_crossings.toml and reuvref_enable_spread.toml (sweeps outside CI, for `make crossings` and `make enable-spread`), the locked limits copies, pending |
| tests/ | short tests of the core generator, the layout plan, the benches' shared netlists, the model bench's measurements, the plot readers, the curvature fit, the repository and the model's handling of bad coefficient files; tests/cases holds hand-made coefficient files, tests/faults the planted-bug patches |
| doc/ | datasheet.md and its plots with their scripts, design_review.rst (review findings and their fixes), design_notes.rst (failures met while building, with cause and fix) |

## Planted faults

| Patch | Slip | Caught by |
|---|---|---|
| r1_units_typed_wrong | R1's whole-unit count typed as 34 in place of 44 | the model's own drift, model_drift (347 to 371 ppm/C); the drift row caught it too in the run of commit 41849fc |
| ota_inputs_swapped | the OTA's input pins swapped | startup_stuck |
| release_tied_off | the release path's bias_n device with its gate on VSS | startup_release |
| model_slope_sign | the sign of VEB's temperature slope typed wrong in the model | model_agreement (up to 174 mV) |
| layout_dummy_in_q2 | a dummy npn13G2 of the ring drawn as a Q2 unit | lvs of the drawn core |

