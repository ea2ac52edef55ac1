"""Run the kit's OpenROAD flow on the trim search and judge the routed block."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
WORK_HOME = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "trim_search"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = "2"

# A slack this large means that no path was timed at all.
UNTIMED_NS = 1e6

# The kit's global density and coverage rules hold for the chip after its fill, not for a block.
DENSITY_RULE = re.compile(r"^(AFil\.g|GFil\.g|M\d\.j/k|M\dFil\.h/k|TM\d\.c/d)")


class ReportError(Exception):
    pass


def require(path):
    if not Path(path).is_file():
        raise ReportError(f"missing {path}")


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def judged(text, key, name):
    """The one value of a 'key N' line in a judge log."""
    found = re.findall(rf"^{key} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"{name}: expected one line '{key} N', found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise ReportError(f"{name}: unparsed value '{found[0]}' for {key}") from None


def parse_judge(text, name="judge log"):
    """Setup and hold slack in ns from one corner's judge log."""
    values = []
    for key in ("judged_setup_slack_ns", "judged_hold_slack_ns"):
        value = judged(text, key, name)
        if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
            raise ReportError(f"{name}: {key} is {value}, so no path was timed")
        values.append(value)
    return tuple(values)


def parse_block_size(text, name="judge log"):
    """The routed block's width and height in um, from the die of the final database in a judge log."""
    values = []
    for key in ("judged_block_width_um", "judged_block_height_um"):
        value = judged(text, key, name)
        if not math.isfinite(value) or value <= 0:
            raise ReportError(f"{name}: {key} is {value}")
        values.append(value)
    return tuple(values)


def worst_over_corners(slacks):
    """Worst setup and worst hold over a mapping of corner to (setup, hold)."""
    if not slacks:
        raise ReportError("no corner judged")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def parse_route(log_text, drc_text):
    """Detailed-routing DRC violations and antenna nets after routing."""
    final = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not final:
        raise ReportError("route log: no final violation count (DRT-0199)")
    violations = int(final[-1])
    markers = len(re.findall(r"^violation type:", drc_text, re.M))
    if markers != violations:
        raise ReportError(f"route DRC report lists {markers} violations, its log {violations}")

    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log_text)
    if not antenna:
        raise ReportError("route log: no antenna check after routing (ANT-0002)")
    return violations, int(antenna[-1])


def parse_klayout_drc(text):
    """KLayout results of the kit's minimal deck, as (counted, density results left out)."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"KLayout DRC database unreadable: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError("KLayout DRC database has no items section")
    counted = 0
    density = 0
    for item in items.findall("item"):
        category = item.findtext("category")
        if category is None:
            raise ReportError("KLayout DRC item without a category")
        if DENSITY_RULE.match(category.strip("'")):
            density += 1
        else:
            counted += 1
    return counted, density


def parse_block_area(text):
    """The routed block's area in um2 from the flow's final metrics."""
    try:
        area = float(json.loads(text)["finish__design__die__area"])
    except (ValueError, KeyError, TypeError):
        raise ReportError("final metrics: no readable finish__design__die__area") from None
    if not math.isfinite(area) or area <= 0:
        raise ReportError(f"final metrics: die area {area}")
    return area


def run(command, log, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise ReportError(f"{' '.join(command[:2])} failed (exit {result.returncode}), see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise ReportError("FLOW_HOME does not name OpenROAD-flow-scripts")
    for tool in ("openroad", "yosys", "klayout", "make"):
        if shutil.which(tool) is None:
            raise ReportError(f"{tool} not found")

    # every run starts from an empty work folder
    shutil.rmtree(WORK_HOME, ignore_errors=True)
    WORK_HOME.mkdir(parents=True)
    env = dict(os.environ)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"WORK_HOME={WORK_HOME}", f"NUM_CORES={CORES}"]
    run(make, WORK_HOME / "flow.log", env)
    run(make + ["drc"], WORK_HOME / "drc.log", env)

    results = WORK_HOME / "results" / PLATFORM / DESIGN / "base"
    reports = WORK_HOME / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK_HOME / "logs" / PLATFORM / DESIGN / "base"

    # each corner with its own library alone
    slacks = {}
    for corner, library in CORNER_LIBS.items():
        judge_env = dict(env)
        judge_env.update({
            "JUDGE_LIB": str(Path(flow_home, "platforms", PLATFORM, "lib", library)),
            "JUDGE_ODB": str(results / "6_final.odb"),
            "JUDGE_SDC": str(FLOW_DIR / "trim_search.sdc"),
            "JUDGE_SPEF": str(results / "6_final.spef"),
        })
        for key in ("JUDGE_LIB", "JUDGE_ODB", "JUDGE_SPEF"):
            require(judge_env[key])
        log = WORK_HOME / f"judge_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", CORES, "-exit",
             str(FLOW_DIR / "judge.tcl")], log, judge_env)
        slacks[corner] = parse_judge(read_report(log), log.name)
        size = parse_block_size(read_report(log), log.name)
        print(f"corner {corner}: setup {slacks[corner][0]:.4f} ns, hold {slacks[corner][1]:.4f} ns")
    setup, hold = worst_over_corners(slacks)

    # Counted: the detailed router's DRC violations after its last iteration, the nets that
    # break the antenna rule after routing, and the KLayout results of the kit's minimal deck
    # on the final GDS except its global density and coverage rules.
    route, antenna = parse_route(read_report(logs / "5_2_route.log"),
                                 read_report(reports / "5_route_drc.rpt"))
    klayout, density = parse_klayout_drc(read_report(reports / "6_drc.lyrdb"))
    print(f"routing DRC {route}, antenna nets {antenna}, KLayout {klayout} "
          f"(and {density} chip density results not counted)")

    area = parse_block_area(read_report(logs / "6_report.json"))
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {route + antenna + klayout}")
    print(f"block_area_um2 = {area:.1f}")
    print(f"block_width_um = {size[0]:.3f}")
    print(f"block_height_um = {size[1]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
