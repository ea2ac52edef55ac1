"""Fits and measurements of the column read model, from ngspice's text output."""

import math
import re
from pathlib import Path

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    """A simulation's output is missing, garbled or out of range."""


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


# reading ngspice's output

def figures(text, names):
    """Values printed as 'name = number'; every name must be there, once, and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{match.group(1)} is not a number: {match.group(2)}") from None
            if not math.isfinite(value):
                raise SimulationError(f"{match.group(1)} is not finite")
            if match.group(1) in found:
                raise SimulationError(f"{match.group(1)} printed twice")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no line for {', '.join(missing)}")
    return found


def table(path, columns, minimum_rows=2):
    """Numeric columns written by wrdata with a single scale; fails on a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise SimulationError(f"{path.name} line {number}: {len(fields)} columns, {columns} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SimulationError(f"{path.name} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"{path.name} line {number}: not finite")
        rows.append(values)
    if len(rows) < minimum_rows:
        raise SimulationError(f"{path.name} has {len(rows)} rows, at least {minimum_rows} expected")
    return np.array(rows)


# follower through its select device

def softplus(x):
    x = np.asarray(x, dtype=float)
    return np.where(x > 30, x, np.log1p(np.exp(np.minimum(x, 30))))


def inverse_softplus(y):
    y = np.asarray(y, dtype=float)
    return np.where(y > 30, y, np.log(np.expm1(np.minimum(y, 30))))


def ekv_current(vg, vs, specific, vt0, slope, ut):
    """Forward EKV current of a saturated NMOS, voltages to the bulk."""
    pinch = (np.asarray(vg, dtype=float) - vt0) / slope
    return specific * softplus((pinch - np.asarray(vs, dtype=float)) / (2 * ut)) ** 2


def follower_line_level(vg, current, specific, vt0, slope, resistance, ut):
    """Line level at which the follower, through the select device, carries current."""
    current = np.asarray(current, dtype=float)
    source = (np.asarray(vg, dtype=float) - vt0) / slope - 2 * ut * inverse_softplus(np.sqrt(current / specific))
    return source - current * resistance


def best_log_specific(solve, specific_range, count, rounds):
    """Log of the specific current whose linear fit leaves the least rms, by grids that close in."""
    low, high = math.log(specific_range[0]), math.log(specific_range[1])
    for _ in range(rounds):
        grid = np.linspace(low, high, count)
        scores = [solve(point)[0] for point in grid]
        best = int(np.argmin(scores))
        low, high = grid[max(best - 1, 0)], grid[min(best + 1, count - 1)]
    return grid[best]


def fit_follower(vg, line, current, ut, specific_range=(1e-9, 1e-3), count=60, rounds=5):
    """Is, VT0, n and R from points (vg, line, current) of the follower through its select device.

    For a fixed Is the line level is linear in 1/n, VT0/n and R, so each Is of a log grid gets a
    least-squares fit in volts, and the grid closes in about the best Is."""
    vg, line, current = (np.asarray(values, dtype=float) for values in (vg, line, current))
    if vg.size < 4 or not vg.size == line.size == current.size:
        raise SimulationError("the follower fit needs at least four points of equal length")
    if np.any(current <= 0) or not np.all(np.isfinite(vg + line + current)):
        raise SimulationError("the follower fit needs finite positive currents")
    if np.ptp(vg) <= 0:
        raise SimulationError("the follower fit needs more than one gate level")
    columns = np.column_stack([vg, -np.ones_like(vg), -current])

    def solve(log_specific):
        target = line + 2 * ut * inverse_softplus(np.sqrt(current / math.exp(log_specific)))
        solution, *_ = np.linalg.lstsq(columns, target, rcond=None)
        return float(np.sqrt(np.mean((columns @ solution - target) ** 2))), solution

    log_specific = best_log_specific(solve, specific_range, count, rounds)
    rms, (inverse_slope, offset, resistance) = solve(log_specific)
    if inverse_slope <= 0:
        raise SimulationError("the follower fit gave a negative slope factor")
    slope = 1 / inverse_slope
    return {"specific": math.exp(log_specific), "vt0": float(offset * slope), "slope": float(slope),
            "resistance": float(resistance), "rms": rms}


def follower_points(sweep, gate_range, current_range):
    """Points of the DC sweep (line, gate, current) inside the fit's window of gate level and current."""
    line, gate, current = sweep[:, 0], sweep[:, 1], sweep[:, 2]
    keep = (current >= current_range[0]) & (current <= current_range[1])
    keep &= (gate >= gate_range[0] - 1e-9) & (gate <= gate_range[1] + 1e-9)
    if np.count_nonzero(keep) < 20:
        raise SimulationError("fewer than 20 follower points inside the fit's window")
    return gate[keep], line[keep], current[keep]


