"""Runs the column read model under Icarus with a generated parameter file."""

import subprocess
from pathlib import Path

import numpy as np

from model import fit

SOURCES = [Path(__file__).resolve().parent / name for name in ("column_read.sv", "column_read_tb.sv")]
OUTPUTS = ["line_signal_v", "held_signal_v", "held_reset_v", "row_energy_j"]
SCALARS = ["specific", "vt0", "slope", "resistance", "ut", "sink_specific", "sink_vt0", "sink_slope", "vbias",
           "gate_tau", "vdd", "line_start", "step_ns"]
TABLES = ["sink", "capacitance", "coupling", "bootstrap", "signal", "reset"]


def write_parameters(path, scalars, tables):
    """One 'name value' line a scalar, one 'name level value' line a table point."""
    missing = [name for name in SCALARS if name not in scalars] + [name for name in TABLES if name not in tables]
    if missing:
        raise fit.SimulationError(f"model parameters missing: {', '.join(missing)}")
    lines = [f"{name} {float(scalars[name]):.12g}" for name in SCALARS]
    for name in TABLES:
        levels, values = (np.asarray(column, dtype=float) for column in tables[name])
        lines += [f"{name} {level:.9g} {value:.9g}" for level, value in zip(levels, values)]
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "column_read.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not binary.is_file():
        raise fit.SimulationError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_row(binary, parameters, folder, name, vg_signal, vg_reset, timing, wave=True):
    """One row of the model: figures, and over the signal sample the line, the follower and sink
    currents and the sink gate's change (seconds, volts, amperes)."""
    folder = Path(folder)
    wave_path = folder / f"{name}_wave.txt"
    arguments = ["vvp", "-n", str(binary), f"+model_params={parameters}",
                 f"+vg_signal={vg_signal:.9g}", f"+vg_reset={vg_reset:.9g}"]
    arguments += [f"+{key}={value * 1e9:.6f}" for key, value in
                  (("shs_fall_ns", timing["shs_fall"]), ("rst_rise_ns", timing["rst_rise"]),
                   ("shr_rise_ns", timing["shr_rise"]), ("shr_fall_ns", timing["shr_fall"]),
                   ("sel_fall_ns", timing["sel_fall"]))]
    if wave:
        arguments.append(f"+wave={wave_path}")
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise fit.SimulationError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    values = fit.figures(result.stdout, OUTPUTS)
    if not wave:
        return values, None
    data = fit.table(wave_path, 5, minimum_rows=10)
    return values, {"time": data[:, 0] * 1e-9, "line": data[:, 1], "follower": data[:, 2], "sink": data[:, 3],
                    "gate_change": data[:, 4]}


def readout(wave, sample_end, vdd):
    """Readout time of a model row, by the read bench's definition, sel stepping at time zero."""
    time = np.concatenate([[-1e-12], wave["time"]])
    line = np.concatenate([[wave["line"][0]], wave["line"]])
    sel = np.where(time >= 0, vdd, 0.0)
    end = min(sample_end, time[-1])
    return fit.readout_time(time, sel, line, end)
