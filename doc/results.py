"""Results tables of the datasheet from one signoff run of each configuration.

python3 doc/results.py RUN_NAME [OUT_FOLDER]: reads build/signoff/NAME/spec/values.csv of each configuration
in signoff/, the figures that the butcolumn benches printed, signoff's figures of the drawn cells and their
layouts in build/gds, and writes results.rst, reported.rst, cells.rst, area.rst, readout.rst and model.rst
(generated files) naming RUN_NAME as their run.
"""
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import klayout.db

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_hot"]
CONFIGS = ["butcolumn", "pixel", "sink", "sampler", "bias", "comparator", "level_shift"]
SAMPLE = re.compile(r"^(\w+(?: \S+=\S+)?) sample (\d+)$")
STATISTIC = re.compile(r"^(\w+), (\S+) of (\d+) samples$")
# Benches that hold none of the drawn cells; every other one simulates every analog block from its
# extracted layout.
SOURCE_OF_BENCH = {"logic": "RTL and trim-path model in Icarus", "flow": "routed block"}
DRAWN_CORE = "extracted cells"


# figures with no limit: (bench, figure, what it is)
REPORTED = [
    ("column", "code", "code found by the search"),
    ("dac", "nearest_code", "code nearest 2 uA, sink drain at 1.1 V"),
    ("dac", "untrimmed_ua", "untrimmed sink current at code 12 (uA)"),
    ("dac", "range00_ua", "sink current at code 12, range 00 (uA)"),
    ("dac", "range01_ua", "sink current at code 12, range 01 (uA)"),
    ("dac", "range10_ua", "sink current at code 12, range 10 (uA)"),
    ("dac", "range11_ua", "sink current at code 12, range 11 (uA)"),
    ("dac", "drift_cold_pct", "drift of the 27 C code to -20 C (%)"),
    ("dac", "drift_hot_pct", "drift of the 27 C code to 70 C (%)"),
    ("column", "bias_ua", "sink current in the dark read (uA)"),
    ("column", "bias_bright_ua", "sink current in the brightest linear read (uA)"),
    ("column", "line_dark_v", "line level in the dark read (V)"),
    ("column", "line_mid_v", "line level in the 200 mV read (V)"),
    ("column", "line_bright_v", "line level in the brightest linear read (V)"),
    ("column", "trim_ua", "sink current in the trim (uA)"),
    ("column", "line_trim_v", "line level in the trim (V)"),
    ("column", "trim_read_pct", "200 mV read over trim, less 1 (%)"),
    ("column", "swing_v", "held swing where the gain falls 10%, or the brightest output (V)"),
    ("column", "swing_knee_reached", "whether the gain fell 10% within the staircase (1) or not (0)"),
    ("column", "lag_pct", "lag, first-frame error after a step from dark to 200 mV (%)"),
    ("column", "vbias_settle_us", "vbias within 0.3 mV after sel rises (us)"),
    ("column", "stress_vgs_v", "largest voltage across the select, sampling and sink gate oxide (V)"),
    ("column", "stress_over_us_per_row", "time above 3.3 V on those gates, per row (us)"),
    ("startup", "stress_static_vgs_v", "vdd across the trim path's pull-off gates (V)"),
    ("startup", "stress_static_over_us", "time above 3.3 V on those gates in the start-up run (us)"),
    ("trim", "trimmed_code", "code found by the trim bench's search"),
    ("model", "code", "code nearest 2 uA in the model bench, line at the read level"),
    ("model", "follower_is_ua", "follower's specific current Is, fitted (uA)"),
    ("model", "follower_vt0_v", "follower's VT0, fitted (V)"),
    ("model", "follower_n", "follower's slope factor n, fitted"),
    ("model", "select_r_kohm", "select device's resistance R, fitted (kohm)"),
    ("model", "line_cap_2ua_pf", "line capacitance at the read level, range 01 (pF)"),
    ("model", "gate_tau_2ua_ns", "sink gate's relaxation time constant, range 01 (ns)"),
    ("model", "gate_tau_8ua_ns", "sink gate's relaxation time constant, range 11 (ns)"),
    ("model", "transistor_2ua_us", "readout of one row at 2 uA, transistors (us)"),
    ("model", "model_2ua_us", "readout of one row at 2 uA, model (us)"),
    ("model", "energy_2ua_pj", "energy per row at 2 uA, model (pJ)"),
    ("model", "energy_8ua_pj", "energy per row at 8 uA, model (pJ)"),
]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
PRINTED = re.compile(r"^(\w+) = (.*?)\s*$")

