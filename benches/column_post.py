#!/usr/bin/env python3
"""Figures of the column bench from the waveforms that its deck writes (column.dat)."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import column_timing as t  # noqa: E402

SIGNALS = {
    "sel": "v(sel)", "shs": "v(shs)", "shr": "v(shr)", "pd": "v(pd)", "col": "v(col)",
    "out_signal": "v(out_signal)", "out_reset": "v(out_reset)", "vbias": "v(xcolumn.vbias)",
    "vdd": "v(vdd)", "vdd_core": "v(vdd_core)", "i_vdd": "i(vdd_meter)", "i_core": "i(vcore_meter)",
    "code4": "v(code4)", "code3": "v(code3)", "code2": "v(code2)", "code1": "v(code1)", "code0": "v(code0)",
    "trim_error": "v(trim_error)", "trim_mode": "v(trim_mode)", "sink": "i(vsink_meter)",
    "i_bias": "i(vbias_meter)", "i_buffer": "i(vbuffer_meter)", "sink_gate": "v(xcolumn.xsink.gate)",
}

SETTLE_BAND = 0.25e-3
VBIAS_BAND = 0.3e-3
HOLD_READ = 7.4 * t.US
PD_AFTER_RESET = 7.35 * t.US
STRESS_LIMIT = 3.3
TRIM_WINDOW = (1.0 * t.US, 0.2 * t.US)


class MeasureError(Exception):
    pass


def load(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: too short to hold waveforms")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    time = columns.get("time")
    if time is None:
        raise MeasureError(f"{path}: no time column")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    waves = {"time": time}
    for key, name in SIGNALS.items():
        if name not in columns:
            raise MeasureError(f"{path}: no column {name}")
        waves[key] = columns[name]
    return waves


def at(waves, key, when):
    time = waves["time"]
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{key} asked at {when:.4g} s, outside the run")
    return float(np.interp(when, time, waves[key]))


def window(waves, start, end):
    time = waves["time"]
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s lies outside the run")
    return (time >= start) & (time <= end)


def mean_over(waves, values, start, end):
    """Time average of a waveform's values over [start, end], taken as piecewise linear."""
    time = waves["time"]
    inside = window(waves, start, end)
    grid = np.concatenate(([start], time[inside], [end]))
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (end - start))


def rising_crossing(waves, key, level, start, end):
    """First time in [start, end] that a signal rises through level."""
    time, values = waves["time"], waves[key]
    inside = np.nonzero(window(waves, start, end))[0]
    for index in inside[1:]:
        before, after = values[index - 1], values[index]
        if before < level <= after:
            return float(time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1]))
    raise MeasureError(f"{key} never rises through {level:.4g} between {start:.4g} and {end:.4g} s")


def last_outside(waves, key, start, end, band):
    """Time from start to the last moment in [start, end] that a signal lies more than band from its value at end."""
    time, values = waves["time"], waves[key]
    final = at(waves, key, end)
    inside = np.nonzero(window(waves, start, end))[0]
    outside = inside[np.abs(values[inside] - final) > band]
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    if index + 1 < len(time) and time[index] < end:
        error_here = abs(values[index] - final) - band
        error_next = abs(values[index + 1] - final) - band
        fraction = error_here / (error_here - error_next) if error_here != error_next else 0.0
        crossing = time[index] + fraction * (time[index + 1] - time[index])
    else:
        crossing = time[index]
    return float(min(crossing, end) - start)


def code_at(waves, when):
    half = at(waves, "vdd_core", when) / 2
    bits = [at(waves, f"code{bit}", when) > half for bit in range(5)]
    return sum(1 << bit for bit, high in enumerate(bits) if high)


def sink_in_read(waves, start):
    """Mean sink current late in the signal sample of the row at start, when the line has settled."""
    return mean_over(waves, waves["sink"], start + t.SINK_WINDOW[0], start + t.SINK_WINDOW[1])


