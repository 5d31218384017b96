# reuvref

reuvref is a sub-1 V current-mode (Banba) bandgap reference for the 1.2 V core rail of IHP
SG13G2. It gives VREF of 0.50 V (RANGE low) or 0.80 V (RANGE high) into 5 pF and the gate of
the next error amplifier, untrimmed, so that one hard macro serves every processor tile
without fuses. Its main figure is untrimmed accuracy, and matching sets every size: the
bipolar core is 81 npn13G2 units (9 for Q1, 72 for Q2) inside a ring of dummies, the
resistors are identical rppd units, and the OTA's input pair is a cross-coupled quad.

This is the first cut: every block is transistors on the kit, simulated as a whole circuit
at every corner. The core is not drawn yet, so every figure below is on the schematic.

## Block diagram

```
 VDD ──┬────────────────┬──────────────────────┬───────────────────┬──────────────┐
       │          reuvref_mirror (gate mirror_gate, 48/6 um PMOS units)        │
       │        M1: 4 units      M2: 1 unit      M3: 2 units                    │
       │          │ node_a         │ node_b        │ string_top                 │
  reuvref_bias    │                │               │                  reuvref_startup
  (bias_n,        reuvref_core: Q1 (9 npn13G2) on node_a, R1 + Q2 (72) and R2b   │
   bias_p)        on node_b, R2a on node_a, R3 string (tap 45 of 72 units),      │
       │          input pair quad, node_a lag capacitor                         │
       ▼                 │ pair_a, pair_b, tail        │ string_top, string_tap   │
  reuvref_ota ◄──────────┘                             ▼                          │
  (two-stage Miller, output = mirror_gate)       reuvref_select ──► VREF (5 pF + gate)
       ▲                                                                        │
  kick on mirror_gate, bias_p and pair_a ◄── released by Q1's current and bias_n ┘
  EN, RANGE ──► reuvref_control (en_p, en_n, range_p, range_n)
```

Each block is one hand-written SPICE subcircuit in spice/, except reuvref_core.spice, which
spice/make_core.py types out (its arrays are regular). spice/reuvref.spice is the top level
with pins VDD VSS EN RANGE VREF.

## Results

Figures of the first cut, schematic, from the `signoff run signoff/reuvref.toml` of
2026-12-24 on commit 1aab512 (verdict SIGNOFF OPEN: every failure is on the pending list).
The circuit is unchanged since; the benches now share one top level with probe points and
one set of operating-point start values, and the `signoff run` that .ci/run made on a clean
clone of the commit holding this table gave the same figures to the precision of the table. A run writes its report to
build/signoff/reuvref/report.json.
Corners: tt (1.2 V), slow (ss, 1.08 V, wcs passives and HBT) and fast (ff, 1.32 V, bcs);
rows over temperature at -20, 27 and 110 C at each corner, both ranges.

| Row | Limit | Worst (where) | Range of values | Status |
|---|---|---|---|---|
| VREF error, typical corner | -1 to 1 % | -0.022 % (tt, range 1) | -0.022 to -0.016 % | met |
| VREF error over -20 to 110 C, all corners | -3 to 3 % | 0.343 % (slow, range 0, 110 C) | -0.261 to 0.343 % | met |
| drift, box method, each range | at most 50 ppm/C | 7.89 ppm/C (slow, range 0) | 4.27 to 7.89 ppm/C | met |
| drift at the typical corner (stretch) | at most 25 ppm/C | 5.50 ppm/C (tt, range 1) | 5.09 to 5.50 ppm/C | met |
| 3-sigma spread, 40 mismatch samples, 27 C | at most 3 % | 2.02 % (tt, range 1) | -2.23 to 2.02 % | met |
| supply rejection, DC to 10 kHz | at least 40 dB | 26.7 dB (slow, range 1, 110 C) | 26.7 to 41.5 dB | missed, pending |
| phase margin of the core loop | at least 55 deg | 67.3 deg (fast, range 0, -20 C) | 67.3 to 79.4 deg | met |
| settling after a 10 us supply ramp | at most 20 us | 12.35 us (slow, range 1, 110 C) | 10.5 to 12.35 us | met |
| final VREF after the ramp | 97 to 103 % | 100.34 % (slow, range 0, 110 C) | 99.74 to 100.34 % | met |
| OTA bias current 20 us into the ramp | at least 0.2 uA | 1.44 uA (slow, range 0, -20 C) | 1.44 to 3.34 uA | met |
| start-up cell current after release | at most 0.05 uA | 0.048 uA (fast, range 1, 110 C) | 0.017 to 0.048 uA | met |
| settling after the enable edge | at most 20 us | 5.8 us (slow, range 1, -20 C) | 4.0 to 5.8 us | met |
| final VREF after the enable edge | 97 to 103 % | 100.34 % (slow, range 0, 110 C) | 99.74 to 100.34 % | met |
| supply current | at most 60 uA | 50.3 uA (tt, range 0, 110 C) | 43.3 to 50.3 uA | met |
| model against transistors | at most 3 mV | not measured | | model not built, pending |
| output noise, 10 Hz to 100 kHz (stretch) | at most 60 uVrms | 249 uVrms (slow, range 1, 110 C) | 107 to 249 uVrms | missed, pending |
| own row: final VREF, 3-sigma imbalance, -20 C | 97 to 103 % | 97.59 % (fast, enable edge, skew to node_b) | 97.59 to 100.66 % | met |
| own row: settling, 3-sigma imbalance, -20 C | at most 20 us | 11.45 us (slow, ramp, skew to node_b) | 4.7 to 11.45 us | met |
| own row: start-up cell current, 3-sigma imbalance | at most 0.05 uA | 0.039 uA (fast, enable edge, skew to node_a) | 0.017 to 0.039 uA | met |

Rows not met stand in signoff/pending, which CI prints, each with its best figure and reason.

## What it needs

- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2).
- `signoff`, the machine's sign-off command: it runs the benches at every corner and holds
  each figure to the specification's limits in signoff/reuvref.limits.toml. Its last line is
  the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
  failed is on the pending list; that is where this first cut stands.
- python3 and GNU make.

## Use

    make          # the whole circuit at the typical corner: VREF at both ranges, supply current
    make test     # the generator check, the project's short tests and `signoff run`, whole
    make clean

`signoff sim signoff/reuvref.toml BENCH --corner tt` runs one bench at one corner.
.ci/run installs what the build uses and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, the top level, and the core's generator |
| benches/ | ngspice decks, one for each bench the specification's rows name, and startup_skew; load.spice (the next stage on VREF), reuvref_probed.spice (the top level with probe points for loop, startup, enable and startup_skew), running_state.spice (the operating-point start values) |
| signoff/ | reuvref.toml (configuration), reuvref.limits.toml (the locked limits), pending |
| tests/ | short tests of the core generator, and of the benches' shared netlists against the product's |
| doc/ | design_review.rst (review findings and their fixes), design_notes.rst (failures met while building, with cause and fix) |
