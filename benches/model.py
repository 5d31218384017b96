#!/usr/bin/env python3
"""Model bench: fits the real-number model to block simulations at this corner, runs it in
Verilator and compares it with the whole circuit on VREF."""

import os
import subprocess
import sys
from pathlib import Path

import model_fit
from model_fit import MeasureError

ROOT = Path(__file__).resolve().parents[1]
PROBE = ROOT / "build" / "model" / "probe" / "reuvref_probe"

# Fit temperatures of the block simulations: -40 to 125 C in 27.5 C steps
FIT_TEMPS = (-40.0, 125.0, 27.5)
TEMP_REF_C = 27.0

# Supply range of the specification
SUPPLY_ENDS = (1.08, 1.32)

# Sampling of the model's start-up for its settling time
TRACE_NS = 20.0

# Temperatures of the drift figure, as the drift bench takes them
DRIFT_TEMPS = [-20.0 + 10.0 * k for k in range(14)]

# Window of the core's branch voltage around a first guess of VEB
GUESS_V = 0.655
GUESS_V_PER_C = -1.32e-3
WINDOWS = [(0.03, 0.0075), (0.12, 0.01)]


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_RANGE"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)} (the bench runs under signoff)")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise MeasureError(f"{name} names {settings[name]}, which is missing")
    try:
        settings["vdd"] = float(settings["SIGNOFF_VDD"])
        settings["temp"] = float(settings["SIGNOFF_TEMP"])
        settings["range"] = int(float(settings["SIGNOFF_RANGE"]))
    except ValueError:
        raise MeasureError("SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_RANGE must be numbers") from None
    if settings["range"] not in (0, 1):
        raise MeasureError(f"range {settings['range']} is neither 0 nor 1")
    return settings


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck} (exit {result.returncode}); see {name}.log")


def header(settings):
    return f".include {settings['SIGNOFF_HEADER']}\n.include {settings['SIGNOFF_NETLIST']}\n"


def fit_temps():
    start, stop, step = FIT_TEMPS
    return [start + step * k for k in range(int(round((stop - start) / step)) + 1)]


def table(temps, values):
    pairs = ", ".join(f"{temp:g}, {value:.12g}" for temp, value in zip(temps, values))
    return f"pwl(temper, {pairs})"


# Core alone

# Control lines of the block decks, which write their vectors with one scale column
DC_CONTROL = """.option reltol=1e-6 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""


def core_with_pair(settings):
    """The core, its input pair biased near its running point: drains 0.41 V below the supply
    and the tail 0.36 V below the gates, because the pair's gate current at the fast corner
    moves VREF by 2 mV; its drain voltage does not."""
    pair = f"{settings['vdd'] - 0.41:.6g}"
    return f"""xcore node_a node_b string_top string_tap pair_a pair_b tail 0 reuvref_core
vpair_a pair_a 0 {pair}
vpair_b pair_b 0 {pair}
btail tail 0 v = v(node_a) - 0.36
"""


def core_sweep(folder, settings, half_width, step):
    """The core with both branch nodes driven at one voltage, swept around the guess at each
    fit temperature. The mirror's share of each branch is set afterwards from the currents.
    Temperature is the inner sweep, which runs in two thirds of the time of the other order."""
    start, stop, temp_step = FIT_TEMPS
    guess = f"{GUESS_V} + ({GUESS_V_PER_C})*(temper - {TEMP_REF_C})"
    ngspice(folder, "core", f"""* model bench: core alone
{header(settings)}
{core_with_pair(settings)}
* Branch nodes driven, the output string fed twice the B current
vsweep sweep 0 0
ba node_a 0 v = {guess} + v(sweep)
bb node_b 0 v = {guess} + v(sweep)
btop 0 string_top i = -2*i(bb)
btemp temperature 0 v = temper

