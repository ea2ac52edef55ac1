"""Area estimate of the blocks not yet drawn, from their device areas and the drawn cells' ratio.

python3 doc/area.py [DRAWN_AREAS]: DRAWN_AREAS is cell=um2,cell=um2 of the drawn cells (from signoff's
CELL.area_um2). Each block's device area is the sum of w l m of its MOS devices, capacitors and resistors;
the drawn cells' smallest and largest ratio of drawn area to device area give the others' range.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["pixel", "sink", "bias", "sampler", "comparator", "level_shift"]
# instances of each block in one column
COUNT = {"pixel": 1, "sink": 1, "bias": 1, "sampler": 1, "comparator": 1, "level_shift": 10}
DEVICE = re.compile(r"^x\S+\s.*?\b(sg13_hv_nmos|sg13_hv_pmos|sg13_lv_nmos|sg13_lv_pmos|cap_cmim|rppd)\b(.*)$")
PARAMETER = re.compile(r"\b(w|l|m|b)=([0-9.]+)(u?)")


class AreaError(Exception):
    pass


def device_area(path):
    """Sum of w l m over the devices of a subcircuit, in um2."""
    total = 0.0
    for line in Path(path).read_text().splitlines():
        match = DEVICE.match(line.split(";")[0].strip())
        if not match:
            continue
        values = {name: float(number) for name, number, _ in PARAMETER.findall(match.group(2))}
        if "w" not in values or "l" not in values:
            raise AreaError(f"{path}: no w or l in '{line.strip()}'")
        folds = values.get("b", 0) + 1 if match.group(1) == "rppd" else 1
        total += values["w"] * values["l"] * values.get("m", 1) * folds
    if total == 0:
        raise AreaError(f"{path}: no device found")
    return total


def main(argv):
    drawn = {}
    if len(argv) > 1:
        for item in argv[1].split(","):
            name, _, value = item.partition("=")
            drawn[name] = float(value)
    try:
        devices = {block: device_area(ROOT / "spice" / f"{block}.sp") for block in BLOCKS}
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    ratios = {block: drawn[block] / devices[block] for block in drawn}
    if not ratios:
        print("area: give the drawn cells' areas", file=sys.stderr)
        return 1
    low, high = min(ratios.values()), max(ratios.values())
    totals = [0.0, 0.0]
    for block in BLOCKS:
        count = COUNT[block]
        if block in drawn:
            print(f"{block}: device {devices[block]:.0f} um2, drawn {drawn[block]:.0f} um2, {count} in a column")
            totals = [total + drawn[block] * count for total in totals]
        else:
            least, most = devices[block] * low, devices[block] * high
            print(f"{block}: device {devices[block]:.0f} um2, estimated {least:.0f} to {most:.0f} um2, "
                  f"{count} in a column")
            totals = [totals[0] + least * count, totals[1] + most * count]
    print("ratios: " + ", ".join(f"{block} {value:.2f}" for block, value in ratios.items()))
    print(f"column without the logic: {totals[0]:.0f} to {totals[1]:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
