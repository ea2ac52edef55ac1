"""Model bench: fits the column read model at one corner, runs it beside the transistor read and
prints the model's errors and its energy per row."""

import os
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import column_timing as timing  # noqa: E402
from model import fit, runner  # noqa: E402

BENCHES = ROOT / "benches"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# the follower's fit windows: about the photodiode's read level for the reads, and over the whole
# swing near the sink current for the transfer
FIT_CURRENTS = (0.3e-6, 40e-6)
FIT_GATES = (-0.25, 0.25)
TRANSFER_CURRENTS = (0.5e-6, 8e-6)
TRANSFER_GATES = (-1.3, 0.25)
TRANSFER_DROPS = np.round(np.arange(0.0, 1.2001, 0.05), 3)

TARGET = 2e-6
RANGES = {"00": 1e-6, "01": 2e-6, "10": 4e-6, "11": 8e-6}
TYPICAL_READS = ["00", "01", "10", "11"]
CORNER_READS = ["01"]
MODEL_STEP_NS = 0.1
SIMULTANEOUS = 2

# read bench times: sel rises at 22 us, the signal sample ends at 25 us
READ_SEL = 22e-6
READ_WINDOW = 21.9e-6
READ_SAMPLE_END = 25e-6
SETTLING_SPAN = 1.2e-6
SETTLING_STEP = 2e-9
ROW_TIMING = {"shs_fall": timing.SHS_FALL, "rst_rise": timing.RST_RISE, "shr_rise": timing.SHR_RISE,
              "shr_fall": timing.SHR_FALL, "sel_fall": timing.SEL_FALL}