{DC_CONTROL}dc temp {start} {stop} {temp_step} vsweep {-half_width} {half_width + step / 2} {step}
wrdata core.txt v(temperature) v(node_a) i(ba) i(bb) v(xcore.q2_base) v(string_top) v(string_tap)
.endc
.end
""")
    data = model_fit.read_table(folder / "core.txt", 8)
    temps = fit_temps()
    blocks = []
    for temp in temps:
        block = data[abs(data[:, 1] - temp) < 1e-6]
        block = block[block[:, 2].argsort()]
        if len(block) < 4 or len(block) * len(temps) != len(data):
            raise MeasureError(f"core.txt has {len(block)} of its {len(data)} rows at {temp} C")
        blocks.append({"v": block[:, 2], "i_a": -block[:, 3], "i_b": -block[:, 4], "q2_base": block[:, 5],
                       "top": block[:, 6], "tap": block[:, 7]})
    return temps, blocks


def core_at_ratio(block, ratio):
    """The core's state where branch A carries `ratio` times branch B."""
    v_root = model_fit.root(block["v"], block["i_a"] / block["i_b"] - ratio)
    state = {name: model_fit.at(block["v"], values, v_root) for name, values in block.items() if name != "v"}
    state["v"] = v_root
    return state


def core_states(folder, settings):
    """The core's state at a 4:1 branch ratio at each fit temperature, widening the window if
    the first misses it."""
    for half_width, step in WINDOWS:
        temps, blocks = core_sweep(folder, settings, half_width, step)
        try:
            return temps, blocks, [core_at_ratio(block, 4.0) for block in blocks]
        except MeasureError as error:
            reason = error
    raise MeasureError(f"the core's operating point is outside every window: {reason}")


def r2b_ohms(folder, settings, temps, states):
    """R2b at the core's own bias: q2_base driven at node_b's voltage, so that R1 carries nothing."""
    branch = table(temps, [state["v"] for state in states])
    ngspice(folder, "r2b", f"""* model bench: R2b of the core at its bias
{header(settings)}
{core_with_pair(settings)}
ba node_a 0 v = {branch}
bb node_b 0 v = {branch}
bq2 xcore.q2_base 0 v = {branch}
btemp temperature 0 v = temper

{DC_CONTROL}dc temp {FIT_TEMPS[0]} {FIT_TEMPS[1]} {FIT_TEMPS[2]}
wrdata r2b.txt v(temperature) v(node_b) i(bb)
.endc
.end
""")
    data = model_fit.read_table(folder / "r2b.txt", 4)
    if len(data) != len(temps):
        raise MeasureError(f"r2b.txt has {len(data)} rows for {len(temps)} temperatures")
    return [row[2] / -row[3] for row in data]


# Mirror alone

def mirror_ratios(folder, settings, temps, states):
    """M1/M2 and M3/M2 with the mirror's outputs at the core's voltages and M2 at I_B. The
    drains of M1 and M2 are driven at string_top's voltage, as the equaliser and the cascodes
    hold them, so each device's current is what its drain's source and its cascode's node
    take together. The gate is swept at each fit temperature and read where M2 carries I_B.
    Behavioural loops for the OTA and the equaliser were tried first and hung in ngspice's
    operating point on a copy whose inputs differed in the ninth digit."""
    vdd = settings["vdd"]
    branch = table(temps, [state["v"] for state in states])
    top = table(temps, [state["top"] for state in states])
    ngspice(folder, "mirror", f"""* model bench: mirror alone
{header(settings)}
vdd vdd 0 {vdd}
ven en_p 0 {vdd}
xmirror vdd mirror_gate node_a node_b string_top en_p cascode_gate drain_b reuvref_mirror
ba node_a 0 v = {branch}
bb node_b 0 v = {branch}
btop string_top 0 v = {top}
bdrain_a xmirror.drain_a 0 v = {top}
bdrain_b drain_b 0 v = {top}
bcascode_gate cascode_gate 0 v = {top} - 0.5
vgate mirror_gate 0 0
btemp temperature 0 v = temper

{DC_CONTROL}dc vgate {vdd - 0.7:.4g} {vdd - 0.2:.4g} 0.01 temp {FIT_TEMPS[0]} {FIT_TEMPS[1]} {FIT_TEMPS[2]}
wrdata mirror.txt v(temperature) i(ba) i(bdrain_a) i(bb) i(bdrain_b) i(btop)
.endc
.end
""")
    data = model_fit.read_table(folder / "mirror.txt", 7)
    branch_a, output = [], []
    for temp, state in zip(temps, states):
        block = data[abs(data[:, 1] - temp) < 1e-6]
        block = block[block[:, 0].argsort()]
        if len(block) < 4 or len(block) * len(temps) != len(data):
            raise MeasureError(f"mirror.txt has {len(block)} of its {len(data)} rows at {temp} C")
        gate, m1, m2, m3 = block[:, 0], block[:, 2] + block[:, 3], block[:, 4] + block[:, 5], block[:, 6]
        try:
            at_current = model_fit.root(gate, m2 - state["i_b"])
        except MeasureError as error:
            raise MeasureError(f"M2 does not carry I_B anywhere in the gate sweep at {temp} C: {error}") from None
        branch_a.append(model_fit.at(gate, m1 / m2, at_current))
        output.append(model_fit.at(gate, m3 / m2, at_current))
    return branch_a, output


