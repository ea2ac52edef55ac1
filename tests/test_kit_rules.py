import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "kit_rules.py"
sys.path.insert(0, str(SCRIPT.parent))
import kit_rules  # noqa: E402

# GDS numbers from the layer table of the kit's layout rules, not from the script's source
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

# far below the shapes under test, a narrow Metal1 strip and a substrate tie beside N+ active
STRIP = [(METAL[1], (0, -45, 0.2, -44))]
BASE = [(ACTIV, (0, -40, 1, -39)), (ACTIV, (2, -40, 3, -39)), (PSD, (2, -40, 3, -39))]


def write_gds(folder, shapes, name="pixel", cell_name=None, base=True):
    """A one-cell GDS of boxes given in um as (layer, (left, bottom, right, top))."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name or name)
    for (number, datatype), box in STRIP + (BASE if base else []) + list(shapes):
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left, bottom, right, top))]


def run(capsys, *paths):
    """Exit code, lines by cell and rule (figure, limit, verdict), and the whole output."""
    code = kit_rules.main([str(path) for path in paths])
    output = capsys.readouterr().out
    results = {}
    for line in output.splitlines():
        if " = " not in line:
            continue
        head, tail = line.split(" = ", 1)
        cell, rule, _ = head.split()
        figure, rest = tail.rsplit(" limit ", 1)
        limit, verdict = rest.split()
        results[cell, rule] = (figure, float(limit), verdict)
    return code, results, output


def figure(results, rule, cell="pixel"):
    return float(results[cell, rule][0])


# latch-up reach

@pytest.mark.parametrize("distance, verdict, code", [(19.95, "pass", 0), (20.05, "FAIL", 1)])
def test_lu_b_straight(tmp_path, capsys, distance, verdict, code):
    # the far edge of the N+ area lies one tie-left-edge distance away
    path = write_gds(tmp_path, [(ACTIV, (0, 0, 1, 1)), *tie(distance, 0, distance + 1, 1)], base=False)
    exit_code, results, _ = run(capsys, path)
    assert exit_code == code
    assert figure(results, "LU.b") == pytest.approx(distance, abs=0.003)
    assert results["pixel", "LU.b"][1:] == (20, verdict)


@pytest.mark.parametrize("corner, verdict", [((11.95, 15.95), "pass"), ((12.05, 16.05), "FAIL")])
def test_lu_b_diagonal(tmp_path, capsys, corner, verdict):
    # the reach is Euclidean, from the N+ corner at the origin to the tie's nearest corner
    x, y = corner
    path = write_gds(tmp_path, [(ACTIV, (0, 0, 1, 1)), *tie(x, y, x + 1, y + 1)], base=False)
    _, results, _ = run(capsys, path)
    assert figure(results, "LU.b") == pytest.approx((x * x + y * y) ** 0.5, abs=0.003)
    assert results["pixel", "LU.b"][2] == verdict


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_takes_the_farther_area(tmp_path, capsys, order):
    near, far = (ACTIV, (-5, 0, -4, 1)), (ACTIV, (-15, 0, -14, 1))
    path = write_gds(tmp_path, [near, far][::order] + tie(0, 0, 1, 1), base=False)
    _, results, _ = run(capsys, path)
    assert figure(results, "LU.b") == pytest.approx(15, abs=0.003)


def test_lu_b_skips_n_plus_in_an_n_well(tmp_path, capsys):
    shapes = [(ACTIV, (0, 0, 1, 1)), *tie(3, 0, 4, 1), (ACTIV, (40, 0, 41, 1)), (NWELL, (39, -1, 42, 2))]
    code, results, _ = run(capsys, write_gds(tmp_path, shapes, base=False))
    assert code == 0
    assert figure(results, "LU.b") == pytest.approx(3, abs=0.003)


def test_lu_b_tie_in_an_n_well_does_not_count(tmp_path, capsys):
    shapes = [(ACTIV, (0, 0, 1, 1)), *tie(3, 0, 4, 1), (NWELL, (2, -1, 5, 2))]
    code, results, _ = run(capsys, write_gds(tmp_path, shapes, base=False))
    assert code == 1
    assert results["pixel", "LU.b"][0].startswith("none, no substrate tie")
    assert results["pixel", "LU.b"][2] == "FAIL"


def test_lu_b_active_without_p_plus_is_no_tie(tmp_path, capsys):
    shapes = [(ACTIV, (0, 0, 1, 1)), (ACTIV, (3, 0, 4, 1))]
    code, results, _ = run(capsys, write_gds(tmp_path, shapes, base=False))
    assert code == 1
    assert results["pixel", "LU.b"][2] == "FAIL"


def test_lu_b_without_n_plus(tmp_path, capsys):
    code, results, _ = run(capsys, write_gds(tmp_path, tie(0, 0, 1, 1), base=False))
    assert code == 0
    assert results["pixel", "LU.b"][0].startswith("none, no N+ active")


# wide-metal spacing

def beside(layer, width, length, gap, run=None, neighbour_width=0.2):
    """A wide line from the origin and a neighbour gap to its right, over a run from its bottom."""
    run = length if run is None else run
    return [(layer, (0, 0, width, length)), (layer, (width + gap, 0, width + gap + neighbour_width, run))]


def only_failure(results, rule):
    failed = sorted(key[1] for key, (_, _, verdict) in results.items() if verdict == "FAIL")
    assert failed == [rule]


@pytest.mark.parametrize("gap, verdict", [(0.225, "pass"), (0.215, "FAIL")])
def test_m1_e_space(tmp_path, capsys, gap, verdict):
    code, results, _ = run(capsys, write_gds(tmp_path, beside(METAL[1], 0.5, 5, gap)))
    assert figure(results, "M1.e") == pytest.approx(gap, abs=1e-6)
    assert results["pixel", "M1.e"][1:] == (0.22, verdict)
    assert code == (0 if verdict == "pass" else 1)
    if verdict == "FAIL":
        only_failure(results, "M1.e")


@pytest.mark.parametrize("width, verdict", [(0.3, "pass"), (0.305, "FAIL")])
def test_m1_e_width(tmp_path, capsys, width, verdict):
    _, results, _ = run(capsys, write_gds(tmp_path, beside(METAL[1], width, 5, 0.2)))
    assert results["pixel", "M1.e"][2] == verdict
    if verdict == "pass":
        assert results["pixel", "M1.e"][0] == "none, no Metal1 line wider than 0.3 um"


@pytest.mark.parametrize("run_length, verdict", [(1.0, "pass"), (1.005, "FAIL")])
def test_m1_e_run(tmp_path, capsys, run_length, verdict):
    _, results, _ = run(capsys, write_gds(tmp_path, beside(METAL[1], 0.5, 5, 0.2, run=run_length)))
    assert results["pixel", "M1.e"][2] == verdict
    if verdict == "pass":
        assert results["pixel", "M1.e"][0].startswith("none, no Metal1 within")


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("mirror", [1, -1])
def test_m1_e_takes_the_nearer_neighbour(tmp_path, capsys, order, mirror):
    def box(left, right):
        return (METAL[1], (min(mirror * left, mirror * right), 0, max(mirror * left, mirror * right), 5))
    shapes = [box(0.25 + 0.5, 0.25 + 0.7), box(-0.3, -0.5)][::order] + [box(0, 0.5)]
    _, results, _ = run(capsys, write_gds(tmp_path, shapes))
    assert figure(results, "M1.e") == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("gap, verdict", [(0.6, "pass"), (0.595, "FAIL")])
def test_m1_f(tmp_path, capsys, gap, verdict):
    _, results, _ = run(capsys, write_gds(tmp_path, beside(METAL[1], 10.005, 20, gap, run=10.005)))
    assert figure(results, "M1.f") == pytest.approx(gap, abs=1e-6)
    assert results["pixel", "M1.f"][1:] == (0.6, verdict)
    assert results["pixel", "M1.e"][2] == "pass"


def test_m1_f_needs_the_width_and_the_run(tmp_path, capsys):
    shapes = beside(METAL[1], 10.0, 20, 0.3, run=15) + [
        (METAL[1], (30, 0, 40.005, 20)), (METAL[1], (40.305, 0, 40.805, 10.0))]
    code, results, _ = run(capsys, write_gds(tmp_path, shapes))
    assert code == 0
    assert results["pixel", "M1.f"][0].startswith("none, no Metal1 within")


@pytest.mark.parametrize("level", [2, 3, 4, 5])
@pytest.mark.parametrize("gap, verdict", [(0.24, "pass"), (0.235, "FAIL")])
def test_mn_e(tmp_path, capsys, level, gap, verdict):
    code, results, _ = run(capsys, write_gds(tmp_path, beside(METAL[level], 0.395, 5, gap)))
    assert figure(results, f"M{level}.e") == pytest.approx(gap, abs=1e-6)
    assert results["pixel", f"M{level}.e"][1:] == (0.24, verdict)
    if verdict == "FAIL":
        only_failure(results, f"M{level}.e")
    else:
        assert code == 0


def test_mn_e_width(tmp_path, capsys):
    code, results, _ = run(capsys, write_gds(tmp_path, beside(METAL[2], 0.39, 5, 0.22)))
    assert code == 0
    assert results["pixel", "M2.e"][0] == "none, no Metal2 line wider than 0.39 um"


@pytest.mark.parametrize("gap, verdict", [(0.6, "pass"), (0.595, "FAIL")])
def test_mn_f(tmp_path, capsys, gap, verdict):
    code, results, _ = run(capsys, write_gds(tmp_path, beside(METAL[3], 10.005, 20, gap, run=10.005)))
    assert figure(results, "M3.f") == pytest.approx(gap, abs=1e-6)
    assert results["pixel", "M3.f"][2] == verdict
    if verdict == "FAIL":
        only_failure(results, "M3.f")


@pytest.mark.parametrize("gap, verdict", [(5.0, "pass"), (4.95, "FAIL")])
def test_tm2_br(tmp_path, capsys, gap, verdict):
    shapes = beside(TOPMETAL2, 5.005, 60, gap, run=50.005, neighbour_width=3)
    code, results, _ = run(capsys, write_gds(tmp_path, shapes))
    assert figure(results, "TM2.bR") == pytest.approx(gap, abs=1e-6)
    assert results["pixel", "TM2.bR"][1:] == (5, verdict)
    if verdict == "FAIL":
        only_failure(results, "TM2.bR")


def test_tm2_br_run(tmp_path, capsys):
    shapes = beside(TOPMETAL2, 5.005, 60, 4.0, run=50.0, neighbour_width=3)
    code, results, _ = run(capsys, write_gds(tmp_path, shapes))
    assert code == 0
    assert results["pixel", "TM2.bR"][0].startswith("none, no TopMetal2 within")


def test_tm2_br_not_checked_in_an_inductor(tmp_path, capsys):
    shapes = beside(TOPMETAL2, 5.005, 60, 4.0, run=60, neighbour_width=3) + [(IND, (-1, -1, 6, 61))]
    code, results, _ = run(capsys, write_gds(tmp_path, shapes))
    assert code == 0
    assert results["pixel", "TM2.bR"][0] == "none, no TopMetal2 line wider than 5 um"


# inputs that must fail

def test_missing_file(tmp_path, capsys):
    good = write_gds(tmp_path, [], name="sink")
    code, results, output = run(capsys, good, tmp_path / "pixel.gds")
    assert code == 1
    assert "pixel error: no file" in output
    assert results["sink", "LU.b"][2] == "pass"


def test_garbled_file(tmp_path, capsys):
    noise = random.Random(7)
    path = tmp_path / "pixel.gds"
    path.write_bytes(bytes(noise.randrange(256) for _ in range(2048)))
    code, _, output = run(capsys, path)
    assert code == 1
    assert "pixel error:" in output


def test_truncated_file(tmp_path, capsys):
    path = write_gds(tmp_path, beside(METAL[1], 0.5, 5, 0.3))
    path.write_bytes(path.read_bytes()[:100])
    code, _, output = run(capsys, path)
    assert code == 1
    assert "pixel error:" in output


def test_file_without_the_cell(tmp_path, capsys):
    code, _, output = run(capsys, write_gds(tmp_path, [], cell_name="sampler"))
    assert code == 1
    assert "pixel error:" in output and "no top cell pixel" in output


def test_file_not_gds(tmp_path, capsys):
    layout = db.Layout()
    cell = layout.create_cell("pixel")
    for (number, datatype), box in STRIP + BASE:
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
    path = tmp_path / "pixel.gds"
    options = db.SaveLayoutOptions()
    options.format = "OASIS"
    layout.write(str(path), options)
    code, _, output = run(capsys, path)
    assert code == 1
    assert "is not a GDS file" in output


def test_cell_without_active(tmp_path, capsys):
    code, _, output = run(capsys, write_gds(tmp_path, [(METAL[1], (0, 0, 1, 1))], base=False))
    assert code == 1
    assert "no shapes on Activ.drawing" in output


def test_command_line(tmp_path):
    good = write_gds(tmp_path, [], name="sink")
    bad = write_gds(tmp_path, beside(METAL[2], 0.5, 5, 0.2), name="sampler")
    passed = subprocess.run([sys.executable, str(SCRIPT), str(good)], capture_output=True, text=True)
    failed = subprocess.run([sys.executable, str(SCRIPT), str(good), str(bad)], capture_output=True, text=True)
    assert passed.returncode == 0 and passed.stdout.splitlines()[-1] == "kit_rules pass"
    assert failed.returncode == 1 and failed.stdout.splitlines()[-1] == "kit_rules FAIL: sampler M2.e"


def test_kit_files_missing(tmp_path):
    good = write_gds(tmp_path, [], name="sink")
    environment = {"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path)}
    result = subprocess.run([sys.executable, str(SCRIPT), str(good)], capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 1
    assert result.stdout.startswith("kit_rules FAIL: no KLayout technology file")


def test_kit_does_not_follow_pdk(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    code, results, _ = run(capsys, write_gds(tmp_path, [], name="sink"))
    assert code == 0
    assert figure(results, "LU.b", cell="sink") == pytest.approx(2, abs=0.003)
