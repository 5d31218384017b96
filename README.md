# reuvref

reuvref is a sub-1 V current-mode (Banba) bandgap reference for the 1.2 V core rail of IHP
SG13G2. It gives VREF of 0.50 V (RANGE low) or 0.80 V (RANGE high) into 5 pF and the gate of
the next error amplifier, untrimmed, so that one hard macro serves every processor tile
without fuses. Its main figure is untrimmed accuracy, and matching sets every size: the
bipolar core is 81 npn13G2 units (9 for Q1, 72 for Q2) inside a ring of dummies, the
resistors are identical rppd units, and the OTA's input pair is a cross-coupled quad.

Every block is transistors on the kit. The core (bipolars, resistor strings, input pair and
lag capacitors) is drawn by a klayout.db script, DRC and LVS clean, and every row of the
sign-off runs on its extracted netlist; the other blocks are schematics.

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
  kick on mirror_gate, bias_p and cascode_gate; driver held as a diode until the  ◄────┘
  mirror runs; released on a copy of the mirror current, Q1's own current and bias_n
  reuvref_headroom: VDD - string_top under about 0.13 V ──► starve, which ties pair_b to
  mirror_gate in reuvref_startup (no Miller wind-up while the mirror has no room)
  EN, RANGE ──► reuvref_control (en_p, en_n, range_p, range_n)
