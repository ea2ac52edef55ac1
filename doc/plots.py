"""Datasheet plots from the runs of one signoff run: python3 doc/plots.py [RUN_FOLDER] [OUT_FOLDER]."""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import column_post as post  # noqa: E402
import column_timing as t  # noqa: E402

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_hot"]
COLOURS = {"typical": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_hot": "tab:orange"}
SIZE = (5.0, 3.4)
DPI = 110


class PlotError(Exception):
    pass


def need(path):
    if not path.exists():
        raise PlotError(f"missing {path}")
    return path


def read_table(path):
    """Rows of a CSV file with a header line, as floats by column name."""
    with open(need(path), newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}
    except (TypeError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(out / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote {out / name}")


def column_waves(run, corner):
    return post.load(need(run / "column" / corner / "column.dat"))


def raw_column(path, name):
    """One column of a wrdata file by its vector name, for a signal that the column bench's script skips."""
    lines = need(path).read_text().splitlines()
    names = lines[0].split()
    if name not in names:
        raise PlotError(f"{path}: no column {name}")
    index = names.index(name)
    return np.array([float(line.split()[index]) for line in lines[1:] if line.strip()])


def transfer_plot(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        waves = column_waves(run, corner)
        rows = [row for row in t.read_rows() if row[1] is not None]
        reads = [post.read(waves, start) for start, _, _ in rows]
        points, _ = post.transfer(rows, reads)
        drops = [drop for drop, _, _ in points]
        signals = [signal for _, signal, _ in points]
        axes.plot(drops, signals, "o-", color=COLOURS[corner], markersize=3, label=corner)
    axes.set_xlabel("photodiode drop (V)")
    axes.set_ylabel("held differential output (V)")
    axes.set_title("transfer, steady state, column bench (all six cells extracted)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "transfer.png")


def trim_plot(run, out):
    waves = column_waves(run, "typical")
    sense = raw_column(run / "column" / "typical" / "column.dat", "v(test_sense)")
    start, end = t.TRIM_START - 5 * t.US, t.CODE_CAPTURE
    inside = post.window(waves, start, end)
    time = waves["time"][inside] / t.US
    half = waves["vdd_core"][inside] / 2
    code = sum((waves[f"code{bit}"][inside] > half) * (1 << bit) for bit in range(5))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    upper.plot(time, sense[inside] * 1e3, color="black", linewidth=0.8)
    upper.axhline(500, color="tab:red", linewidth=0.8, linestyle="--", label="test_ref")
    upper.set_ylabel("test_sense (mV)")
    upper.set_ylim(300, 700)
    upper.legend(fontsize=8, loc="upper right")
    upper.grid(alpha=0.3)
    lower.step(time, code, where="post", color="tab:blue", label="code")
    lower.plot(time, (waves["trim_mode"][inside] > half) * 2, color="tab:green", linewidth=0.8,
               label="trim_mode (x2)")
    lower.set_ylabel("code")
    lower.set_xlabel("time (us)")
    lower.legend(fontsize=8, loc="upper right")
    lower.grid(alpha=0.3)
    upper.set_title("trim sequence at typical, column bench (all six cells extracted)", fontsize=9)
    save(figure, out, "trim_sequence.png")


def readout_plot(run, out):
    table = read_table(run / "model" / "typical" / "readout_current.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(table["sink_ua"], table["transistor_us"], "o-", color="black", label="transistors")
    axes.plot(table["sink_ua"], table["model_us"], "s--", color="tab:blue", label="model")
    axes.set_xscale("log", base=2)
    axes.set_xticks([1, 2, 4, 8], ["1", "2", "4", "8"])
    axes.set_xlabel("sink current (uA)")
    axes.set_ylabel("readout time (us)")
    axes.set_title("readout against bias current at typical, model bench", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "readout_vs_bias.png")


def sink_plot(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(run / "model" / corner / "sink_codes.csv")
        axes.plot(table["code"], table["sink_ua"], ".-", color=COLOURS[corner], label=corner)
    axes.axhspan(1.9, 2.1, color="grey", alpha=0.2, label="1.9 to 2.1 uA")
    axes.set_xlabel("code")
    axes.set_ylabel("sink current (uA)")
    axes.set_title("sink current against code, range 01, model bench (sink and bias extracted)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "sink_vs_code.png")


def read_plot(run, out):
    table = read_table(run / "model" / "typical" / "line_2ua.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(table["time_ns"], table["transistor_v"], color="black", label="transistors")
    axes.plot(table["time_ns"], table["model_v"], "--", color="tab:blue", label="model")
    axes.set_xlabel("time from sel rising (ns)")
    axes.set_ylabel("bit line (V)")
    axes.set_title("dark read at 2 uA, typical, model bench (pixel, sink, bias and sampler extracted)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "read_2ua.png")


def settling_plot(run, out):
    figure, (by_current, by_corner) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.8, SIZE[1]), sharey=True)
    shades = {1: "tab:green", 2: "black", 4: "tab:purple", 8: "tab:brown"}
    for current, colour in shades.items():
        table = read_table(run / "model" / "typical" / f"settling_{current}ua.csv")
        by_current.plot(table["time_ns"], table["transistor_mv"], color=colour, label=f"{current} uA")
        by_current.plot(table["time_ns"], table["model_mv"], "--", color=colour, linewidth=0.8)
    for corner in CORNERS:
        table = read_table(run / "model" / corner / "settling_2ua.csv")
        by_corner.plot(table["time_ns"], table["transistor_mv"], color=COLOURS[corner], label=corner)
        by_corner.plot(table["time_ns"], table["model_mv"], "--", color=COLOURS[corner], linewidth=0.8)
    for axes, title in ((by_current, "typical, 1 to 8 uA"), (by_corner, "2 uA, each corner")):
        axes.axhline(0.25, color="tab:red", linewidth=0.8, linestyle=":", label="0.25 mV")
        axes.set_yscale("log")
        axes.set_ylim(0.01, 2000)
        axes.set_xlim(0, 1200)
        axes.set_xlabel("time from sel rising (ns)")
        axes.set_title(f"{title}; solid transistors, dashed model", fontsize=9)
        axes.grid(alpha=0.3, which="both")
        axes.legend(fontsize=7)
    by_current.set_ylabel("|line - level at shs fall| (mV)")
    figure.suptitle("settling of the bit line, model bench (pixel, sink, bias and sampler extracted, the cells of its read)", fontsize=9)
    save(figure, out, "settling.png")


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/butcolumn/spec"
    out = Path(argv[2]) if len(argv) > 2 else ROOT / "doc"
    try:
        for plot in (transfer_plot, trim_plot, readout_plot, sink_plot, read_plot, settling_plot):
            plot(run, out)
    except (PlotError, post.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
