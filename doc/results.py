"""Results table of the datasheet from one signoff run of each configuration.

python3 doc/results.py RUN_NAME [OUT_FOLDER]: reads build/signoff/NAME/spec/values.csv of each configuration
in signoff/ and the figures that the butcolumn benches printed, and writes results.rst and reported.rst
(generated files) naming RUN_NAME as their run.
"""
import csv
import re
import sys
import tomllib
from pathlib import Path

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


def render_reported(run_name, lines):
    header = ["figure", *CORNERS, "mismatch (fixed seeds)", "bench"]
    return render_table(run_name, header, lines)


def render(run_name, lines):
    header = ["row", "limit", *CORNERS, "mismatch (fixed seeds)", "source", "note"]
    return render_table(run_name, header, lines)


def render_table(run_name, header, lines):
    out = [
        ".. Generated by doc/results.py from the signoff run named below; do not edit by hand.",
        "",
        f"Every figure in this table comes from {run_name}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out.extend(f"     - {cell}" for cell in line[1:])
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) < 2:
        print("usage: results.py RUN_NAME [OUT]", file=sys.stderr)
        return 2
    out = Path(argv[2]) if len(argv) > 2 else ROOT / "doc"
    runs = ROOT / "build" / "signoff"
    try:
        lines = []
        for config in CONFIGS:
            lines.extend(table_rows(config, runs / config))
        reported = reported_rows(runs / "butcolumn")
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    (out / "results.rst").write_text(render(argv[1], lines))
    (out / "reported.rst").write_text(render_reported(argv[1], reported))
    print(f"wrote {out / 'results.rst'} and {out / 'reported.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
