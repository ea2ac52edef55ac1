"""Collects the model records of `make model-records` into CSV files under the records folder."""

import shutil
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402

CONFIG = ROOT / "model" / "records.toml"
BENCH = "model_records"
TEMPERATURE_CORNERS = ["typical_cold", "typical", "typical_hot"]
TRANSFER_CORNERS = ["typical", "slow_cold", "slow_hot", "fast_hot"]
READ_FIGURES = ["code", "nearest_code", "sink_code_ua", "transistor_2ua_us", "model_2ua_us", "signed_error_2ua_pct"]


def corner_folder(records, corner):
    """The run's folder; a run with a parameter set has the parameter in its folder's name."""
    folders = sorted((records / corner / "spec" / BENCH).glob(f"{corner}*"))
    if len(folders) != 1:
        raise fit.SimulationError(f"{len(folders)} runs of {corner} in {records}, one expected")
    return folders[0]


def main(records):
    records = Path(records)
    corners = {corner["name"]: corner for corner in tomllib.loads(CONFIG.read_text())["corner"]}

    # readout and sink current against temperature, the 27 C code held
    rows = []
    for name in TEMPERATURE_CORNERS:
        log = corner_folder(records, name) / "command.log"
        if not log.is_file():
            raise fit.SimulationError(f"no run of {name} in {records}")
        values = fit.figures(log.read_text(), READ_FIGURES)
        rows.append((corners[name]["temp"], values))
    codes = {int(values["code"]) for _, values in rows}
    if len(codes) != 1:
        raise fit.SimulationError(f"the runs over temperature used codes {sorted(codes)}, not one held code")
    with open(records / "temperature.csv", "w") as csv:
        csv.write("temp_c,code,nearest_code,sink_ua,transistor_readout_us,model_readout_us,model_error_pct\n")
        for temp, values in rows:
            csv.write(f"{temp},{values['code']:.0f},{values['nearest_code']:.0f},{values['sink_code_ua']:.4f},"
                      f"{values['transistor_2ua_us']:.4f},{values['model_2ua_us']:.4f},"
                      f"{values['signed_error_2ua_pct']:.2f}\n")
            print(f"{temp:>4} C: code {values['code']:.0f} (nearest {values['nearest_code']:.0f}), sink "
                  f"{values['sink_code_ua']:.4f} uA, readout {values['transistor_2ua_us']:.4f} us on transistors, "
                  f"{values['model_2ua_us']:.4f} us in the model ({values['signed_error_2ua_pct']:+.2f}%)")

    # the model's transfer at each corner
    summary = []
    for name in TRANSFER_CORNERS:
        source = corner_folder(records, name) / "transfer.csv"
        table = fit.table_csv(source, ["drop_mv", "line_signal_v", "held_signal_v", "held_reset_v", "differential_v"])
        shutil.copyfile(source, records / f"transfer_{name}.csv")
        swing, gain, reached = fit.linear_swing(table["drop_mv"] * 1e-3, table["differential_v"])
        summary.append((name, gain, swing, reached))
        limit = "where the gain is 10% down" if reached else "at least, the gain never 10% down over the drops run"
        print(f"{name}: gain {gain:.4f} at 200 mV, linear swing {swing:.4f} V {limit} "
              f"(drops to {table['drop_mv'].max():.0f} mV)")
    with open(records / "transfer_summary.csv", "w") as csv:
        csv.write("corner,gain_200mv,linear_swing_v,gain_fell\n")
        csv.writelines(f"{name},{gain:.4f},{swing:.4f},{int(reached)}\n" for name, gain, swing, reached in summary)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: records.py RECORDS_FOLDER")
    try:
        main(sys.argv[1])
    except fit.SimulationError as failure:
        sys.exit(f"model records failed: {failure}")