def trim_current(waves, code):
    """Sink current at the trim period whose trial code is the code found, and the line's level then.

    The line is held by the trim cascode in that period, so the current is the one that the
    comparator judged.
    """
    for index in range(t.TRIM_CLOCK_COUNT):
        strobe = t.TRIM_CLOCK_FIRST + (index + 0.5) * t.TRIM_CLOCK_PERIOD
        probe = strobe - TRIM_WINDOW[1]
        trimming = at(waves, "trim_mode", probe) > at(waves, "vdd_core", probe) / 2
        if trimming and code_at(waves, probe) == code:
            total = mean_over(waves, waves["sink"], strobe - TRIM_WINDOW[0], probe)
            return total, at(waves, "col", probe)
    raise MeasureError(f"no trim period compared code {code} with the trim path on")


def read(waves, start):
    """Readout time, vbias settling, held differential output and photodiode drop of the row at start."""
    level = at(waves, "vdd", start + t.SHS_FALL) / 2
    select = rising_crossing(waves, "sel", level, start, start + t.SHS_FALL)
    sampled = start + t.SHS_FALL
    held = start + HOLD_READ
    return {
        "readout": last_outside(waves, "col", select, sampled, SETTLE_BAND),
        "vbias_settle": last_outside(waves, "vbias", select, sampled, VBIAS_BAND),
        "difference": at(waves, "out_reset", held) - at(waves, "out_signal", held),
        "drop": at(waves, "pd", start - t.ROW + PD_AFTER_RESET) - at(waves, "pd", sampled),
    }


def transfer(rows, reads):
    """Steady-state (last frame) signal and drop of each exposure, less the dark frame's."""
    last = {}
    for (start, exposure, _), result in zip(rows, reads):
        if exposure is not None:
            last[exposure] = result
    if t.DARK_MV not in last or t.MID_MV not in last:
        raise MeasureError("the staircase has no dark or no mid-range exposure")
    dark = last[t.DARK_MV]
    points = sorted((result["drop"] - dark["drop"], result["difference"] - dark["difference"], exposure)
                    for exposure, result in last.items())
    return points, dark


def gain_and_swing(points):
    """Gain at the mid-range exposure, the output where the incremental gain falls 10% below it, and
    whether it fell at all (if not, the brightest output stands as a lower bound)."""
    mid = [(drop, signal) for drop, signal, exposure in points if exposure == t.MID_MV]
    drop_mid, signal_mid = mid[0]
    if drop_mid <= 0:
        raise MeasureError("the mid-range exposure drops the photodiode by nothing")
    gain = signal_mid / drop_mid
    above = [(drop, signal) for drop, signal, _ in points if drop >= drop_mid]
    middles, slopes = [], []
    for (drop_a, signal_a), (drop_b, signal_b) in zip(above, above[1:]):
        if drop_b - drop_a <= 0:
            raise MeasureError("two exposures gave the same photodiode drop")
        middles.append((drop_a + drop_b) / 2)
        slopes.append((signal_b - signal_a) / (drop_b - drop_a))
    floor = 0.9 * gain
    drops = [drop for drop, _ in above]
    signals = [signal for _, signal in above]
    for index, slope in enumerate(slopes):
        if slope < floor:
            if index == 0:
                edge = drop_mid
            else:
                left, right = slopes[index - 1], slope
                edge = middles[index - 1] + (left - floor) / (left - right) * (middles[index] - middles[index - 1])
            return gain, float(np.interp(edge, drops, signals)), True
    return gain, signals[-1], False


def lag(rows, reads, dark):
    """First-frame error after the step from dark to the mid-range exposure, as a share of the steady signal."""
    frames = [result for (_, exposure, _), result in zip(rows, reads) if exposure == t.MID_MV]
    if len(frames) < 2:
        raise MeasureError("the mid-range exposure has fewer than two frames")
    first = frames[0]["difference"] - dark["difference"]
    steady = frames[-1]["difference"] - dark["difference"]
    return 100.0 * (steady - first) / steady