class Corner:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise fit.SimulationError(f"signoff's {missing.args[0]} is not set") from None
        self.ut = fit.thermal_voltage(self.temp)
        self.times = {}
        osdi = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
        init += [f"osdi {osdi / name}" for name in OSDI]
        (self.folder / ".spiceinit").write_text("\n".join(init) + "\n")

    def deck(self, template, name, params=None, lets=None, lists=None):
        """A deck from a template: signoff's header and netlist, .param lines, and lines opening the
        control section that set its values and the name of its waveform file."""
        text = (BENCHES / template).read_text()
        text = text.replace("$SIGNOFF_HEADER", self.header).replace("$SIGNOFF_NETLIST", self.netlist)
        lines = text.splitlines()
        at = lines.index(f".include {self.netlist}") + 1
        lines[at:at] = [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
        at = lines.index(".control") + 1
        lines[at:at] = [f"let {key} = {value:.9g}" for key, value in (lets or {}).items()]
        lines[at:at] = [f"set {key} = ( {' '.join(f'{value:.6g}' for value in values)} )"
                        for key, values in (lists or {}).items()]
        lines[at:at] = [f"set wave_file = {name}_wave.txt"]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def simulate(self, path):
        """Runs one deck in the corner's folder; fails on an error or a non-zero exit."""
        begun = clock.time()
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        path.with_suffix(".log").write_text(output)
        self.times[path.stem] = clock.time() - begun
        # a failed operating point falls back to a transient one, which is not a DC solution
        bad = [line for line in output.splitlines()
               if line.lstrip().lower().startswith("error") or "simulation interrupted" in line.lower()
               or "transient op started" in line.lower()]
        if result.returncode != 0 or bad:
            raise fit.SimulationError(f"{path.name}: {bad[0] if bad else 'exit ' + str(result.returncode)}")
        return output


def range_bits(key):
    return {"range1": int(key[0]), "range0": int(key[1])}


def main(transfer=False):
    corner = Corner()
    folder = corner.folder
    print(f"model bench at {corner.name}: vdd {corner.vdd} V, {corner.temp} C")

    # top of the line sweeps, below the follower's gate drive
    sweep_top = corner.vdd - 0.6

    # follower fit from the DC sweep of the pixel through its select device
    gates = TRANSFER_GATES if transfer else FIT_GATES
    output = corner.simulate(corner.deck("model_follower.sp", "follower", lets={"sweep_top": sweep_top},
                                         lists={"gate_offsets": np.round(np.arange(gates[0], gates[1] + 1e-6, 0.05), 3)}))
    vg_read = fit.figures(output, ["pd_after_reset"])["pd_after_reset"]
    sweep = fit.table(folder / "follower.txt", 3, minimum_rows=100)
    window = (vg_read + FIT_GATES[0], vg_read + FIT_GATES[1])
    follower = fit.fit_follower(*fit.follower_points(sweep, window, FIT_CURRENTS), corner.ut)
    read_level = float(fit.follower_line_level(vg_read, TARGET, follower["specific"], follower["vt0"],
                                               follower["slope"], follower["resistance"], corner.ut))
    print(f"pd_after_reset_v = {vg_read:.4f}")
    print(f"follower_is_ua = {follower['specific'] * 1e6:.4f}")
    print(f"follower_vt0_v = {follower['vt0']:.4f}")
    print(f"follower_n = {follower['slope']:.4f}")
    print(f"select_r_kohm = {follower['resistance'] * 1e-3:.4f}")
    print(f"follower_fit_rms_mv = {follower['rms'] * 1e3:.3f}")
    print(f"read_level_v = {read_level:.4f}")

    # sink current over the codes at range 01, drain at the read level
    corner.simulate(corner.deck("model_sink.sp", "sink", {"read_level": read_level}))
    currents = fit.sink_codes(fit.table(folder / "sink_codes.txt", 2, minimum_rows=32))
    code = fit.nearest_code(currents, TARGET)
    print(f"nearest_code = {code}")
    # a code stored at another temperature, given as a parameter of the run
    if os.environ.get("SIGNOFF_CODE"):
        stored = float(os.environ["SIGNOFF_CODE"])
        if stored != round(stored) or not 0 <= stored <= 31:
            raise fit.SimulationError(f"stored code {stored} is not a code")
        code = int(stored)
    print(f"code = {code}")
    print(f"sink_code_ua = {currents[code] * 1e6:.4f}")
    bits = dict(zip(["bit4", "bit3", "bit2", "bit1", "bit0"], fit.code_bits(code)))

    # sink against its drain on each range, the sink's gate law, and the sampler's followers
    corner.simulate(corner.deck("model_ranges.sp", "ranges", bits, {"sweep_top": sweep_top, "supply": corner.vdd}))
    sweeps = fit.sink_sweeps(fit.table(folder / "sink_ranges.txt", 5, minimum_rows=40), corner.vdd, RANGES)
    sink = {key: (sweep["level"], sweep["current"]) for key, sweep in sweeps.items()}
    gate_level = {key: float(np.interp(read_level, sweep["level"], sweep["gate"])) for key, sweep in sweeps.items()}
    at_read = {key: float(np.interp(read_level, *sink[key])) for key in RANGES}
    for key in RANGES:
        print(f"sink_range{key}_ua = {at_read[key] * 1e6:.4f}")
    print(f"sink_range_error_pct = {fit.worst_error(100 * (at_read[key] / RANGES[key] - 1) for key in RANGES):.3f}")
    sink_gate = fit.fit_sink_gate([gate_level[key] for key in RANGES], [at_read[key] for key in RANGES], corner.ut)
    print(f"sink_is_ua = {sink_gate['specific'] * 1e6:.4f}")
    print(f"sink_vt0_v = {sink_gate['vt0']:.4f}")
    print(f"sink_n = {sink_gate['slope']:.4f}")
    sampler = fit.table(folder / "sampler.txt", 3, minimum_rows=40)
    with open(folder / "sink_codes.csv", "w") as csv:
        csv.write("code,sink_ua\n")
        csv.writelines(f"{index},{value * 1e6:.5f}\n" for index, value in enumerate(currents))

    # the line small-signal at each model range, and the reads on transistors
    reads = TYPICAL_READS if corner.name == "typical" else CORNER_READS
    model_ranges = reads + [key for key in ("01", "11") if key not in reads]
    levels = np.round(np.arange(0.0, sweep_top - 0.2 + 1e-6, 0.1), 6)
    jobs = [corner.deck("model_line.sp", f"line_{key}", {"vg_read": vg_read, **bits, **range_bits(key)},
                        lists={"line_levels": levels}) for key in model_ranges]
    jobs += [corner.deck("model_read.sp", f"read_{key}", {**bits, **range_bits(key)}) for key in reads]
    for job in jobs:
        (folder / f"{job.stem}_wave.txt").unlink(missing_ok=True)
    with ThreadPoolExecutor(SIMULTANEOUS) as pool:
        list(pool.map(corner.simulate, jobs))

    # the model at each current, dark reads, the transistor reads first
    binary = runner.compile_model(folder / "model")
    model = {}
    for key in model_ranges:
        response = fit.line_response(fit.table(folder / f"line_{key}_wave.txt", 7, minimum_rows=40), levels)
        nearest = int(np.argmin(np.abs(levels - read_level)))
        _, gate_tau, residual = fit.gate_pole(response["omega"], response["gate"][nearest])
        coupling = [fit.gate_pole(response["omega"], gate, taus=[gate_tau])[0] for gate in response["gate"]]
        bootstrap = fit.cumulative(levels, response["bootstrap"])
        label = f"{RANGES[key] * 1e6:.0f}ua"
        print(f"line_cap_{label}_pf = {np.interp(read_level, levels, response['capacitance']) * 1e12:.4f}")
        print(f"gate_tau_{label}_ns = {gate_tau * 1e9:.2f}")
        print(f"gate_coupling_{label} = {np.interp(read_level, levels, coupling):.5f}")
        print(f"gate_fit_residual_{label} = {residual:.4f}")
        print(f"bootstrap_{label} = {np.interp(read_level, levels, response['bootstrap']):.4f}")
        if key in reads:
            wave = fit.table(folder / f"read_{key}_wave.txt", 6, minimum_rows=100)
            time, sel, line, pd = wave[:, 0], wave[:, 1], wave[:, 2], wave[:, 3]
            measured = fit.readout_time(time, sel, line, READ_SAMPLE_END, window_start=READ_WINDOW)
            line_start = float(np.interp(READ_SEL - 0.05e-6, time, line))
            swing = float(np.interp(READ_SAMPLE_END, time, line)) - line_start
            # a line that the gate pulse left high is not the case this row judges
            transistor = measured if swing >= 0.1 else 1e-3
            conditions = {"vg": float(np.interp(READ_SAMPLE_END, time, pd)), "line_start": line_start,
                          "transistor": transistor, "wave": (time - READ_SEL, line)}
        else:
            # a current that only the model reads takes the 2 uA read's photodiode and line levels
            conditions = {"vg": model["01"]["vg"], "line_start": model["01"]["line_start"]}
        scalars = {"specific": follower["specific"], "vt0": follower["vt0"], "slope": follower["slope"],
                   "resistance": follower["resistance"], "ut": corner.ut, "sink_specific": sink_gate["specific"],
                   "sink_vt0": sink_gate["vt0"], "sink_slope": sink_gate["slope"], "vbias": gate_level[key],
                   "gate_tau": gate_tau, "vdd": corner.vdd, "line_start": conditions["line_start"],
                   "step_ns": MODEL_STEP_NS}
        tables = {"sink": sink[key], "capacitance": (levels, response["capacitance"]), "coupling": (levels, coupling),
                  "bootstrap": (levels, bootstrap), "signal": (sampler[:, 0], sampler[:, 1]),
                  "reset": (sampler[:, 0], sampler[:, 2])}
        parameters = folder / "model" / f"range{key}.par"
        runner.write_parameters(parameters, scalars, tables)
        values, wave = runner.run_row(binary, parameters, folder / "model", f"range{key}",
                                      conditions["vg"], conditions["vg"], ROW_TIMING)
        conditions.update(values)
        conditions["parameters"] = (scalars, tables)
        conditions["model"] = runner.readout(wave, ROW_TIMING["shs_fall"], corner.vdd)
        conditions["model_wave"] = (wave["time"], wave["line"])
        model[key] = conditions

    # figures
    for key in reads:
        label = f"{RANGES[key] * 1e6:.0f}ua"
        print(f"transistor_{label}_us = {model[key]['transistor'] * 1e6:.4f}")
        print(f"model_{label}_us = {model[key]['model'] * 1e6:.4f}")
        final = np.interp(READ_SAMPLE_END - READ_SEL, *model[key]["wave"])
        print(f"level_difference_{label}_mv = {(model[key]['line_signal_v'] - final) * 1e3:.3f}")
    if "10" in reads and "11" in reads:
        print(f"read_8ua_over_4ua = {model['11']['transistor'] / model['10']['transistor']:.4f}")
    errors = {key: fit.error_pct(model[key]["model"], model[key]["transistor"]) for key in reads}
    for key in reads:
        print(f"signed_error_{RANGES[key] * 1e6:.0f}ua_pct = {errors[key]:.3f}")
    print(f"error_2ua_pct = {abs(errors['01']):.3f}")
    if corner.name == "typical":
        print(f"error_sweep_pct = {fit.worst_error(errors.values()):.3f}")
    print(f"energy_2ua_pj = {model['01']['row_energy_j'] * 1e12:.4f}")
    print(f"energy_8ua_pj = {model['11']['row_energy_j'] * 1e12:.4f}")
    print(f"energy_ratio = {model['01']['row_energy_j'] / model['11']['row_energy_j']:.4f}")
    write_plots(folder, reads, model)
    if transfer:
        window = (vg_read + TRANSFER_GATES[0], vg_read + TRANSFER_GATES[1])
        swing = fit.fit_follower(*fit.follower_points(sweep, window, TRANSFER_CURRENTS), corner.ut)
        write_transfer(folder, binary, corner, swing, model["01"])
    for name, seconds in corner.times.items():
        print(f"deck {name} ran in {seconds:.1f} s")
    return model


def write_plots(folder, reads, model, points=300):
    """Readout against current, the 2 uA read's line, and each read's settling error, on transistors and in
    the model."""
    with open(folder / "readout_current.csv", "w") as csv:
        csv.write("sink_ua,transistor_us,model_us\n")
        for key in reads:
            csv.write(f"{RANGES[key] * 1e6:.0f},{model[key]['transistor'] * 1e6:.5f},{model[key]['model'] * 1e6:.5f}\n")
    read = model["01"]
    time = np.linspace(0.0, 2 * read["transistor"], points)
    transistor = np.interp(time, *read["wave"])
    line = np.interp(time, *read["model_wave"])
    with open(folder / "line_2ua.csv", "w") as csv:
        csv.write("time_ns,transistor_v,model_v\n")
        csv.writelines(f"{t * 1e9:.3f},{a:.6f},{b:.6f}\n" for t, a, b in zip(time, transistor, line))

    # settling error against the level at the end of the signal sample, on a 2 ns grid
    end = READ_SAMPLE_END - READ_SEL
    time = np.arange(0.0, SETTLING_SPAN + 1e-12, SETTLING_STEP)
    for key in reads:
        errors = []
        for wave in (model[key]["wave"], model[key]["model_wave"]):
            errors.append(np.abs(np.interp(time, *wave) - np.interp(end, *wave)))
        with open(folder / f"settling_{RANGES[key] * 1e6:.0f}ua.csv", "w") as csv:
            csv.write("time_ns,transistor_mv,model_mv\n")
            csv.writelines(f"{t * 1e9:.1f},{a * 1e3:.6g},{b * 1e3:.6g}\n" for t, a, b in zip(time, *errors))


def write_transfer(folder, binary, corner, swing, read):
    """Held differential output against the photodiode's drop in steady state, from the model with
    the follower fitted over the whole swing."""
    print(f"swing_follower_is_ua = {swing['specific'] * 1e6:.4f}")
    print(f"swing_follower_vt0_v = {swing['vt0']:.4f}")
    print(f"swing_follower_n = {swing['slope']:.4f}")
    print(f"swing_select_r_kohm = {swing['resistance'] * 1e-3:.4f}")
    print(f"swing_fit_rms_mv = {swing['rms'] * 1e3:.3f}")
    scalars, tables = read["parameters"]
    scalars = dict(scalars, specific=swing["specific"], vt0=swing["vt0"], slope=swing["slope"],
                   resistance=swing["resistance"])
    parameters = folder / "model" / "transfer.par"
    runner.write_parameters(parameters, scalars, tables)
    rows = []
    for drop in TRANSFER_DROPS:
        values, _ = runner.run_row(binary, parameters, folder / "model", f"transfer_{drop * 1e3:.0f}mv",
                                   read["vg"] - drop, read["vg"], ROW_TIMING, wave=False)
        rows.append((drop, values["line_signal_v"], values["held_signal_v"], values["held_reset_v"]))
    with open(folder / "transfer.csv", "w") as csv:
        csv.write("drop_mv,line_signal_v,held_signal_v,held_reset_v,differential_v\n")
        for drop, line, signal, reset in rows:
            csv.write(f"{drop * 1e3:.0f},{line:.6f},{signal:.6f},{reset:.6f},{reset - signal:.6f}\n")
    drops = np.array([row[0] for row in rows])
    differential = np.array([row[3] - row[2] for row in rows])
    print(f"transfer_gain_200mv = {np.interp(0.2, drops, np.gradient(differential, drops)):.4f}")


if __name__ == "__main__":
    try:
        main(transfer="--transfer" in sys.argv[1:])
    except fit.SimulationError as failure:
        print(f"model bench failed: {failure}")
        sys.exit(1)
