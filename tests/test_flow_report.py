import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import run_flow as flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return flow.read_report(CASES / name)


# judge logs of one routed block, slow and fast library
def test_judge_known_answer():
    assert flow.parse_judge(case("flow_judge_slow.log")) == (1759.2646, 0.4264)
    assert flow.parse_judge(case("flow_judge_fast.log")) == (1759.6924, 0.1783)


# setup is worst at slow and hold at fast, so each figure must come from its own corner
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners(order):
    slacks = {corner: flow.parse_judge(case(f"flow_judge_{corner}.log")) for corner in order}
    assert list(slacks) == list(order)
    assert flow.worst_over_corners(slacks) == (1759.2646, 0.1783)


def test_no_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_over_corners({})


@pytest.mark.parametrize("name", ["flow_judge_garbled.log", "flow_judge_cut.log", "flow_judge_untimed.log"])
def test_bad_judge_log_fails(name):
    with pytest.raises(flow.ReportError):
        flow.parse_judge(case(name))


def test_missing_report_fails():
    with pytest.raises(flow.ReportError):
        flow.read_report(CASES / "flow_judge_typical.log")


# the router's report after its second iteration, and an antenna net added to its log
def test_route_known_answer():
    assert flow.parse_route(case("flow_route.log"), case("flow_route_drc.rpt")) == (18, 1)


def test_route_report_and_log_disagree():
    with pytest.raises(flow.ReportError):
        flow.parse_route(case("flow_route.log"), case("flow_route_drc_short.rpt"))


def test_route_log_without_count_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_route(case("flow_route_no_count.log"), case("flow_route_drc.rpt"))


def test_route_log_without_antenna_check_fails():
    log = "\n".join(line for line in case("flow_route.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(flow.ReportError):
        flow.parse_route(log, case("flow_route_drc.rpt"))


# two rule results among four density results
def test_klayout_known_answer():
    assert flow.parse_klayout_drc(case("flow_drc.lyrdb")) == (2, 4)


def test_klayout_garbled_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_klayout_drc(case("flow_drc_garbled.lyrdb"))


# the final metrics hold the die, core and cell areas; the block is the die
def test_block_area_known_answer():
    assert flow.parse_block_area(case("flow_report.json")) == 12655.1


@pytest.mark.parametrize("text", ['{"finish__design__die__area": "n/a"}', '{"finish__design__die__area": 0}',
                                  '{"finish__design__core__area": 5806.08}'])
def test_bad_block_area_fails(text):
    with pytest.raises(flow.ReportError):
        flow.parse_block_area(text)


def test_cut_metrics_fail():
    with pytest.raises(flow.ReportError):
        flow.parse_block_area(case("flow_report_cut.json"))


# the slow judge log of the block at 13 rows, which also reads the final database's die
def test_block_size_known_answer():
    assert flow.parse_block_size(case("flow_judge_strip.log")) == (78.0, 85.54)
    assert flow.parse_judge(case("flow_judge_strip.log")) == (1759.2686, 0.4314)


# a judge log from before the die was read
def test_missing_block_size_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_block_size(case("flow_judge_slow.log"))


@pytest.mark.parametrize("old, new", [("78.000", "78.0.0"), ("85.540", "nan"), ("78.000", "0.000"),
                                      ("judged_block_width_um 78.000\n", "")])
def test_bad_block_size_fails(old, new):
    text = case("flow_judge_strip.log").replace(old, new)
    with pytest.raises(flow.ReportError):
        flow.parse_block_size(text)