# Whole circuit

def whole_circuit(settings):
    return f"""{header(settings)}.include {ROOT / 'spice' / 'reuvref.spice'}
.include {ROOT / 'benches' / 'load.spice'}
"""


def transient(folder, name, title, settings, supply, enable, stop_us, step):
    """One run of the whole circuit into its load, supply through 1 Ohm, EN and RANGE through 1 kOhm."""
    vdd = settings["vdd"]
    ngspice(folder, name, f"""* model bench: {title}
{whole_circuit(settings)}
vsupply supply 0 pwl({supply})
rsupply supply vdd 1
ven en_drive 0 pwl({enable})
ren en_drive en 1k
vrange range_drive 0 {vdd * settings['range']}
rrange range_drive range 1k
xdut vdd 0 en range vref reuvref
xload vref 0 reuvref_load

* trtol=1 as in the transient benches: without it the enable run stopped 3.5 us into the
* ramp (time step too small in a core npn13G2, tt, 27 C, range 0)
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd) v(en)
tran {step} {stop_us}u
if time[length(time) - 1] < {stop_us - 0.1}u
  echo "error: transient stopped early"
  quit 1
end
linearize
wrdata {name}.txt v(vref) v(vdd) v(en)
.endc
.end
""")
    data = model_fit.read_table(folder / f"{name}.txt", 4)
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def startup_and_supply(folder, settings):
    """Start-up delay and time constant, DC supply sensitivity and start-up level from one run:
    a 10 us supply ramp with EN low, EN rising at 12 us, a 0.1 V supply step at 42 us toward
    the far end of the supply range, and a fall to 0.5 V over 15 us from 62 us. The step waits
    30 us after the edge, because at the slow corner, -20 C a step 20 us after it read the
    sensitivity four times too high. The start-up level is the supply at which VREF drops 1 %
    out of regulation on that fall."""
    vdd = settings["vdd"]
    stepped = vdd + (0.1 if vdd + 0.1 <= SUPPLY_ENDS[1] + 1e-9 else -0.1)
    after_step = f"42u {vdd} 43u {stepped} 62u {stepped} 77u 0.5"
    time, vref, supply_v, enable_v = transient(folder, "startup_fit", "enable edge, supply step and fall",
                                               settings, f"0 0 10u {vdd} {after_step}",
                                               f"0 0 12u 0 12.1u {vdd} {after_step}", 77, "0.2u")
    before = model_fit.mean_between(time, vref, 37e-6, 42e-6)
    after = model_fit.mean_between(time, vref, 57e-6, 62e-6)
    if before < 0.3:
        raise MeasureError(f"VREF did not start after the enable edge ({before:.4f} V)")
    edge = model_fit.crossing(time, enable_v, vdd / 2, 11e-6)
    settling = time <= 42e-6
    delay, tau = model_fit.first_order_start(time[settling], vref[settling], edge, before)
    delta = model_fit.mean_between(time, supply_v, 57e-6, 62e-6) - model_fit.mean_between(time, supply_v, 37e-6, 42e-6)

    falling = time >= 62e-6
    low = model_fit.np.nonzero(vref[falling] < 0.99 * after)[0]
    if len(low) == 0:
        raise MeasureError("VREF stayed in regulation down to 0.5 V")
    vdd_start = float(supply_v[falling][low[0]])
    return {"supply_rel_per_v": (after - before) / (before * delta), "vdd_start_v": vdd_start,
            "start_delay_s": delay, "start_tau_s": tau,
            "settle_s": model_fit.settling_time(time[settling], vref[settling], edge, before)}


