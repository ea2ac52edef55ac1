import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import fit, runner  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LEVELS = np.arange(0.0, 2.51, 0.1)
TIMING = {"shs_fall": 1.0e-6, "rst_rise": 1.1e-6, "shr_rise": 1.2e-6, "shr_fall": 1.4e-6, "sel_fall": 1.5e-6}
UT = 0.025

# a follower that is off, a constant 1 uA sink and a 2 pF line, unless a test says otherwise
BASE = {"specific": 1e-6, "vt0": 1.0, "slope": 1.0, "resistance": 0.0, "ut": UT, "sink_specific": 1e-6,
        "sink_vt0": 0.5, "sink_slope": 1.5, "vbias": 0.6, "gate_tau": 50e-9, "vdd": 3.3, "line_start": 1.0,
        "step_ns": 0.1}


def tables(sink=1e-6, capacitance=2e-12, coupling=0.0, bootstrap=0.0):
    return {"sink": (LEVELS, np.full_like(LEVELS, sink)), "capacitance": (LEVELS, np.full_like(LEVELS, capacitance)),
            "coupling": (LEVELS, np.full_like(LEVELS, coupling)), "bootstrap": (LEVELS, bootstrap * LEVELS),
            "signal": (LEVELS, LEVELS + 0.8), "reset": (LEVELS, 2 * LEVELS)}


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    return runner.compile_model(tmp_path_factory.mktemp("column_read"))


def run(binary, folder, vg=0.0, **changes):
    table_changes = {key: changes.pop(key) for key in ("sink", "capacitance", "coupling", "bootstrap") if key in changes}
    parameters = Path(folder) / "model.par"
    runner.write_parameters(parameters, dict(BASE, **changes), tables(**table_changes))
    return runner.run_row(binary, parameters, folder, "row", vg, vg, TIMING)


def tail_constant(wave, settled, start=3, stop=8, tau_guess=50e-9):
    pick = (wave["time"] > start * tau_guess) & (wave["time"] < stop * tau_guess)
    slope = np.polyfit(wave["time"][pick], np.log(np.abs(wave["line"][pick] - settled)), 1)[0]
    return -1 / slope


def test_fixed_current_discharges_the_line_at_i_over_c(binary, tmp_path):
    _, wave = run(binary, tmp_path)
    pick = (wave["time"] > 100e-9) & (wave["time"] < 900e-9)
    slope = np.polyfit(wave["time"][pick], wave["line"][pick], 1)[0]
    assert slope == pytest.approx(-1e-6 / 2e-12, rel=1e-3)


def test_ekv_current_at_a_known_point(binary, tmp_path):
    # VP = (2.0 - 0.5)/1.25 = 1.2 V, 4 UT above the line at 1.0 V
    _, wave = run(binary, tmp_path, vg=2.0, vt0=0.5, slope=1.25)
    assert wave["time"][0] == 0.0
    assert wave["follower"][0] == pytest.approx(1e-6 * math.log(1 + math.exp(4)) ** 2, rel=1e-5)


def test_ekv_current_through_the_select_resistance(binary, tmp_path):
    _, wave = run(binary, tmp_path, vg=2.0, vt0=0.5, slope=1.25, resistance=10e3)
    low, high = 1.0, 1.2
    for _ in range(100):
        source = (low + high) / 2
        if source - 1.0 - 10e3 * fit.ekv_current(2.0, source, 1e-6, 0.5, 1.25, UT) < 0:
            low = source
        else:
            high = source
    expected = fit.ekv_current(2.0, source, 1e-6, 0.5, 1.25, UT)
    assert wave["follower"][0] == pytest.approx(expected, rel=1e-5)
    assert wave["follower"][0] < 0.7 * 1e-6 * math.log(1 + math.exp(4)) ** 2


def weak_inversion(resistance=0.0, bootstrap=0.0):
    """A follower deep in weak inversion at 1 uA, started 10 mV below its settled line."""
    specific, vg, vt0, slope = 1.0, 2.0, 0.5, 1.25
    settled = float(fit.follower_line_level(vg, 1e-6, specific, vt0, slope, resistance, UT))
    changes = {"specific": specific, "vt0": vt0, "slope": slope, "resistance": resistance,
               "line_start": settled - 0.01, "bootstrap": bootstrap}
    return vg, settled, changes


