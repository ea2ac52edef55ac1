import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic_bench as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


# parsing

def test_known_counts():
    assert bench.parse_count(text("logic_known.log"), "failures") == 3
    assert bench.parse_count(text("logic_reset_known.log"), "unknown_outputs") == 2


def test_misses_and_notes_passed_on():
    lines = bench.misses(text("logic_known.log"))
    assert len([line for line in lines if line.startswith("miss:")]) == 3
    assert len([line for line in lines if line.startswith("note:")]) == 1


def test_missing_line_fails():
    with pytest.raises(bench.BenchError, match="no 'failures = N' line"):
        bench.parse_count(text("logic_missing.log"), "failures")


def test_other_figure_is_not_taken():
    with pytest.raises(bench.BenchError):
        bench.parse_count(text("logic_known.log"), "unknown_outputs")


def test_garbled_line_fails():
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.parse_count(text("logic_garbled.log"), "failures")


@pytest.mark.parametrize("line", ["failures = -1", "failures = 2.5", "failures =", "failures = none"])
def test_malformed_counts_fail(line):
    with pytest.raises(bench.BenchError):
        bench.parse_count(line + "\n", "failures")


def test_two_lines_fail():
    with pytest.raises(bench.BenchError, match="2 'failures =' lines"):
        bench.parse_count(text("logic_twice.log"), "failures")


# the runner on a project of stand-in benches

STAND_IN = """`timescale 1ns / 1ps
module {name};
  trim_search dut (.trim_clk(1'b0), .reset_n(1'b0), .trim_start(1'b0), .decision(1'b0),
      .code_select(1'b0), .code_in(5'd0), .code(), .trim_mode(), .strobe(), .check_high(), .trim_error());
  initial begin
{body}
    $finish;
  end
endmodule
"""


def project(tmp_path, bench_body, reset_body, rtl=None):
    """A copy of the logic and model, with testbenches that print what they are given."""
    for path in ("rtl/trim_search.sv", "model/trim_path.sv"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)
    if rtl is not None:
        shutil.copy(rtl, tmp_path / "rtl/trim_search.sv")
    (tmp_path / "tb").mkdir()
    (tmp_path / "tb/trim_search_tb.sv").write_text(STAND_IN.format(name="trim_search_tb", body=bench_body))
    (tmp_path / "tb/trim_search_reset_tb.sv").write_text(
        STAND_IN.format(name="trim_search_reset_tb", body=reset_body))
    return tmp_path


def run_bench(root):
    environment = dict(os.environ, SIGNOFF_DIR=str(root / "out"))
    return subprocess.run([sys.executable, str(ROOT / "benches/logic_bench.py")], cwd=root, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, timeout=120)


def test_runner_passes_counts_on(tmp_path):
    root = project(tmp_path, '    $display("miss: one");\n    $display("failures = 4");',
                   '    $display("unknown_outputs = 1");')
    result = run_bench(root)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "failures = 4" in lines
    assert "unknown_outputs = 1" in lines
    assert "miss: one" in lines


def test_runner_fails_on_compile_error(tmp_path):
    root = project(tmp_path, '    $display("failures = 0");', '    $display("unknown_outputs = 0");',
                   rtl=CASES / "logic_broken.sv")
    result = run_bench(root)
    assert result.returncode != 0
    assert "exited with" in result.stderr


def test_runner_fails_on_missing_line(tmp_path):
    root = project(tmp_path, '    $display("failures = 0");', '    $display("reset test: done");')
    result = run_bench(root)
    assert result.returncode != 0
    assert "no 'unknown_outputs = N' line" in result.stderr


def test_runner_fails_on_crash(tmp_path):
    root = project(tmp_path, '    $fatal(1, "stopped");', '    $display("unknown_outputs = 0");')
    result = run_bench(root)
    assert result.returncode != 0