def compare_supplies(vdd):
    ends = [end for end in SUPPLY_ENDS if abs(end - vdd) > 1e-6]
    return [vdd] + ends if abs(vdd - sum(SUPPLY_ENDS) / 2) < 1e-6 else [vdd, max(ends, key=lambda end: abs(end - vdd))]


def circuit_vrefs(folder, settings, supplies):
    """VREF of the whole circuit settled at each supply in turn, from one run: a 10 us ramp to
    the first, then 2 us moves to the others, 20 us at each."""
    supply = ["0 0 10u {:g}".format(supplies[0])]
    windows = [(30e-6, 35e-6)]
    now = 35.0
    for value in supplies[1:]:
        supply.append(f"{now:g}u {supplies[len(supply) - 1]:g} {now + 2:g}u {value:g}")
        now += 20.0
        windows.append(((now - 5) * 1e-6, now * 1e-6))
    points = " ".join(supply)
    time, vref, _, _ = transient(folder, "compare", "whole circuit at the supplies of the comparison",
                                 settings, points, points, now, "0.2u")
    return [model_fit.mean_between(time, vref, start, stop) for start, stop in windows]


# Model in Verilator

def run_model(folder, coefficients, points, trace_ns=0.0):
    """VREF of the model at each point once settled, and with trace_ns its start-up at the first
    point as (time after the enable edge, VREF) pairs."""
    if not PROBE.is_file():
        raise MeasureError(f"{PROBE} is missing; build it with `make model`")
    if not Path(coefficients).is_file():
        raise MeasureError(f"{coefficients} is missing")
    name = Path(coefficients).stem
    listing = folder / "points.txt"
    listing.write_text("".join(f"{temp:g} {vdd:g} {range_select}\n" for temp, vdd, range_select in points))
    command = [str(PROBE), f"+points={listing}", f"+reuvref_coefficients={coefficients}"]
    if trace_ns:
        command.append(f"+trace_ns={trace_ns:g}")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"model_{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the model failed on {coefficients} (exit {result.returncode}); see model_{name}.log")
    found, trace = {}, []
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "vref_v":
            found[int(fields[1])] = float(fields[2])
        elif len(fields) == 4 and fields[0] == "vref_trace" and fields[1] == "0":
            trace.append((1e-9 * float(fields[2]), float(fields[3])))
    if sorted(found) != list(range(len(points))):
        raise MeasureError(f"the model printed {len(found)} of {len(points)} points; see model_{name}.log")
    if trace_ns and len(trace) < 10:
        raise MeasureError(f"the model printed {len(trace)} samples of its start-up; see model_{name}.log")
    return [found[index] for index in range(len(points))], trace


def model_settling_s(trace, final):
    return model_fit.settling_time([time for time, _ in trace], [value for _, value in trace], 0.0, final)


