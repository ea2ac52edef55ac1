import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import column_post as post  # noqa: E402
import column_timing as t  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

TAU = 80e-9
GAIN = 0.8
KNEE = 0.8
RESET_PD = 2.0
OFFSET = 1.0


def held_line(pd):
    """Line level for a photodiode level: gain 0.8 down to a knee 0.8 V below reset, half that gain beyond."""
    drop = RESET_PD - pd
    if drop <= KNEE:
        return 1.2 - GAIN * drop
    return 1.2 - GAIN * KNEE - GAIN / 2 * (drop - KNEE)


TRIM_SINK = 1.96e-6
BIAS_SUPPLY = 5e-6
BUFFER_SUPPLY = 13e-6


def sink_of_exposure(millivolts, bias):
    """Sink current in a read, rising 0.1 nA for each millivolt of exposure."""
    return bias + 0.1e-9 * (millivolts or 0)


def synthetic(tau_of_row=lambda index: TAU, bias=2e-6, code=19, stored_code=19, stored_bias=2.01e-6,
              trim_path=True):
    """Waveforms of an ideal column with a known readout, transfer, trim and power."""
    time = np.arange(0.0, t.STOP + 1e-9, 5e-9)
    waves = {key: np.zeros_like(time) for key in post.SIGNALS}
    waves["time"] = time
    waves["vdd"][:] = 3.3
    waves["vdd_core"][:] = 1.2
    waves["i_vdd"][:] = 10e-6
    waves["i_bias"][:] = BIAS_SUPPLY
    waves["i_buffer"][:] = BUFFER_SUPPLY
    waves["i_core"][:] = 1e-6
    # trim periods, line held by the cascode
    trimming = (time >= t.TRIM_CLOCK_FIRST) & (time < t.TRIM_END)
    if trim_path:
        waves["trim_mode"][trimming] = 1.2
    waves["sink"][trimming] = TRIM_SINK
    waves["col"][trimming] = 1.1
    starts = [start for start, _, _ in t.read_rows()] + [t.STORED_READ]
    for bit in range(5):
        waves[f"code{bit}"] = np.where(time < t.POWER_DOWN, 1.2 * ((code >> bit) & 1), 1.2 * ((stored_code >> bit) & 1))
    pd_level = RESET_PD
    for index, start in enumerate(starts):
        made = t.read_rows()[index][2] if index < len(t.read_rows()) else 0
        in_row = (time >= start) & (time < start + t.ROW)
        local = time - start
        for key, rise, fall in (("sel", t.SEL_RISE, t.SEL_FALL), ("shs", t.SHS_RISE, t.SHS_FALL),
                                ("shr", t.SHR_RISE, t.SHR_FALL)):
            waves[key][in_row & (local >= rise + 2e-9) & (local < fall)] = 3.3
        # line charges from ground towards the level of the photodiode at the start of the row
        target = held_line(pd_level)
        charging = in_row & (local >= 2e-9) & (local < t.RST_RISE)
        waves["col"][charging] = target * (1 - np.exp(-(local[charging] - 2e-9) / tau_of_row(index)))
        reset_line = held_line(RESET_PD)
        waves["col"][in_row & (local >= t.RST_RISE) & (local < t.SEL_FALL)] = reset_line
        waves["vbias"][in_row] = 0.7
        held_signal = target * (1 - math.exp(-(t.SHS_FALL - 2e-9) / tau_of_row(index))) + OFFSET
        waves["out_signal"][in_row & (local >= t.SHS_FALL)] = held_signal
        waves["out_reset"][in_row & (local >= t.SHR_FALL)] = reset_line + OFFSET
        waves["out_reset"][in_row & (local < t.SHR_FALL)] = reset_line + OFFSET
        waves["out_signal"][in_row & (local < t.SHS_FALL)] = held_signal
        # photodiode: reset, then exposure ramp
        before_reset = in_row & (local < t.RST_FALL)
        waves["pd"][before_reset] = pd_level
        after = in_row & (local >= t.RST_FALL)
        drop = made * 1e-3
        ramp = np.clip((local[after] - t.EXPOSE_START) / (t.EXPOSE_END - t.EXPOSE_START), 0, 1)
        waves["pd"][after] = RESET_PD - drop * ramp
        pd_level = RESET_PD - drop
        exposure = t.read_rows()[index][1] if index < len(t.read_rows()) else None
        current = sink_of_exposure(exposure, bias) if start != t.STORED_READ else stored_bias
        waves["sink"][in_row & (local < t.SEL_FALL)] = current
    waves["pd"][time >= starts[-1] + t.ROW] = pd_level
    return waves


def write_dat(path, waves):
    names = ["time"] + [post.SIGNALS[key] for key in post.SIGNALS]
    columns = [waves["time"]] + [waves[key] for key in post.SIGNALS]
    body = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, body, fmt="%.9e")


def expected_readout(step):
    return TAU * math.log(step / post.SETTLE_BAND)


@pytest.fixture(scope="module")
def figures():
    return post.measure(synthetic())


def test_readout_of_known_exponential(figures):
    largest = held_line(RESET_PD)
    assert figures["readout_us"] == pytest.approx(expected_readout(largest) / t.US, rel=0.02)


def test_gain_and_swing_of_known_knee(figures):
    # incremental gain 0.8 below an 800 mV drop and 0.4 above; the segments around the knee
    # (midpoints 675 and 800 mV, slopes 0.8 and 0.6) put the 90% point at 725 mV
    assert figures["gain"] == pytest.approx(GAIN, rel=0.01)
    assert figures["swing_v"] == pytest.approx(GAIN * 0.725, rel=0.01)
    assert figures["swing_knee_reached"] == 1