# drawn cells and how many of each one column holds; the pixel is one row of the array
CELLS = {"pixel": 1, "sink": 1, "sampler": 1, "bias": 1, "comparator": 1, "level_shift": 10}
CELL_NAMES = {"pixel": "pixel (one row of the array)", "level_shift": "level shifters"}
# drawn cells that place other drawn cells, each judged in the configuration named
MACROS = {"column": "column", "column_pair": "column"}
FLOW_AREA = "block_area_um2"
# sink current of each bias_range, as the model bench labels it
CURRENTS = {"1ua": ("1 uA", "00"), "2ua": ("2 uA", "01"), "4ua": ("4 uA", "10"), "8ua": ("8 uA", "11")}
NOT_RUN = "not run"


class ResultsError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    rows, seen = [], set()

    def take(path):
        path = ROOT / path
        if not path.exists():
            raise ResultsError(f"missing {path}")
        data = tomllib.loads(path.read_text())
        if "include" in data:
            for name in [data["include"]] if isinstance(data["include"], str) else data["include"]:
                take(name)
        for row in data.get("spec", []):
            if row["name"] not in seen:
                seen.add(row["name"])
                rows.append(row)

    take(f"signoff/{config}.toml")
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.exists():
        raise ResultsError(f"missing {path}")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise ResultsError(f"{path}: unreadable value in {record}") from None
            values.setdefault(record["row"], []).append((record["where"], value, record.get("netlist", "")))
    return values


def number(value):
    return f"{value:.4g}"


def table_rows(config, folder):
    values = read_values(folder)
    lines = []
    for row in rows_of(config):
        name = row["name"]
        found = values.get(name, [])
        corners = {}
        samples = {}
        spread = []
        for where, value, netlist in found:
            sample, statistic = SAMPLE.match(where), STATISTIC.match(where)
            if sample:
                samples.setdefault(sample.group(1), []).append(value)
            elif statistic:
                corner, kind, count = statistic.groups()
                spread.append(f"{kind} {number(value)} ({count} at {corner})")
            else:
                corners[where] = value
        cells = [number(corners[corner]) if corner in corners else "" for corner in CORNERS]
        for corner, numbers in samples.items():
            spread.append(f"{number(min(numbers))} to {number(max(numbers))} ({len(numbers)} at {corner})")
        bench = row["figure"].split(".")[0]
        source = SOURCE_OF_BENCH.get(bench, DRAWN_CORE) if config == "butcolumn" else f"extracted {config}"
        source = source if found else ""
        if found and (name.startswith("model_") or name == "energy_trend"):
            source = f"model against {DRAWN_CORE}"
        if not found:
            status = "not run"
        else:
            status = "stretch" if row.get("stretch") else ""
        lines.append([f"{name} ({config})" if config != "butcolumn" else name, limit_text(row), *cells,
                      "; ".join(spread), source, status])
    return lines


def bench_figures(folder, bench):
    """Figures printed by each run of a bench, by run folder name (corner or corner_sample_N)."""
    runs = {}
    base = folder / "spec" / bench
    if not base.is_dir():
        raise ResultsError(f"missing {base}")
    for run in sorted(base.iterdir()):
        figures = {}
        for log in ("run.log", "post.log", "command.log"):
            path = run / log
            if path.exists():
                for line in path.read_text(errors="replace").splitlines():
                    match = FIGURE.match(line.strip())
                    if match:
                        try:
                            figures[match.group(1)] = float(match.group(2))
                        except ValueError:
                            continue
        runs[run.name] = figures
    return runs


def reported_rows(folder):
    cache = {}
    lines = []
    for bench, figure, what in REPORTED:
        if bench not in cache:
            cache[bench] = bench_figures(folder, bench)
        runs = cache[bench]
        cells = []
        for corner in CORNERS:
            value = runs.get(corner, {}).get(figure)
            cells.append("" if value is None else number(value))
        spread = []
        for corner in CORNERS:
            numbers = [figures[figure] for name, figures in runs.items()
                       if name.startswith(f"{corner}_sample_") and figure in figures]
            if numbers:
                spread.append(f"{number(min(numbers))} to {number(max(numbers))} ({len(numbers)} at {corner})")
        if not any(cells) and not spread:
            raise ResultsError(f"no run of the {bench} bench printed {figure}")
        lines.append([what, *cells, "; ".join(spread), bench])
    return lines


def require_positive(value, what):
    if not math.isfinite(value) or value <= 0:
        raise ResultsError(f"{what} is {value}, not a positive number")
    return value