# sink

def nearest_code(currents, target):
    """Code whose current is nearest the target; the lower code on a tie."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size == 0 or not np.all(np.isfinite(currents)):
        raise SimulationError("no sink currents to choose a code from")
    return int(np.argmin(np.abs(currents - target)))


def code_bits(code, width=5):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


# readout

def readout_time(time, sel, line, sample_end, band=0.25e-3, window_start=None):
    """Time from sel at half its high level to the last moment that the line is outside the band
    about its level at the end of the signal sample, as the read bench measures it."""
    time, sel, line = (np.asarray(values, dtype=float) for values in (time, sel, line))
    if time.size < 3 or np.any(np.diff(time) < 0):
        raise SimulationError("the read's waveform is too short or not in time order")
    if sample_end > time[-1] or sample_end < time[0]:
        raise SimulationError("the signal sample ends outside the waveform")
    half = np.interp(sample_end - 1e-6, time, sel) / 2
    start = time[0] if window_start is None else window_start
    after = np.nonzero(time >= start)[0]
    rising = [k for k in after[1:] if sel[k - 1] < half <= sel[k]]
    if not rising:
        raise SimulationError("sel does not rise through half its level")
    k = rising[0]
    select = time[k - 1] + (half - sel[k - 1]) * (time[k] - time[k - 1]) / (sel[k] - sel[k - 1])
    final = np.interp(sample_end, time, line)
    outside = (np.abs(line - final) > band) & (time >= select) & (time <= sample_end)
    last = float(np.max(np.where(outside, time, 0.0)))
    return last - select


def error_pct(model, transistor):
    if transistor <= 0:
        raise SimulationError("a transistor readout time is not positive")
    return 100.0 * (model - transistor) / transistor


def worst_error(errors):
    """Largest error in size, over signed errors."""
    errors = list(errors)
    if not errors:
        raise SimulationError("no errors to judge")
    return max(abs(error) for error in errors)


# sink gate

def fit_sink_gate(vbias, current, ut, specific_range=(1e-10, 1e-3), count=60, rounds=5):
    """Is, VT0 and n of the sink from its current at the gate levels of the four ranges, source at ground."""
    vbias, current = np.asarray(vbias, dtype=float), np.asarray(current, dtype=float)
    if vbias.size < 3 or vbias.size != current.size or np.any(current <= 0) or np.ptp(vbias) <= 0:
        raise SimulationError("the sink gate fit needs three or more positive currents at distinct gate levels")
    columns = np.column_stack([vbias, -np.ones_like(vbias)])

    def solve(log_specific):
        target = 2 * ut * inverse_softplus(np.sqrt(current / math.exp(log_specific)))
        solution, *_ = np.linalg.lstsq(columns, target, rcond=None)
        return float(np.sqrt(np.mean((columns @ solution - target) ** 2))), solution

    log_specific = best_log_specific(solve, specific_range, count, rounds)
    rms, (inverse_slope, offset) = solve(log_specific)
    if inverse_slope <= 0:
        raise SimulationError("the sink gate fit gave a negative slope factor")
    return {"specific": math.exp(log_specific), "vt0": float(offset / inverse_slope),
            "slope": float(1 / inverse_slope), "rms": rms}


# line, small-signal

def line_response(rows, levels, frequency=1e6):
    """From the line deck's AC rows (frequency, line current, sink gate and photodiode, each as real
    and imaginary parts) at each level: the line's capacitance and the photodiode's share of a line
    step at the given frequency, and the sink gate's response to the line."""
    rows = np.asarray(rows, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 7 or levels.size < 2 or rows.shape[0] % levels.size:
        raise SimulationError("the line deck's rows do not match its levels")
    points = rows.reshape(levels.size, -1, 7)
    frequencies = points[0, :, 0]
    if frequencies.size < 4 or not np.allclose(points[:, :, 0], frequencies) or not np.all(np.diff(frequencies) > 0):
        raise SimulationError("the line deck's frequencies differ between levels")
    at = int(np.argmin(np.abs(np.log(frequencies / frequency))))
    omega = 2 * np.pi * frequencies
    current = points[:, :, 1] + 1j * points[:, :, 2]
    gate = points[:, :, 3] + 1j * points[:, :, 4]
    photodiode = points[:, :, 5] + 1j * points[:, :, 6]
    capacitance = -current[:, at].imag / omega[at]
    if np.any(capacitance <= 0) or np.any(capacitance > 1e-9):
        raise SimulationError("line capacitance out of range")
    return {"levels": levels, "capacitance": capacitance, "bootstrap": photodiode[:, at].real,
            "omega": omega, "gate": gate}


def gate_pole(omega, gate, taus=np.logspace(-9.5, -5.5, 161)):
    """One-pole high-pass fit of the sink gate's response to the line, k s tau / (1 + s tau):
    (k, tau, relative residual)."""
    omega, gate = np.asarray(omega, dtype=float), np.asarray(gate, dtype=complex)
    best = None
    for tau in taus:
        basis = 1j * omega * tau / (1 + 1j * omega * tau)
        gain = np.vdot(basis, gate) / np.vdot(basis, basis)
        residual = np.linalg.norm(gate - gain * basis) / max(np.linalg.norm(gate), 1e-30)
        if best is None or residual < best[2]:
            best = (float(gain.real), float(tau), float(residual))
    return best


def cumulative(levels, values):
    """Running trapezoidal integral of values over levels, zero at the first level."""
    levels, values = np.asarray(levels, dtype=float), np.asarray(values, dtype=float)
    steps = np.diff(levels) * (values[1:] + values[:-1]) / 2
    return np.concatenate([[0.0], np.cumsum(steps)])


def sink_codes(rows):
    """Sink current over codes 0 to 31 from the sink deck's rows (code, current into the meter)."""
    rows = np.asarray(rows, dtype=float)
    if rows.shape != (32, 2) or not np.allclose(rows[:, 0], np.arange(32), atol=1e-6):
        raise SimulationError("the sink deck does not hold codes 0 to 31")
    currents = -rows[:, 1]
    if np.any(currents <= 0):
        raise SimulationError("a sink current over the codes is not positive")
    return currents


def sink_sweeps(rows, vdd, keys=("00", "01", "10", "11")):
    """Sink current and gate level against the drain for each range, from the ranges deck's rows
    (drain, range1 drive, range0 drive, current into the meter, gate)."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 5:
        raise SimulationError("the ranges deck's rows have the wrong width")
    sweeps = {}
    for key in keys:
        pick = np.isclose(rows[:, 1], vdd * int(key[0]), atol=0.01) & np.isclose(rows[:, 2], vdd * int(key[1]), atol=0.01)
        if np.count_nonzero(pick) < 20:
            raise SimulationError(f"no sweep of the sink for range {key}")
        level, current, gate = rows[pick, 0], -rows[pick, 3], rows[pick, 4]
        if np.any(np.diff(level) <= 0):
            raise SimulationError(f"the sink sweep for range {key} is not in rising drain order")
        if current[-1] <= 0:
            raise SimulationError(f"the sink current for range {key} is not positive")
        sweeps[key] = {"level": level, "current": current, "gate": gate}
    tops = [sweeps[key]["current"][-1] for key in keys]
    if np.any(np.diff(tops) <= 0):
        raise SimulationError("the sink current does not rise from range to range")
    return sweeps


def table_csv(path, columns):
    """Columns of a CSV file with a header, by name; fails on a missing, garbled or short file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",") != list(columns):
        raise SimulationError(f"{path.name} does not have the columns {', '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SimulationError(f"{path.name} line {number}: not a number") from None
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise SimulationError(f"{path.name} line {number}: garbled")
        rows.append(values)
    if len(rows) < 2:
        raise SimulationError(f"{path.name} has fewer than two rows")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(columns)}


def linear_swing(drops, differential, mid=0.2, fall=0.1):
    """Held difference where the incremental gain, taken over each step of drop, first falls by fall
    below its value at the mid-range drop, the gain there, and whether it falls at all; the largest
    difference if it never does."""
    drops, differential = np.asarray(drops, dtype=float), np.asarray(differential, dtype=float)
    if drops.size < 4 or np.any(np.diff(drops) <= 0) or not drops[0] <= mid <= drops[-1]:
        raise SimulationError("the transfer does not span the mid-range drop in rising order")
    middles = (drops[1:] + drops[:-1]) / 2
    gain = np.diff(differential) / np.diff(drops)
    reference = float(np.interp(mid, middles, gain))
    if reference <= 0:
        raise SimulationError("the transfer's gain at the mid-range drop is not positive")
    below = np.nonzero((middles > mid) & (gain < (1 - fall) * reference))[0]
    if below.size == 0:
        return float(differential.max()), reference, False
    return float(differential[below[0]]), reference, True