def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    vdd, temp, range_select = settings["vdd"], settings["temp"], settings["range"]

    # Blocks: core at 4:1, mirror at those voltages, core again at the mirror's own ratio
    temps, blocks, first = core_states(folder, settings)
    branch_a, output = mirror_ratios(folder, settings, temps, first)
    states = [core_at_ratio(block, ratio) for block, ratio in zip(blocks, branch_a)]
    r2b = r2b_ohms(folder, settings, temps, states)

    terms = {name: [] for name in model_fit.TEMPERATURE_TERMS}
    for state, resistance, mirror in zip(states, r2b, output):
        dvbe = state["v"] - state["q2_base"]
        r1 = dvbe / (state["i_b"] - state["v"] / resistance)
        terms["veb_v"].append(state["v"])
        terms["dvbe_v"].append(dvbe)
        terms["r2b_over_r1"].append(resistance / r1)
        terms["r3_tap_over_r2b"].append(state["tap"] / (2 * state["i_b"]) / resistance)
        terms["r3_top_over_r2b"].append(state["top"] / (2 * state["i_b"]) / resistance)
        terms["mirror_ratio"].append(mirror)

    values = {"temp_ref_c": TEMP_REF_C, "vdd_fit_v": vdd}
    for name, series in terms.items():
        for power, coefficient in zip(model_fit.POWERS, model_fit.cubic_fit(temps, series, TEMP_REF_C)):
            values[name + power] = coefficient
    values.update(startup_and_supply(folder, settings))

    coefficients = folder / "reuvref.coef"
    model_fit.write_coefficients(coefficients, values, [
        f"reuvref model coefficients, corner {settings['SIGNOFF_CORNER']}, generated by benches/model.py",
        f"blocks at {vdd:g} V and {', '.join(f'{t:g}' for t in temps)} C; start-up and supply step at {temp:g} C",
    ])

    # Fit residual of the running VREF at the fit temperatures
    residual = max(abs(model_fit.model_vref(values, t, vdd, range_select)
                       - state_vref(terms, index, range_select)) for index, t in enumerate(temps))

    # Comparison with the whole circuit, and the model's own figures
    supplies = compare_supplies(vdd)
    points = [(temp, supply, range_select) for supply in supplies]
    points += [(drift_temp, vdd, range_select) for drift_temp in DRIFT_TEMPS]
    modelled, trace = run_model(folder, coefficients, points, TRACE_NS)
    circuit = circuit_vrefs(folder, settings, supplies)
    errors = [1e3 * abs(model - transistors) for model, transistors in zip(modelled, circuit)]
    nominal = 0.5 + 0.3 * range_select

    # The corner's committed file, which full-chip simulation loads, against the same runs
    committed_file = ROOT / "model" / f"reuvref_{settings['SIGNOFF_CORNER']}.coef"
    committed, committed_trace = run_model(folder, committed_file, points[:len(supplies)], TRACE_NS)
    committed_errors = [1e3 * abs(model - transistors) for model, transistors in zip(committed, circuit)]

    # 1 % settling after the enable edge: the transistors' from the start-up run
    settle = values["settle_s"]
    model_settle = model_settling_s(trace, modelled[0])
    committed_settle = model_settling_s(committed_trace, committed[0])

    for supply, model, transistors, error in zip(supplies, modelled, circuit, errors):
        print(f"at {supply:g} V: model {model:.6f} V, transistors {transistors:.6f} V, {error:.3f} mV")
    print(f"fit_residual_mv = {1e3 * residual:.6g}")
    print(f"supply_rel_per_v = {values['supply_rel_per_v']:.6g}")
    print(f"start_delay_us = {1e6 * values['start_delay_s']:.6g}")
    print(f"start_tau_us = {1e6 * values['start_tau_s']:.6g}")
    print(f"vdd_start_v = {values['vdd_start_v']:.6g}")
    print(f"vref_v = {modelled[0]:.6g}")
    print(f"vref_pct = {100 * (modelled[0] - nominal) / nominal:.6g}")
    print(f"drift_ppm_per_c = {model_fit.box_drift_ppm_per_c(DRIFT_TEMPS, modelled[len(supplies):]):.6g}")
    print(f"error_mv = {max(errors):.6g}")
    print(f"committed_error_mv = {max(committed_errors):.6g}")
    print(f"settle_us = {1e6 * settle:.6g}")
    print(f"model_settle_us = {1e6 * model_settle:.6g}")
    print(f"committed_settle_us = {1e6 * committed_settle:.6g}")
    print(f"settle_lag_us = {1e6 * (model_settle - settle):.6g}")
    print(f"committed_settle_lag_us = {1e6 * (committed_settle - settle):.6g}")
    return 0


def state_vref(terms, index, range_select):
    output = terms["r3_top_over_r2b" if range_select else "r3_tap_over_r2b"][index]
    return terms["mirror_ratio"][index] * output * (terms["veb_v"][index]
                                                     + terms["r2b_over_r1"][index] * terms["dvbe_v"][index])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
