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


# drawn cells: signoff's figures of the run, and layouts whose outlines match them
OUTLINES = {"pixel": (7.06, 4.75), "sink": (78.55, 37.3), "sampler": (45.46, 97.46), "bias": (238.81, 55.43),
            "comparator": (27.64, 42.04), "level_shift": (9.55, 15.9), "column": (80.0, 292.5),
            "column_pair": (160.0, 292.5)}


def signoff_runs(tmp_path):
    runs = tmp_path / "signoff"
    for cell in list(results.CELLS) + ["column"]:
        (runs / cell).mkdir(parents=True)
        (runs / cell / "report.json").write_text((CASES / f"results_report_{cell}.json").read_text())
    flow = runs / "butcolumn" / "spec" / "flow" / "typical"
    flow.mkdir(parents=True)
    (flow / "command.log").write_text((CASES / "results_flow.log").read_text())
    model = runs / "butcolumn" / "spec" / "model"
    for corner in results.CORNERS:
        (model / corner).mkdir(parents=True)
        (model / corner / "command.log").write_text((CASES / f"results_model_{corner}.log").read_text())
    return runs


def draw(folder, cell, width, height):
    folder.mkdir(exist_ok=True)
    layout = results.klayout.db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    box = results.klayout.db.DBox(-1.0, -0.5, width - 1.0, height - 0.5)
    top.shapes(layout.layer(8, 0)).insert(box)
    layout.write(str(folder / f"{cell}.gds"))


def layouts(tmp_path, outlines=OUTLINES):
    gds = tmp_path / "gds"
    for cell, (width, height) in outlines.items():
        draw(gds, cell, width, height)
    return gds


def test_cells_known_answer(tmp_path):
    lines = results.cell_rows(signoff_runs(tmp_path), layouts(tmp_path))
    assert [line[0] for line in lines] == list(results.CELLS) + ["column", "column_pair"]
    assert lines[1] == ["sink", "2929.9", "78.55 x 37.3", "204.2"]
    assert lines[5] == ["level_shift", "151.8", "9.55 x 15.9", "16.32"]
    assert lines[7] == ["column_pair", "46800.0", "160 x 292.5", "8043"]


def test_cell_layout_of_another_run_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="not the one of the run"):
        results.cell_rows(signoff_runs(tmp_path), layouts(tmp_path, {**OUTLINES, "sink": (37.3, 39.275)}))


def test_cell_missing_layout_fails(tmp_path):
    gds = layouts(tmp_path)
    (gds / "bias.gds").unlink()
    with pytest.raises(results.ResultsError, match="missing"):
        results.cell_rows(signoff_runs(tmp_path), gds)


def test_cell_garbled_layout_fails(tmp_path):
    gds = layouts(tmp_path)
    (gds / "bias.gds").write_text("not a layout\n")
    with pytest.raises(results.ResultsError):
        results.cell_rows(signoff_runs(tmp_path), gds)


def test_cell_missing_report_fails(tmp_path):
    runs = signoff_runs(tmp_path)
    (runs / "comparator" / "report.json").unlink()
    with pytest.raises(results.ResultsError, match="missing"):
        results.cell_rows(runs, layouts(tmp_path))


@pytest.mark.parametrize("text", ['{"figures": {"comparator.area_um2": 1161.9856', '{"figures": []}',
                                  '{"figures": {"comparator.area_um2": "n/a", "comparator.wiring_fF": 60.9}}',
                                  '{"figures": {"comparator.area_um2": 1161.9856}}',
                                  '{"figures": {"comparator.area_um2": 0, "comparator.wiring_fF": 60.9}}'])
def test_cell_garbled_report_fails(tmp_path, text):
    runs = signoff_runs(tmp_path)
    (runs / "comparator" / "report.json").write_text(text)
    with pytest.raises(results.ResultsError):
        results.cell_rows(runs, layouts(tmp_path))


# one column: each cell once, ten level shifters, the routed trim logic, and the sum
def test_area_known_answer(tmp_path):
    lines = results.area_rows(signoff_runs(tmp_path))
    assert [line[0] for line in lines] == ["sink", "sampler", "bias", "comparator", "level shifters",
                                           "blocks inside the macro", "column macro (drawn)", "trim logic",
                                           "pixel (one row of the array)", "column"]
    assert lines[0][1:4] == ["1", "2929.9", "2929.9"]
    assert lines[4][1:4] == ["10", "151.8", "1518.5"]
    assert lines[5][3] == "23278.1"
    assert lines[6][1:4] == ["1", "23400.0", "23400.0"]
    assert lines[7][1:4] == ["1", "12655.1", "12655.1"]
    assert lines[9][3] == "36088.6"


def test_area_without_the_flow_area_fails(tmp_path):
    runs = signoff_runs(tmp_path)
    log = runs / "butcolumn" / "spec" / "flow" / "typical" / "command.log"
    log.write_text(log.read_text().replace("block_area_um2 = 12655.1\n", ""))
    with pytest.raises(results.ResultsError, match="no block_area_um2"):
        results.area_rows(runs)


@pytest.mark.parametrize("value", ["12655.1um2", "nan", "-12655.1"])
def test_area_garbled_flow_area_fails(tmp_path, value):
    runs = signoff_runs(tmp_path)
    log = runs / "butcolumn" / "spec" / "flow" / "typical" / "command.log"
    log.write_text(log.read_text().replace("= 12655.1", f"= {value}"))
    with pytest.raises(results.ResultsError):
        results.area_rows(runs)


def model_log(runs, corner):
    return runs / "butcolumn" / "spec" / "model" / corner / "command.log"