```

Each block is one hand-written SPICE subcircuit in spice/, except reuvref_core.spice, which
spice/make_core.py types out (its arrays are regular). spice/reuvref.spice is the top level
with pins VDD VSS EN RANGE VREF, and holds the wire-load estimates of the nets that run
between the core and the other blocks. layout/reuvref_core.py draws the core from the same
counts into build/gds/reuvref_core.gds.

## Results

Figures of the sign-off run that .ci/run made on a clean clone of commit 41849fc on
2026-12-25, which took 24.7 minutes: SIGNOFF OPEN for signoff/reuvref.toml (29 of 30 rows
met; the one failure, model_agreement, is on the pending list) and SIGNOFF PASS for
signoff/reuvref_core.toml. The commit after it changes comments and notes only. The source
column says what the row simulated: the extracted core inside the schematics of the other
blocks, or the drawn core's own checks. A run writes its report to
build/signoff/reuvref/report.json and build/signoff/reuvref_core/report.json.
Corners: tt (1.2 V), slow (ss, 1.08 V, wcs passives and HBT) and fast (ff, 1.32 V, bcs);
rows over temperature at -20, 27 and 110 C at each corner, both ranges.

| Row | Limit | Worst (where) | Range of values | Source | Status |
|---|---|---|---|---|---|
| VREF error, typical corner | -1 to 1 % | -0.19 % (tt, range 1) | -0.19 to -0.18 % | extracted core | met |
| VREF error over -20 to 110 C, all corners | -3 to 3 % | -0.67 % (fast, range 1, 110 C) | -0.67 to 0.43 % | extracted core | met |
| drift, box method, each range | at most 50 ppm/C | 15.5 ppm/C (slow, range 0) | 4.9 to 15.5 ppm/C | extracted core | met |
| drift of the drawn core's own configuration | at most 50 ppm/C | 15.5 ppm/C (slow, range 0) | 4.9 to 15.5 ppm/C | extracted core | met |
| drift at the typical corner (stretch) | at most 25 ppm/C | 5.35 ppm/C (tt, range 1) | 4.93 to 5.35 ppm/C | extracted core | met |
| 3-sigma spread, 40 mismatch samples, 27 C | at most 3 % | 1.43 % (tt, range 0) | -2.00 to 1.43 % | extracted core | met |
| supply rejection, DC to 10 kHz | at least 40 dB | 47.2 dB at 10 kHz (slow, range 1, 110 C) | 47.2 to 64.4 dB | extracted core | met |
| own row: supply rejection at 1.08 and 1.32 V, every corner | at least 40 dB | 45.9 dB (fast, 1.08 V, range 1, 110 C) | 45.9 to 64.4 dB | extracted core | met |
| phase margin of the core loop | at least 55 deg | 62.2 deg (fast, range 0, -20 C) | 62.2 to 86.6 deg | extracted core | met |
| own row: phase margin of the equaliser loop | at least 55 deg | 82.1 deg (fast, range 1, 110 C) | 82.1 to 93.1 deg | extracted core | met |
| own row: cascode_gate in the running state | at least 0.15 V | 0.227 V (slow, range 1, -20 C) | 0.227 to 0.366 V | extracted core | met |
| settling after a 10 us supply ramp | at most 20 us | 19.05 us (slow, range 1, -20 C) | 12.35 to 19.05 us | extracted core | met |
| final VREF after the ramp | 97 to 103 % | 99.33 % (fast, range 1, 110 C) | 99.33 to 100.43 % | extracted core | met |
| OTA bias current 20 us into the ramp | at least 0.2 uA | 1.83 uA (slow, range 1, -20 C) | 1.83 to 3.69 uA | extracted core | met |
| start-up cell current after release | at most 0.05 uA | 0.028 uA (fast, range 0, 110 C) | 0.004 to 0.028 uA | extracted core | met |
| own row: peak VREF above final after the ramp | at most 10 % | 5.81 % (fast, range 0, 27 C) | 0 to 5.81 % | extracted core | met |
| settling after the enable edge | at most 20 us | 11.6 us (slow, range 1, -20 C) | 7.05 to 11.6 us | extracted core | met |
| final VREF after the enable edge | 97 to 103 % | 99.33 % (fast, range 1, 110 C) | 99.33 to 100.43 % | extracted core | met |
| own row: peak VREF above final after the enable edge | at most 10 % | 8.05 % (fast, range 0, 110 C) | 0 to 8.05 % | extracted core | met |
| own row: VREF in power-down after EN falls | at most 5 mV | 2.19 mV (fast, range 1, 110 C) | 0.01 to 2.19 mV | extracted core | met |
| own row: supply current in power-down | at most 1 uA | 0.78 uA (fast, range 0, 110 C) | 0.03 to 0.78 uA | extracted core | met |
| own rows: restart after power-down (settle, final, peak) | 20 us, 97 to 103 %, 10 % | 11.35 us, 99.33 %, 8.05 % | | extracted core | met |
| own rows: dip to 0.75 V and to 0 V, final VREF | 97 to 103 % | 99.33 % (fast, 0.75 V, range 1, 110 C) | 99.33 to 100.43 % | extracted core | met |
| own row: dip, settling after the supply returns | at most 20 us | 13.15 us (slow, 0 V, range 1, -20 C) | 0.45 to 13.15 us | extracted core | met |
| own row: dip, peak VREF above final | at most 10 % | 8.91 % (fast, 0 V, range 0, 27 C) | 0 to 8.91 % | extracted core | met |
| supply current, typical corner | at most 60 uA | 47.2 uA (tt, range 0, 110 C) | 41.0 to 47.2 uA | extracted core | met |
| model against transistors | at most 3 mV | not measured | | | model not built, pending |
| output noise, 10 Hz to 100 kHz (stretch) | at most 60 uVrms | 254 uVrms (slow, range 1, 110 C) | 110 to 254 uVrms | extracted core | missed, printed |
| own rows: start-up with a 3-sigma imbalance (final, settle, release) | 97 to 103 %, 20 us, 0.05 uA | 97.23 %, 19.35 us, 0.008 uA | | extracted core | met |
| DRC and LVS of the drawn core | no violation, match | no violation, 496 devices and 8 ports match | | drawn core | met |

Thin margins: startup_settle (19.05 us) and skew_settle (19.35 us) against 20 us at the slow
corner, -20 C, on the ramp start-up; the dip and enable peaks (8.9 and 8.1 %) against 10 % at
the fast corner.

Rows not met stand in signoff/pending, which CI prints, each with its best figure and reason.

reuvref has no clocked logic: EN and RANGE are decoded by the transistor inverters of
reuvref_control, so there is no OpenROAD flow, no logic bench and no logic fault.

## The drawn core

layout/reuvref_core.py places the 81 npn13G2 units as a 9 by 9 array with Q1's site in the
centre and a ring of 40 dummies whose terminals all sit on VSS, the 353 rppd units of R1,
R2a, R2b and R3 in columns interleaved in proportion to their counts with dummy columns at
both ends, the input pair as a cross-coupled quad with its own tie, the two node_a lag
capacitors, and a contacted ptap ring around the whole. The arrangement is described at the
top of the script.

| Figure | Value |
|---|---|
| area (reuvref_core.area_um2) | 20542 um2 (172.9 by 118.8 um) |
| wiring capacitance (reuvref_core.wiring_fF) | 730 fF |
| DRC | no violation |
| LVS | 496 devices and 8 ports match |
| extracted instances (the netlist of that run) | 121 npn13G2 (9 Q1, 72 Q2, 40 dummies), 408 rppd (353 units, 55 dummies), 4 NMOS, 2 cap_cmim, one instance a unit and no m= |

The extraction gives no ``selft`` parameter, so the extracted npn13G2 units carry the kit's
self-heating, and the core's schematic keeps it too. The Miller capacitor (21.6 pF) sits in
the OTA, which is not drawn yet, so it is not in this area. doc/reuvref_core_layout.png is
made from the GDS by doc/plot_layout.py (`make plot`).

![Drawn core](doc/reuvref_core_layout.png)

## What it needs

- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2).
- KLayout's Python module (in `$PYTHON_EXE` here) for the layout script.
- `signoff`, the machine's sign-off command: it runs the benches at every corner, holds
  each figure to the specification's limits (signoff/reuvref.limits.toml and
  signoff/reuvref_core.limits.toml, copies of the locked files), and for the drawn core
  runs DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed is on the pending list; that
  is where reuvref stands.
- Verilator (5.046 here) and Icarus Verilog (13.0 here) for the real-number model and its
  testbenches.
- python3 and GNU make.

## Use

    make             # the core's GDS, then the whole circuit at the typical corner: VREF at both ranges, supply current
    make model       # the model bench's probe and the model's testbench, built with Verilator
    make model-test  # the model's testbenches (Verilator and Icarus Verilog)
    make test        # the short tests, the model's testbenches, the GDS from source and `signoff run` of both configurations, whole
    make plot        # doc/reuvref_core_layout.png from the GDS
    make clean

`make model-test MODEL_COEFFICIENTS=FILE` runs the testbenches on another coefficient file
(tests/cases/model_test.coef by default). The Verilator testbench also runs on
tests/cases/model_cubic.coef, in which every term is nonzero. Each run compares VREF with the
equation worked out from the same file and ends with a line such as
"reuvref_tb: 338 checks, 0 failures".

`signoff sim signoff/reuvref.toml BENCH --corner tt` runs one bench at one corner, on the
extracted core (`--schematic` for the core's schematic). .ci/run installs what the build uses
and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, the top level, and the core's generator |
| layout/ | reuvref_core.py, the klayout.db script of the core |
| benches/ | ngspice decks, one for each bench the rows name; load.spice (the next stage on VREF), reuvref_probed.spice (the top level with probe points), running_state.spice (operating-point start values) |
| model/ | reuvref.sv (the real-number model), reuvref_probe.sv (the model bench's driver), reuvref_tb.sv (the self-checking Verilator testbench), reuvref_unknown_tb.sv (unknown EN and RANGE, run in Icarus Verilog), reuvref_expected.svh (the testbenches' own coefficient reader and equation) |
| signoff/ | reuvref.toml (every row, on the extracted core), reuvref_core.toml (the drawn core: DRC, LVS, drift), the locked limits copies, pending |
| tests/ | short tests of the core generator, the layout plan, the benches' shared netlists, the repository and the model's handling of bad coefficient files; tests/cases holds the hand-made coefficient files of the model's testbenches, tests/faults the planted-bug patches |
| doc/ | design_review.rst (review findings and their fixes), design_notes.rst (failures met while building, with cause and fix), the layout plot and its script |

## Planted faults

| Patch | Slip | Caught by |
|---|---|---|
| r1_units_typed_wrong | R1's whole-unit count typed as 34 in place of 44 | drift |
| ota_inputs_swapped | the OTA's input pins swapped | startup_stuck |
| release_tied_off | the release path's bias_n device with its gate on VSS | startup_release |
| layout_dummy_in_q2 | a dummy npn13G2 of the ring drawn as a Q2 unit | lvs of the drawn core |
