#!/usr/bin/env python3
"""Runs the trim search's logic bench and reset test in Icarus and prints their figures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/trim_search.sv", "model/trim_path.sv"]
RUNS = [
    # (name, testbench, figure)
    ("trim_search_tb", "tb/trim_search_tb.sv", "failures"),
    ("trim_search_reset_tb", "tb/trim_search_reset_tb.sv", "unknown_outputs"),
]
COMPILE_MINUTES = 2
RUN_MINUTES = 10


class BenchError(Exception):
    pass


def parse_count(text, figure):
    """The count printed as 'figure = N', which must stand exactly once and be a whole number."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(figure)]
    lines = [line for line in lines if re.match(rf"{re.escape(figure)}\s*=", line)]
    if not lines:
        raise BenchError(f"no '{figure} = N' line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{figure} =' lines")
    found = re.fullmatch(rf"{re.escape(figure)}\s*=\s*(\d+)", lines[0])
    if not found:
        raise BenchError(f"unparsed line: {lines[0]!r}")
    return int(found.group(1))


def misses(text):
    """The lines that name a failed case or an unknown output, and the bench's notes."""
    return [line for line in text.splitlines() if line.startswith(("miss:", "note:"))]


def run(command, log, minutes):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} ran past {minutes} minutes") from error
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    figures = {}
    for name, bench, figure in RUNS:
        sources = [str(root / path) for path in RTL + [bench]]
        for source in sources:
            if not Path(source).is_file():
                raise BenchError(f"{source}: no such file")
        image = folder / f"{name}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + sources, folder / f"{name}.compile.log",
            COMPILE_MINUTES)
        output = run(["vvp", "-n", str(image)], folder / f"{name}.log", RUN_MINUTES)
        for line in misses(output):
            print(line)
        figures[figure] = parse_count(output, figure)
        summary = [line for line in output.splitlines() if line.startswith(("logic bench:", "reset test:"))]
        for line in summary:
            print(line)

    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
