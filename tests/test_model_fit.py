import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import fit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UT = fit.thermal_voltage(27)
FOLLOWER = {"specific": 3e-6, "vt0": 0.6, "slope": 1.2, "resistance": 2000.0}


def follower_sweep(parameters=FOLLOWER, gates=np.arange(2.2, 2.61, 0.05), currents=np.logspace(-6.5, -4.4, 30)):
    """Points of an ideal follower through its select device: (gate, line, current)."""
    gate, current = np.meshgrid(gates, currents)
    gate, current = gate.ravel(), current.ravel()
    line = fit.follower_line_level(gate, current, parameters["specific"], parameters["vt0"], parameters["slope"],
                                   parameters["resistance"], UT)
    return gate, line, current


# follower

def test_ekv_current_at_a_known_point():
    # VP = (2.0 - 0.5)/1.25 = 1.2 V, 4 UT above the source at UT = 25 mV
    current = fit.ekv_current(2.0, 1.0, 1e-6, 0.5, 1.25, 0.025)
    assert current == pytest.approx(1e-6 * math.log(1 + math.exp(4)) ** 2, rel=1e-12)
    assert current == pytest.approx(16.1455e-6, rel=1e-4)


def test_line_level_inverts_the_ekv_current():
    line = fit.follower_line_level(2.4, 2e-6, 3e-6, 0.6, 1.2, 2000.0, UT)
    source = line + 2e-6 * 2000.0
    assert fit.ekv_current(2.4, source, 3e-6, 0.6, 1.2, UT) == pytest.approx(2e-6, rel=1e-9)


def test_follower_fit_recovers_known_parameters():
    result = fit.fit_follower(*follower_sweep(), UT)
    assert result["specific"] == pytest.approx(3e-6, rel=0.01)
    assert result["vt0"] == pytest.approx(0.6, abs=2e-3)
    assert result["slope"] == pytest.approx(1.2, rel=0.002)
    assert result["resistance"] == pytest.approx(2000.0, rel=0.01)
    assert result["rms"] < 1e-5


def test_follower_fit_tells_twice_the_specific_current():
    doubled = dict(FOLLOWER, specific=6e-6)
    result = fit.fit_follower(*follower_sweep(doubled), UT)
    assert result["specific"] == pytest.approx(6e-6, rel=0.01)


def test_follower_fit_tells_a_swapped_select_drop():
    # the select device's drop added instead of taken away
    gate, line, current = follower_sweep()
    result = fit.fit_follower(gate, line + 2 * current * FOLLOWER["resistance"], current, UT)
    assert result["resistance"] == pytest.approx(-2000.0, rel=0.01)


def test_follower_fit_rejects_bad_points():
    gate, line, current = follower_sweep()
    with pytest.raises(fit.SimulationError):
        fit.fit_follower(gate, line, -current, UT)
    with pytest.raises(fit.SimulationError):
        fit.fit_follower(gate[:3], line[:3], current[:3], UT)
    with pytest.raises(fit.SimulationError):
        fit.fit_follower(np.full_like(gate, 2.4), line, current, UT)


def test_follower_window_needs_points():
    gate, line, current = follower_sweep()
    sweep = np.column_stack([line, gate, current])
    chosen = fit.follower_points(sweep, (2.3, 2.5), (1e-6, 10e-6))
    assert np.all(np.abs(chosen[0] - 2.4) <= 0.1 + 1e-9)
    assert np.all((chosen[2] >= 1e-6) & (chosen[2] <= 10e-6))
    with pytest.raises(fit.SimulationError):
        fit.follower_points(sweep, (4.9, 5.1), (1e-6, 10e-6))


# sink

def test_sink_gate_fit_recovers_known_parameters():
    gate = np.array([0.62, 0.68, 0.75, 0.84])
    current = fit.ekv_current(gate, 0.0, 0.6e-6, 0.55, 1.5, UT)
    result = fit.fit_sink_gate(gate, current, UT)
    assert result["slope"] == pytest.approx(1.5, rel=0.01)
    assert result["vt0"] == pytest.approx(0.55, abs=3e-3)
    assert result["specific"] == pytest.approx(0.6e-6, rel=0.03)


def test_sink_gate_fit_rejects_a_falling_law():
    gate = np.array([0.62, 0.68, 0.75, 0.84])
    current = fit.ekv_current(gate, 0.0, 0.6e-6, 0.55, 1.5, UT)
    with pytest.raises(fit.SimulationError):
        fit.fit_sink_gate(gate, current[::-1], UT)