def test_weak_inversion_tail_is_c_ut_over_ib(binary, tmp_path):
    # bulk at ground and gate held, so gms = If / UT: tau = C UT / Ib = 50 ns
    vg, settled, changes = weak_inversion()
    values, wave = run(binary, tmp_path, vg=vg, **changes)
    assert tail_constant(wave, settled) == pytest.approx(2e-12 * UT / 1e-6, rel=0.01)
    assert values["line_signal_v"] == pytest.approx(settled, abs=1e-5)


def test_select_resistance_adds_to_the_tail(binary, tmp_path):
    # tau = C (UT / Ib + R) = 2 pF (25 + 20) kohm
    vg, settled, changes = weak_inversion(resistance=20e3)
    _, wave = run(binary, tmp_path, vg=vg, **changes)
    assert tail_constant(wave, settled, tau_guess=90e-9) == pytest.approx(2e-12 * (UT / 1e-6 + 20e3), rel=0.01)


def test_photodiode_bootstrap_slows_the_tail(binary, tmp_path):
    # the gate follows the line by b = 0.25, so gms falls by 1 - b/n = 0.8
    vg, settled, changes = weak_inversion(bootstrap=0.25)
    values, wave = run(binary, tmp_path, vg=vg, **changes)
    assert tail_constant(wave, settled, tau_guess=62.5e-9) == pytest.approx(2e-12 * UT / 1e-6 / 0.8, rel=0.01)
    assert values["line_signal_v"] == pytest.approx(settled, abs=1e-5)


def test_line_settles_where_the_follower_carries_the_sink_current(binary, tmp_path):
    # a swapped sign in C dv/dt = If - Ib runs the line away from this level
    values, _ = run(binary, tmp_path, vg=2.4, specific=3e-6, vt0=0.6, slope=1.2, resistance=2000.0, line_start=0.0,
                    sink=2e-6)
    expected = fit.follower_line_level(2.4, 2e-6, 3e-6, 0.6, 1.2, 2000.0, UT)
    assert values["line_signal_v"] == pytest.approx(expected, abs=1e-4)


def test_sink_gate_follows_the_line_by_its_coupling(binary, tmp_path):
    # no relaxation: the gate moves k dv, and the sink current by the sink's EKV law
    _, wave = run(binary, tmp_path, coupling=0.05, gate_tau=1.0)
    change = 0.05 * (wave["line"] - 1.0)
    expected = 1e-6 * fit.ekv_current(0.6 + change, 0.0, 1e-6, 0.5, 1.5, UT) / fit.ekv_current(0.6, 0.0, 1e-6, 0.5, 1.5, UT)
    pick = wave["time"] > 100e-9
    assert wave["sink"][pick] == pytest.approx(expected[pick], rel=1e-3)
    assert wave["sink"][pick][-1] < 0.8e-6


def test_held_outputs_and_energy(binary, tmp_path):
    # the follower's charge over the row is C (v_end - v_start) + Ib T
    values, _ = run(binary, tmp_path, vg=2.4, specific=3e-6, vt0=0.6, slope=1.2, line_start=0.0, sink=2e-6)
    assert values["held_signal_v"] == pytest.approx(values["line_signal_v"] + 0.8, abs=1e-9)
    assert values["held_reset_v"] == pytest.approx(2 * values["line_signal_v"], abs=2e-6)
    charge = 2e-12 * values["line_signal_v"] + 2e-6 * TIMING["sel_fall"]
    assert values["row_energy_j"] == pytest.approx(3.3 * charge, rel=2e-3)


@pytest.mark.parametrize("name", ["model_params_garbled.par", "model_params_unknown.par", "model_params_absent.par"])
def test_garbled_or_missing_parameters_fail(binary, tmp_path, name):
    with pytest.raises(fit.SimulationError):
        runner.run_row(binary, CASES / name, tmp_path, "row", 2.0, 2.0, TIMING)


def test_parameters_must_be_complete(tmp_path):
    incomplete = dict(BASE)
    del incomplete["gate_tau"]
    with pytest.raises(fit.SimulationError):
        runner.write_parameters(tmp_path / "model.par", incomplete, tables())