def printed(path):
    """Every NAME = VALUE line of a bench's log, as text."""
    if not path.is_file():
        raise ResultsError(f"missing {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def figure_of(figures, name, path, positive=False):
    if name not in figures:
        raise ResultsError(f"{path} has no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ResultsError(f"{path}: unreadable {name} = {figures[name]}")
    return require_positive(value, f"{path}: {name}") if positive else value


def cell_figures(folder, cell):
    """Signoff's area (um2) and wiring capacitance (fF) of a drawn cell."""
    path = folder / "report.json"
    if not path.is_file():
        raise ResultsError(f"missing {path}")
    try:
        figures = json.loads(path.read_text())["figures"]
        area, wiring = float(figures[f"{cell}.area_um2"]), float(figures[f"{cell}.wiring_fF"])
    except (ValueError, TypeError, KeyError) as error:
        raise ResultsError(f"{path}: no readable {cell}.area_um2 and {cell}.wiring_fF ({error!r})") from None
    return (require_positive(area, f"{path}: {cell}.area_um2"),
            require_positive(wiring, f"{path}: {cell}.wiring_fF"))


def outline(path, cell):
    """Width and height in um of the drawn cell's top cell."""
    if not path.is_file():
        raise ResultsError(f"missing {path}")
    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ResultsError(f"{path} is unreadable: {error}") from None
    if not layout.has_cell(cell):
        raise ResultsError(f"{path} holds no cell {cell}")
    box = layout.cell(cell).dbbox()
    if box.empty():
        raise ResultsError(f"{path}: cell {cell} is empty")
    return box.width(), box.height()


def length(value):
    return f"{round(value, 3):g}"


def cell_rows(runs, gds):
    lines = []
    for cell, config in [(cell, cell) for cell in CELLS] + list(MACROS.items()):
        area, wiring = cell_figures(runs / config, cell)
        width, height = outline(gds / f"{cell}.gds", cell)
        # Signoff's area is the outline's, so a layout rebuilt from other sources than the run's
        # shows as a mismatch.
        if abs(width * height - area) > 1e-3 * area:
            raise ResultsError(f"{gds / cell}.gds measures {width * height:.1f} um2, signoff's run "
                               f"{area:.1f} um2: the layout is not the one of the run")
        lines.append([cell, f"{area:.1f}", f"{length(width)} x {length(height)}", number(wiring)])
    return lines


def trim_logic_area(folder):
    """The routed trim search's area in um2, as the flow bench printed it."""
    path = folder / "spec" / "flow" / "typical" / "command.log"
    return figure_of(printed(path), FLOW_AREA, path, positive=True)


def area_rows(runs):
    """The blocks inside the macro, then the column: the drawn macro, its routed logic and one pixel."""
    def drawn(cell, config, count, name):
        area, _ = cell_figures(runs / config, cell)
        lines.append([name, str(count), f"{area:.1f}", f"{area * count:.1f}",
                      f"{cell}.area_um2, signoff's {config} configuration"])
        return area * count

    lines = []
    blocks = sum(drawn(cell, cell, count, CELL_NAMES.get(cell, cell)) for cell, count in CELLS.items()
                 if cell != "pixel")
    lines.append(["blocks inside the macro", "", "", f"{blocks:.1f}", "sum"])
    macro = drawn("column", MACROS["column"], 1, "column macro (drawn)")
    logic = trim_logic_area(runs / "butcolumn")
    lines.append(["trim logic", "1", f"{logic:.1f}", f"{logic:.1f}", f"{FLOW_AREA}, flow bench (routed block)"])
    pixel = drawn("pixel", "pixel", 1, CELL_NAMES["pixel"])
    lines.append(["column", "", "", f"{macro + logic + pixel:.1f}", "macro, trim logic and pixel"])
    return lines


def model_logs(folder):
    """Figures that the model bench printed at each corner."""
    logs = {}
    for corner in CORNERS:
        path = folder / "spec" / "model" / corner / "command.log"
        logs[corner] = (path, printed(path))
    return logs


def printed_cell(figures, name, path, needed):
    """A positive figure, or NOT_RUN where the bench need not print it and did not."""
    if needed or name in figures:
        return number(figure_of(figures, name, path, positive=True))
    return NOT_RUN


def readout_rows(folder):
    logs = model_logs(folder)
    lines = []
    for label, (current, code) in CURRENTS.items():
        cells = [printed_cell(figures, f"transistor_{label}_us", path, corner == "typical" or label == "2ua")
                 for corner, (path, figures) in logs.items()]
        lines.append([f"readout at {current}, range {code} (us)", *cells])
    ratios = [printed_cell(figures, "read_8ua_over_4ua", path, False) for path, figures in logs.values()]
    if any(ratio != NOT_RUN for ratio in ratios):
        lines.append(["8 uA read over 4 uA read", *ratios])
    for label, (current, code) in CURRENTS.items():
        # each range that a corner reads has its gate's constant
        cells = [printed_cell(figures, f"gate_tau_{label}_ns", path, f"transistor_{label}_us" in figures)
                 for path, figures in logs.values()]
        if any(cell != NOT_RUN for cell in cells):
            lines.append([f"sink gate's relaxation constant at {current}, range {code} (ns)", *cells])
    return lines


def model_rows(folder):
    logs = model_logs(folder)
    corners = []
    for corner, (path, figures) in logs.items():
        code = figure_of(figures, "code", path)
        if not code.is_integer() or not 0 <= code <= 31:
            raise ResultsError(f"{path}: code {code} is not one of 0 to 31")
        corners.append([corner, f"{code:.0f}",
                        number(figure_of(figures, "transistor_2ua_us", path, positive=True)),
                        number(figure_of(figures, "model_2ua_us", path, positive=True)),
                        number(figure_of(figures, "signed_error_2ua_pct", path)),
                        number(figure_of(figures, "energy_ratio", path, positive=True))])
    path, figures = logs["typical"]
    currents = []
    for label, (current, _) in CURRENTS.items():
        currents.append([current,
                         number(figure_of(figures, f"transistor_{label}_us", path, positive=True)),
                         number(figure_of(figures, f"model_{label}_us", path, positive=True)),
                         number(figure_of(figures, f"signed_error_{label}_pct", path))])
    return corners, currents


def list_table(header, lines, title=""):
    out = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1", ""]
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out.extend(f"     - {cell}" for cell in line[1:])
    return out


def render_tables(run_name, tables):
    these = "this table" if len(tables) == 1 else "these tables"
    out = [
        ".. Generated by doc/results.py from the signoff run named below; do not edit by hand.",
        "",
        f"Every figure in {these} comes from {run_name}.",
    ]
    for table in tables:
        out.extend(["", *list_table(*table)])
    return "\n".join(out) + "\n"


def render_reported(run_name, lines):
    header = ["figure", *CORNERS, "mismatch (fixed seeds)", "bench"]
    return render_table(run_name, header, lines)


def render(run_name, lines):
    header = ["row", "limit", *CORNERS, "mismatch (fixed seeds)", "source", "note"]
    return render_table(run_name, header, lines)


def render_table(run_name, header, lines):
    return render_tables(run_name, [(header, lines)])


def render_cells(run_name, lines):
    header = ["Cell", "Area (um2)", "Outline (um)", "Wiring capacitance (fF)"]
    return render_table(run_name, header, lines)


def render_area(run_name, lines):
    header = ["Block", "In one column", "Area of one (um2)", "Area (um2)", "Source"]
    return render_tables(run_name, [(header, lines, "Area of one column")])


def render_readout(run_name, lines):
    header = ["Figure (model bench, transistors)", *CORNERS]
    return render_tables(run_name, [(header, lines, "Readout against sink current")])


def render_model(run_name, tables):
    corners, currents = tables
    error = "Error, model over transistors less 1 (%)"
    return render_tables(run_name, [
        (["Corner", "Code", "Transistors (us)", "Model (us)", error, "Energy ratio, 2 uA over 8 uA"], corners,
         "Model against transistors at 2 uA"),
        (["Sink current", "Transistors (us)", "Model (us)", error], currents,
         "Model against transistors at typical"),
    ])


def main(argv):
    if len(argv) < 2:
        print("usage: results.py RUN_NAME [OUT]", file=sys.stderr)
        return 2
    run_name = argv[1]
    out = Path(argv[2]) if len(argv) > 2 else ROOT / "doc"
    runs = ROOT / "build" / "signoff"
    column = runs / "butcolumn"
    files = {
        "results.rst": lambda: render(run_name, [line for config in CONFIGS
                                                 for line in table_rows(config, runs / config)]),
        "reported.rst": lambda: render_reported(run_name, reported_rows(column)),
        "cells.rst": lambda: render_cells(run_name, cell_rows(runs, ROOT / "build" / "gds")),
        "area.rst": lambda: render_area(run_name, area_rows(runs)),
        "readout.rst": lambda: render_readout(run_name, readout_rows(column)),
        "model.rst": lambda: render_model(run_name, model_rows(column)),
    }
    failed = False
    for name, make in files.items():
        try:
            text = make()
        except ResultsError as error:
            # A table that this run cannot give is removed, so that none from an older run stays
            # beside the others.
            print(f"results: {name} not written: {error}", file=sys.stderr)
            (out / name).unlink(missing_ok=True)
            failed = True
            continue
        (out / name).write_text(text)
        print(f"wrote {out / name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