def test_nearest_code_in_both_orders():
    currents = np.array([1.5, 1.8, 1.97, 2.04, 2.3]) * 1e-6
    assert fit.nearest_code(currents, 2e-6) == 2
    assert fit.nearest_code(currents[::-1], 2e-6) == 2
    assert fit.nearest_code(np.array([1.5, 2.5]), 2.0) == 0
    with pytest.raises(fit.SimulationError):
        fit.nearest_code([], 2e-6)


def test_code_bits_most_significant_first():
    assert fit.code_bits(12) == [0, 1, 1, 0, 0]
    assert fit.code_bits(1) == [0, 0, 0, 0, 1]


def sink_rows(vdd=3.3, sign=-1.0, order=(1e-6, 2e-6, 4e-6, 8e-6)):
    rows = []
    for key, nominal in zip(("00", "01", "10", "11"), order):
        for level in np.arange(0, 2.7, 0.05):
            current = nominal * min(1.0, level / 0.2)
            rows.append([level, vdd * int(key[0]), vdd * int(key[1]), sign * current, 0.6 + nominal * 1e4])
    return np.array(rows)


def test_sink_sweeps_split_the_ranges():
    sweeps = fit.sink_sweeps(sink_rows(), 3.3)
    assert np.interp(1.5, sweeps["10"]["level"], sweeps["10"]["current"]) == pytest.approx(4e-6)
    assert sweeps["11"]["gate"][0] == pytest.approx(0.68)


def test_sink_sweeps_catch_a_swapped_sign():
    with pytest.raises(fit.SimulationError):
        fit.sink_sweeps(sink_rows(sign=1.0), 3.3)


def test_sink_sweeps_catch_swapped_range_bits():
    with pytest.raises(fit.SimulationError):
        fit.sink_sweeps(sink_rows(order=(1e-6, 4e-6, 2e-6, 8e-6)), 3.3)


def test_sink_codes_catch_a_swapped_sign_and_a_short_sweep():
    rows = np.column_stack([np.arange(32), -np.linspace(1.5e-6, 2.9e-6, 32)])
    assert fit.sink_codes(rows)[12] == pytest.approx(1.5e-6 + 12 * 1.4e-6 / 31)
    with pytest.raises(fit.SimulationError):
        fit.sink_codes(np.column_stack([rows[:, 0], -rows[:, 1]]))
    with pytest.raises(fit.SimulationError):
        fit.sink_codes(rows[:31])


# line, small-signal

def line_rows(levels, capacitance, bootstrap, coupling, tau, frequencies=np.logspace(5, 7, 11)):
    rows = []
    for level in levels:
        for frequency in frequencies:
            s = 2j * np.pi * frequency
            current = -s * capacitance
            gate = coupling * s * tau / (1 + s * tau)
            rows.append([frequency, current.real, current.imag, gate.real, gate.imag, bootstrap, 0.0])
    return np.array(rows)


def test_line_response_known_answer():
    levels = np.array([0.0, 0.1, 0.2])
    response = fit.line_response(line_rows(levels, 3e-12, 0.16, 0.01, 60e-9), levels)
    assert response["capacitance"] == pytest.approx([3e-12] * 3, rel=1e-6)
    assert response["bootstrap"] == pytest.approx([0.16] * 3)
    gain, tau, residual = fit.gate_pole(response["omega"], response["gate"][1])
    assert gain == pytest.approx(0.01, rel=0.01)
    assert tau == pytest.approx(60e-9, rel=0.03)
    assert residual < 0.03


def test_gate_pole_tells_twice_the_time_constant():
    levels = np.array([0.0, 0.1])
    response = fit.line_response(line_rows(levels, 3e-12, 0.16, 0.01, 120e-9), levels)
    assert fit.gate_pole(response["omega"], response["gate"][0])[1] == pytest.approx(120e-9, rel=0.03)


def test_line_response_rejects_a_negative_capacitance():
    levels = np.array([0.0, 0.1])
    with pytest.raises(fit.SimulationError):
        fit.line_response(line_rows(levels, -3e-12, 0.16, 0.01, 60e-9), levels)
    with pytest.raises(fit.SimulationError):
        fit.line_response(line_rows(levels, 3e-12, 0.16, 0.01, 60e-9)[:-1], levels)


def test_cumulative_integral():
    assert fit.cumulative([0, 1, 2], [1, 1, 3]) == pytest.approx([0, 1, 3])


# readout

def settling_read(tau, step=1.0, rise=22e-6, end=25e-6, sign=-1.0, dt=1e-9):
    time = np.arange(21.8e-6, 25.2e-6, dt)
    sel = np.clip((time - rise) / 5e-9, 0, 1) * 3.3
    line = 1.5 + sign * step * np.exp(-np.clip(time - rise, 0, None) / tau)
    line[time < rise] = 1.5 + sign * step
    return time, sel, line