def test_bias_power_and_code(figures):
    assert figures["bias_ua"] == pytest.approx(2.0, rel=1e-3)
    assert figures["power_uw"] == pytest.approx(3.3 * (10 + 5 + 13) + 1.2 * 1, rel=1e-3)
    assert figures["bias_supply_ua"] == pytest.approx(5.0, rel=1e-3)
    assert figures["buffer_ua"] == pytest.approx(6.5, rel=1e-3)
    assert figures["code"] == 19
    assert figures["stored_code"] == 19
    assert figures["stored_bias_ua"] == pytest.approx(2.01, rel=1e-3)
    assert figures["idle_na"] == pytest.approx(0.0, abs=1e-6)


def test_sink_across_the_swing(figures):
    # 600 mV is the brightest exposure below the 0.58 V knee of the synthetic transfer
    assert figures["bias_mid_ua"] == pytest.approx(2.02, rel=1e-4)
    assert figures["bias_bright_ua"] == pytest.approx(2.06, rel=1e-4)
    assert figures["line_mid_v"] == pytest.approx(held_line(RESET_PD - 0.2), rel=1e-3)


def test_trim_current_and_its_difference_from_the_read(figures):
    assert figures["trim_ua"] == pytest.approx(1.96, rel=1e-4)
    assert figures["trim_read_pct"] == pytest.approx(100 * (2.02 / 1.96 - 1), rel=1e-3)
    assert figures["line_trim_v"] == pytest.approx(1.1, rel=1e-6)


def test_trim_read_difference_changes_sign():
    high_trim = post.measure(synthetic(bias=1.9e-6))
    assert high_trim["trim_read_pct"] == pytest.approx(100 * (1.92 / 1.96 - 1), rel=1e-3)


def test_trim_without_its_path_fails():
    with pytest.raises(post.MeasureError):
        post.measure(synthetic(trim_path=False))


def test_no_lag_in_ideal_pixel(figures):
    assert figures["lag_pct"] == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("slow_row", [1, len(t.read_rows()) - 1])
def test_worst_readout_taken_in_either_order(slow_row):
    slow = post.measure(synthetic(tau_of_row=lambda index: 2 * TAU if index == slow_row else TAU))
    row_start, exposure, _ = t.read_rows()[slow_row]
    step = held_line(RESET_PD - (exposure or 0) * 1e-3)
    assert slow["readout_us"] == pytest.approx(max(2 * expected_readout(step),
                                                   expected_readout(held_line(RESET_PD))) / t.US, rel=0.02)


def test_swapped_outputs_give_negative_gain():
    waves = synthetic()
    waves["out_signal"], waves["out_reset"] = waves["out_reset"], waves["out_signal"]
    assert post.measure(waves)["gain"] == pytest.approx(-GAIN, rel=0.01)


def test_inverted_select_has_no_rising_edge():
    waves = synthetic()
    waves["sel"] = 3.3 - waves["sel"]
    with pytest.raises(post.MeasureError):
        post.measure(waves)


def test_last_outside_both_orders():
    time = np.linspace(0, 1, 1001)
    rising = {"time": time, "x": np.where(time < 0.3, 0.0, 1.0)}
    late = {"time": time, "x": np.where(time < 0.7, 0.0, 1.0)}
    assert post.last_outside(rising, "x", 0.0, 1.0, 0.1) == pytest.approx(0.3, abs=2e-3)
    assert post.last_outside(late, "x", 0.0, 1.0, 0.1) == pytest.approx(0.7, abs=2e-3)


def test_gain_and_swing_never_compressed():
    points = [(0.0, 0.0, 0), (0.2, 0.16, 200), (0.4, 0.32, 400)]
    gain, swing, reached = post.gain_and_swing(points)
    assert gain == pytest.approx(0.8)
    assert swing == pytest.approx(0.32)
    assert not reached


def test_dat_round_trip(tmp_path):
    write_dat(tmp_path / "column.dat", synthetic())
    assert post.main(["column_post", str(tmp_path)]) == 0


def test_missing_file_fails(tmp_path):
    assert post.main(["column_post", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "column.dat").write_text((CASES / "column_garbled.dat").read_text())
    assert post.main(["column_post", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    (tmp_path / "column.dat").write_text((CASES / "column_missing_column.dat").read_text())
    assert post.main(["column_post", str(tmp_path)]) == 1


def test_committed_stimulus_is_current(tmp_path):
    import gen_column_stimulus as generator
    target = tmp_path / "column_stimulus.inc"
    generator.main(["gen_column_stimulus", str(target)])
    committed = Path(__file__).resolve().parents[1] / "benches" / "column_stimulus.inc"
    assert target.read_text() == committed.read_text()


def test_stimulus_refuses_overlapping_pulses():
    import gen_column_stimulus as generator
    with pytest.raises(ValueError):
        generator.pulses([(1e-6, 3e-6), (2e-6, 4e-6)])


def test_deck_runs_to_the_end_of_the_timeline():
    benches = Path(__file__).resolve().parents[1] / "benches"
    assert "tran 20n $&stop " in (benches / "column.sp").read_text()
    assert f".csparam stop = {t.STOP:.9g}" in (benches / "column_stimulus.inc").read_text().splitlines()
