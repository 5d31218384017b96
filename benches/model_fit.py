"""Measurements of the model bench: roots, fits, crossings and the coefficient file."""

import math
from pathlib import Path

import numpy as np

# Order of the model's coefficient file, as model/reuvref.sv reads it
TEMPERATURE_TERMS = ["veb_v", "dvbe_v", "r2b_over_r1", "r3_tap_over_r2b", "r3_top_over_r2b", "mirror_ratio"]
POWERS = ["", "_per_c", "_per_c2", "_per_c3"]
SCALARS_BEFORE = ["temp_ref_c", "vdd_fit_v"]
SCALARS_AFTER = ["supply_rel_per_v", "vdd_start_v", "start_delay_s", "start_tau_s"]
NAMES = SCALARS_BEFORE + [term + power for term in TEMPERATURE_TERMS for power in POWERS] + SCALARS_AFTER


class MeasureError(Exception):
    """A waveform or table that the bench can't measure."""


def read_table(path, columns):
    """Rows of an ngspice wrdata file (wr_singlescale, wr_vecnames) as an array of `columns` columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} has no data rows")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != columns:
            raise MeasureError(f"{path} line {number} has {len(fields)} columns, not {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path} line {number} holds a value that is not finite")
        rows.append(row)
    return np.array(rows)


def root(x, y):
    """Where y crosses zero, by a cubic through the four points around the one sign change."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 4 or len(x) != len(y) or np.any(np.diff(x) <= 0):
        raise MeasureError("a root needs four or more points in rising order")
    changes = np.where(np.sign(y[:-1]) * np.sign(y[1:]) <= 0)[0]
    if len(changes) != 1:
        raise MeasureError(f"{len(changes)} sign changes where one was expected")
    index = changes[0]
    start = min(max(index - 1, 0), len(x) - 4)
    window = slice(start, start + 4)
    scale = x[index + 1] - x[index]
    polynomial = np.polyfit((x[window] - x[index]) / scale, y[window], 3)
    found = [value.real for value in np.roots(polynomial)
             if abs(value.imag) < 1e-9 and -1e-9 <= value.real <= 1 + 1e-9]
    if len(found) != 1:
        raise MeasureError("the cubic through the crossing has no single root in its interval")
    return x[index] + found[0] * scale


def at(x, y, where):
    """y at x = where, by a cubic through the four points around it."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if not x[0] <= where <= x[-1]:
        raise MeasureError(f"{where} lies outside {x[0]} to {x[-1]}")
    index = min(int(np.searchsorted(x, where)), len(x) - 1)
    start = min(max(index - 2, 0), len(x) - 4)
    window = slice(start, start + 4)
    scale = x[1] - x[0]
    return float(np.polyval(np.polyfit((x[window] - where) / scale, y[window], 3), 0.0))


def cubic_fit(temps_c, values, temp_ref_c):
    """Coefficients c0..c3 of values against (T - temp_ref_c), least squares."""
    temps_c = np.asarray(temps_c, dtype=float)
    if len(temps_c) < 5:
        raise MeasureError("a cubic fit needs five or more temperatures")
    highest_first = np.polyfit(temps_c - temp_ref_c, np.asarray(values, dtype=float), 3)
    return [float(value) for value in highest_first[::-1]]


def cubic(coefficients, dt):
    c0, c1, c2, c3 = coefficients
    return c0 + dt * (c1 + dt * (c2 + dt * c3))


def crossing(time, value, level, after=0.0):
    """First time after `after` at which value rises through level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    start = int(np.searchsorted(time, after))
    for k in range(max(start, 1), len(time)):
        if value[k - 1] < level <= value[k]:
            return time[k - 1] + (level - value[k - 1]) * (time[k] - time[k - 1]) / (value[k] - value[k - 1])
    raise MeasureError(f"the waveform never rises through {level:g} after {after:g} s")


def mean_between(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    return float(np.mean(np.asarray(value, dtype=float)[window]))


def settling_time(time, value, edge, final, band=0.01):
    """Time from `edge` until value stays within `band` of `final` to the end of the waveform,
    interpolated between the last sample outside the band and the next."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    after = time >= edge
    if after.sum() < 2:
        raise MeasureError(f"fewer than two samples after the edge at {edge:g} s")
    error = np.abs(value[after] - final) - band * abs(final)
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return 0.0
    last = int(outside[-1])
    if last == len(error) - 1:
        raise MeasureError(f"the waveform is still outside {100 * band:g} % of {final:g} at its end")
    times = time[after]
    share = error[last] / (error[last] - error[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - edge)


def first_order_start(time, value, edge, final):
    """Delay and time constant of a first-order rise to `final` that crosses 50 % where the
    waveform does and enters the 1 % band when the waveform settles into it for good. The tail
    decides when a system may use VREF, so the rise is matched there and at its middle; a fit
    to the 10 and 90 % crossings settled 2.7 us early at tt, because the transistors' last
    percent is slower than their rise."""
    t50 = crossing(time, value, 0.5 * final, edge) - edge
    t99 = settling_time(time, value, edge, final)
    tau = (t99 - t50) / math.log(50.0)
    delay = t50 - tau * math.log(2.0)
    if tau <= 0.0:
        raise MeasureError(f"the waveform settles ({t99:g} s) before it crosses half of final ({t50:g} s)")
    if delay < 0.0:
        return 0.0, t99 / math.log(100.0)
    return delay, tau


def box_drift_ppm_per_c(temps_c, vrefs):
    """Box-method drift: spread of VREF over the range, over its mean and the span."""
    vrefs = np.asarray(vrefs, dtype=float)
    span = max(temps_c) - min(temps_c)
    if len(vrefs) < 2 or span <= 0:
        raise MeasureError("drift needs two or more temperatures")
    return 1e6 * (vrefs.max() - vrefs.min()) / (vrefs.mean() * span)


def write_coefficients(path, values, header_lines):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    lines = [f"# {line}" for line in header_lines]
    lines += [f"{name:24s} {values[name]:.9e}" for name in NAMES]
    path = Path(path)
    temporary = path.with_suffix(".partial")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


def read_coefficients(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in NAMES or fields[0] in values:
            raise MeasureError(f"{path} line {number} is not one new 'name value' of the model")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path} line {number} holds a value that is not a number") from None
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasureError(f"{path} has no {', '.join(missing)}")
    return values


def model_vref(values, temp_c, vdd, range_select):
    """The model's running VREF from its coefficients, the same equation as model/reuvref.sv."""
    dt = temp_c - values["temp_ref_c"]

    def term(name):
        return cubic([values[name + power] for power in POWERS], dt)

    output = term("r3_top_over_r2b") if range_select else term("r3_tap_over_r2b")
    supply = 1.0 + values["supply_rel_per_v"] * (vdd - values["vdd_fit_v"])
    return term("mirror_ratio") * output * (term("veb_v") + term("r2b_over_r1") * term("dvbe_v")) * supply
