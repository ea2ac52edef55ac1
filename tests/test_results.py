import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import results  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def run_folder(tmp_path, values):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(values)
    return tmp_path


def test_corners_and_limit(tmp_path):
    folder = run_folder(tmp_path, (CASES / "results_pixel.csv").read_text())
    [line] = results.table_rows("pixel", folder)
    assert line[1] == "at most 1.2 us"
    assert line[2:6] == ["0.44", "0.4722", "0.5444", "0.406"]
    assert line[7] == "extracted pixel"


@pytest.mark.parametrize("order", [(0.39, 0.41), (0.41, 0.39)])
def test_mismatch_spread_in_both_orders(tmp_path, order):
    values = "row,where,value,unit,netlist\n" + "".join(
        f"readout_time,slow_cold sample {index + 1},{value},us,extracted\n" for index, value in enumerate(order))
    [line] = results.table_rows("pixel", run_folder(tmp_path, values))
    assert line[6] == "0.39 to 0.41 (2 at slow_cold)"
    assert line[2:6] == ["", "", "", ""]


def test_statistic_row(tmp_path):
    values = 'row,where,value,unit,netlist\noffset_sigma,"typical, sigma of 30 samples",2.08,mV,extracted\n'
    [line] = results.table_rows("sampler", run_folder(tmp_path, values))
    assert line[6] == "sigma 2.08 (30 at typical)"
    assert line[2:6] == ["", "", "", ""]


def test_garbled_value_fails(tmp_path):
    values = "row,where,value,unit,netlist\nreadout_time,typical,fast,us,extracted\n"
    with pytest.raises(results.ResultsError):
        results.table_rows("pixel", run_folder(tmp_path, values))


def test_missing_values_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.table_rows("pixel", tmp_path)


def test_row_without_figures_is_marked(tmp_path):
    [line] = results.table_rows("pixel", run_folder(tmp_path, "row,where,value,unit,netlist\n"))
    assert line[-1] == "not run"


def test_samples_at_another_supply(tmp_path):
    values = ("row,where,value,unit,netlist\n"
              "level_shift_crossed_supplies,slow_cold vdd=3.6 sample 1,2.28,ns,extracted\n"
              "level_shift_crossed_supplies,slow_cold vdd=3.6 sample 2,2.17,ns,extracted\n")
    line = [line for line in results.table_rows("butcolumn", run_folder(tmp_path, values))
            if line[0] == "level_shift_crossed_supplies"][0]
    assert line[6] == "2.17 to 2.28 (2 at slow_cold vdd=3.6)"
    assert line[7] == "extracted cells"