def test_readout_of_an_exponential():
    # from sel at half level (2.5 ns after the edge starts) to 1 V e^(-t/tau) = 0.25 mV
    tau = 50e-9
    expected = tau * math.log(1.0 / 0.25e-3) - 2.5e-9
    time, sel, line = settling_read(tau)
    assert fit.readout_time(time, sel, line, 25e-6, window_start=21.9e-6) == pytest.approx(expected, abs=2e-9)
    time, sel, line = settling_read(2 * tau)
    assert fit.readout_time(time, sel, line, 25e-6, window_start=21.9e-6) == pytest.approx(
        2 * tau * math.log(4000) - 2.5e-9, abs=2e-9)


def test_readout_falls_the_same_as_it_rises():
    tau = 50e-9
    rising = fit.readout_time(*settling_read(tau), 25e-6, window_start=21.9e-6)
    falling = fit.readout_time(*settling_read(tau, sign=1.0), 25e-6, window_start=21.9e-6)
    assert rising == pytest.approx(falling, abs=1e-12)


def test_readout_needs_a_select_edge():
    time, sel, line = settling_read(50e-9)
    with pytest.raises(fit.SimulationError):
        fit.readout_time(time, np.zeros_like(sel), line, 25e-6)
    with pytest.raises(fit.SimulationError):
        fit.readout_time(time, sel, line, 30e-6)


def test_error_sign_and_worst_in_both_orders():
    assert fit.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert fit.error_pct(0.9, 1.0) == pytest.approx(-10.0)
    errors = [3.0, -12.0, 5.0, 8.0]
    assert fit.worst_error(errors) == 12.0
    assert fit.worst_error(errors[::-1]) == 12.0
    with pytest.raises(fit.SimulationError):
        fit.error_pct(1.0, 0.0)


# simulator output

def test_figures_read_and_refuse():
    assert fit.figures("readout_us = 0.4536\nswing_mv = 1480.2\n", ["readout_us", "swing_mv"]) == {
        "readout_us": 0.4536, "swing_mv": 1480.2}
    with pytest.raises(fit.SimulationError):
        fit.figures((CASES / "model_read_missing.log").read_text(), ["readout_us", "swing_mv"])
    with pytest.raises(fit.SimulationError):
        fit.figures((CASES / "model_read_garbled.log").read_text(), ["readout_us", "swing_mv"])
    with pytest.raises(fit.SimulationError):
        fit.figures("readout_us = 0.4\nreadout_us = 0.5\n", ["readout_us"])
    with pytest.raises(fit.SimulationError):
        fit.figures("readout_us = nan\n", ["readout_us"])


@pytest.mark.parametrize("name", ["model_follower_garbled.txt", "model_follower_short_row.txt", "model_absent.txt"])
def test_tables_refuse_garbled_or_missing_output(name):
    with pytest.raises(fit.SimulationError):
        fit.table(CASES / name, 3)


def test_line_rows_refuse_garbled_output():
    with pytest.raises(fit.SimulationError):
        fit.table(CASES / "model_line_garbled.txt", 7)


# records

def test_linear_swing_of_a_known_transfer():
    # gain 0.8 up to a knee at 0.8 V of drop, 0.4 beyond: 10% down just past the knee
    drops = np.arange(0.0, 1.21, 0.05)
    differential = np.where(drops <= 0.8, 0.8 * drops, 0.64 + 0.4 * (drops - 0.8))
    swing, gain, reached = fit.linear_swing(drops, differential)
    assert gain == pytest.approx(0.8)
    assert swing == pytest.approx(0.64)
    assert reached
    assert fit.linear_swing(drops, 0.8 * drops) == (pytest.approx(0.8 * 1.2), pytest.approx(0.8), False)


def test_linear_swing_refuses_an_inverted_transfer():
    drops = np.arange(0.0, 1.21, 0.05)
    with pytest.raises(fit.SimulationError):
        fit.linear_swing(drops, -0.8 * drops)


def test_csv_tables_refuse_a_wrong_header_or_garbled_rows(tmp_path):
    good = tmp_path / "good.csv"
    good.write_text("drop_mv,differential_v\n0,0\n50,0.04\n")
    assert fit.table_csv(good, ["drop_mv", "differential_v"])["differential_v"][1] == pytest.approx(0.04)
    with pytest.raises(fit.SimulationError):
        fit.table_csv(good, ["drop_mv", "held_signal_v"])
    with pytest.raises(fit.SimulationError):
        fit.table_csv(CASES / "model_transfer_garbled.csv", ["drop_mv", "differential_v"])
    with pytest.raises(fit.SimulationError):
        fit.table_csv(tmp_path / "absent.csv", ["drop_mv", "differential_v"])