def stress(waves, start, end):
    """Largest gate-to-channel voltage of the devices that see a full-supply clock, and its time above 3.3 V."""
    inside = window(waves, start, end)
    time = waves["time"][inside]
    col = waves["col"][inside]
    across = np.max(np.vstack([waves["sel"][inside] - col, waves["shs"][inside] - col,
                               waves["shr"][inside] - col, waves["sink_gate"][inside]]), axis=0)
    over = across > STRESS_LIMIT
    spans = np.diff(time)
    above = float(np.sum(spans[over[:-1] & over[1:]]))
    return float(np.max(across)), above


def measure(waves):
    rows = t.read_rows()
    reads = [read(waves, start) for start, exposure, _ in rows if exposure is not None]
    read_rows = [row for row in rows if row[1] is not None]
    points, dark = transfer(read_rows, reads)
    gain, swing, reached = gain_and_swing(points)

    last_start = {exposure: start for start, exposure, _ in read_rows}
    dark_start = last_start[t.DARK_MV]
    mid_start = last_start[t.MID_MV]
    linear = [exposure for _, signal, exposure in points if signal <= swing]
    bright_start = last_start[max(linear)]
    code = code_at(waves, t.CODE_CAPTURE)
    trim_ua, trim_line = trim_current(waves, code)
    mid_ua = sink_in_read(waves, mid_start)
    idle = max(max(abs(value) for value in waves["sink"][window(waves, start + 8.5 * t.US, start + 9.9 * t.US)])
               for start, _, _ in rows)
    supply_power = (waves["vdd"] * (waves["i_vdd"] + waves["i_bias"] + waves["i_buffer"])
                    + waves["vdd_core"] * waves["i_core"])
    power = mean_over(waves, supply_power, mid_start, mid_start + t.ROW)
    peak, above = stress(waves, rows[0][0], rows[-1][0] + t.ROW)

    return {
        "readout_us": max(result["readout"] for result in reads) / t.US,
        "swing_v": swing,
        "swing_knee_reached": int(reached),
        "gain": gain,
        "bias_ua": sink_in_read(waves, dark_start) / t.US,
        "bias_mid_ua": mid_ua / t.US,
        "bias_bright_ua": sink_in_read(waves, bright_start) / t.US,
        "trim_ua": trim_ua / t.US,
        "trim_read_pct": 100.0 * (mid_ua / trim_ua - 1),
        "line_trim_v": trim_line,
        "line_dark_v": at(waves, "col", dark_start + t.SHS_FALL),
        "line_mid_v": at(waves, "col", mid_start + t.SHS_FALL),
        "line_bright_v": at(waves, "col", bright_start + t.SHS_FALL),
        "bias_supply_ua": mean_over(waves, waves["i_bias"], mid_start, mid_start + t.ROW) / t.US,
        "buffer_ua": mean_over(waves, waves["i_buffer"], mid_start, mid_start + t.ROW) / 2 / t.US,
        "idle_na": idle * 1e9,
        "power_uw": power * 1e6,
        "code": code,
        "trim_error": int(at(waves, "trim_error", t.CODE_CAPTURE) > at(waves, "vdd_core", t.CODE_CAPTURE) / 2),
        "lag_pct": lag(read_rows, reads, dark),
        "vbias_settle_us": max(result["vbias_settle"] for result in reads) / t.US,
        "stress_vgs_v": peak,
        "stress_over_us_per_row": above / len(rows) / t.US,
        "dark_signal_v": dark["difference"],
        "bright_signal_v": points[-1][1],
        "stored_code": code_at(waves, t.STORED_READ),
        "stored_bias_ua": sink_in_read(waves, t.STORED_READ) / t.US,
    }


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(load(folder / "column.dat"))
    except MeasureError as error:
        print(f"column_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