def edit_model_log(runs, corner, old, new):
    log = model_log(runs, corner)
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))


# the four ranges at typical, 2 uA at the other corners, and each gate constant printed
def test_readout_known_answer(tmp_path):
    lines = {line[0]: line[1:] for line in results.readout_rows(signoff_runs(tmp_path) / "butcolumn")}
    assert lines["readout at 1 uA, range 00 (us)"] == ["0.6601", "not run", "not run", "not run"]
    assert lines["readout at 2 uA, range 01 (us)"] == ["0.4445", "0.4104", "0.5506", "0.4723"]
    assert lines["readout at 8 uA, range 11 (us)"] == ["0.3892", "not run", "not run", "not run"]
    assert lines["8 uA read over 4 uA read"] == ["1.072", "not run", "not run", "not run"]
    assert lines["sink gate's relaxation constant at 2 uA, range 01 (ns)"] == ["47.32", "44.67", "53.09", "50.12"]
    assert lines["sink gate's relaxation constant at 8 uA, range 11 (ns)"] == ["59.57", "53.09", "63.1", "63.1"]
    assert list(lines)[:4] == [f"readout at {current}, range {code} (us)"
                               for current, code in results.CURRENTS.values()]


def test_readout_without_the_ratio_has_no_ratio_row(tmp_path):
    runs = signoff_runs(tmp_path)
    edit_model_log(runs, "typical", "read_8ua_over_4ua = 1.0719\n", "")
    lines = results.readout_rows(runs / "butcolumn")
    assert not any(line[0].startswith("8 uA read") for line in lines)


@pytest.mark.parametrize("corner, line", [("typical", "transistor_4ua_us = 0.3631\n"),
                                          ("slow_cold", "transistor_2ua_us = 0.4104\n"),
                                          ("fast_hot", "gate_tau_2ua_ns = 50.12\n")])
def test_readout_missing_figure_fails(tmp_path, corner, line):
    runs = signoff_runs(tmp_path)
    edit_model_log(runs, corner, line, "")
    with pytest.raises(results.ResultsError, match="has no"):
        results.readout_rows(runs / "butcolumn")


def test_readout_missing_log_fails(tmp_path):
    runs = signoff_runs(tmp_path)
    model_log(runs, "slow_hot").unlink()
    with pytest.raises(results.ResultsError, match="missing"):
        results.readout_rows(runs / "butcolumn")


@pytest.mark.parametrize("old, new", [("= 0.5506", "= 0.55.06"), ("= 0.5506", "= inf"), ("= 0.5506", "= 0"),
                                      ("gate_tau_8ua_ns = 63.10", "gate_tau_8ua_ns = slow")])
def test_readout_garbled_figure_fails(tmp_path, old, new):
    runs = signoff_runs(tmp_path)
    edit_model_log(runs, "slow_hot", old, new)
    with pytest.raises(results.ResultsError, match="slow_hot"):
        results.readout_rows(runs / "butcolumn")


def test_model_known_answer(tmp_path):
    corners, currents = results.model_rows(signoff_runs(tmp_path) / "butcolumn")
    assert corners == [["typical", "12", "0.4445", "0.4202", "-5.458", "0.3031"],
                       ["slow_cold", "24", "0.4104", "0.388", "-5.452", "0.2865"],
                       ["slow_hot", "12", "0.5506", "0.5276", "-4.184", "0.2906"],
                       ["fast_hot", "3", "0.4723", "0.4424", "-6.325", "0.3096"]]
    assert currents == [["1 uA", "0.6601", "0.6474", "-1.923"], ["2 uA", "0.4445", "0.4202", "-5.458"],
                        ["4 uA", "0.3631", "0.3324", "-8.446"], ["8 uA", "0.3892", "0.339", "-12.9"]]


@pytest.mark.parametrize("corner, line", [("fast_hot", "energy_ratio = 0.3096\n"), ("slow_cold", "code = 24\n"),
                                          ("typical", "signed_error_8ua_pct = -12.905\n")])
def test_model_missing_figure_fails(tmp_path, corner, line):
    runs = signoff_runs(tmp_path)
    edit_model_log(runs, corner, line, "")
    with pytest.raises(results.ResultsError, match="has no"):
        results.model_rows(runs / "butcolumn")


@pytest.mark.parametrize("old, new", [("code = 24", "code = 24.5"), ("code = 24", "code = 40"),
                                      ("= -5.452", "= -5.452%"), ("model_2ua_us = 0.3880", "model_2ua_us = nan")])
def test_model_garbled_figure_fails(tmp_path, old, new):
    runs = signoff_runs(tmp_path)
    edit_model_log(runs, "slow_cold", old, new)
    with pytest.raises(results.ResultsError, match="slow_cold"):
        results.model_rows(runs / "butcolumn")


# a table that the run cannot give leaves no older copy behind
def test_failed_table_is_removed(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "ROOT", tmp_path)
    out = tmp_path / "doc"
    out.mkdir()
    (out / "area.rst").write_text("an older run's table\n")
    assert results.main(["results.py", "a test run", str(out)]) == 1
    assert not (out / "area.rst").exists()
    assert list(out.iterdir()) == []


def test_generated_file_names_its_run():
    text = results.render_model("the test run", ([["typical", "12", "0.4445", "0.4202", "-5.458", "0.3031"]],
                                                 [["1 uA", "0.6601", "0.6474", "-1.923"]]))
    lines = text.splitlines()
    assert lines[0].startswith(".. Generated by doc/results.py")
    assert "Every figure in these tables comes from the test run." in lines
    assert text.count(".. list-table::") == 2
