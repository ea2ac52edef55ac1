import re
import sys
from pathlib import Path

import pya
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import drawing  # noqa: E402


def probe():
    """A 4 by 3 um cell: a labelled Metal2 strip for the pin and a bare Metal1 pad."""
    layout = pya.Layout()
    layout.dbu = 0.001
    sheet = drawing.Sheet(layout, "probe")
    sheet.rect("Metal2", 0.0, 1.0, 4.0, 1.3)
    sheet.pin("Metal2", "a", 0.0, 1.0, 0.5, 1.3)
    sheet.rect("Metal1", 0.5, 0.0, 1.5, 3.0)
    return sheet


def block(text, start, end):
    return re.search(rf"(?ms)^\s*{start}\n(.*?)^\s*{end}\n", text).group(1)


def test_abstract(tmp_path):
    sheet = probe()
    path = drawing.write_lef(sheet.cell, {"a": "INPUT"}, str(tmp_path / "probe.lef"))
    text = Path(path).read_text()
    assert "  CLASS BLOCK ;\n  ORIGIN 0 0 ;" in text
    assert "  SIZE 4 BY 3 ;" in text
    pin = block(text, "PIN a", "END a")
    assert "DIRECTION INPUT ;" in pin and "USE SIGNAL ;" in pin
    assert re.findall(r"LAYER (\S+) ;\s+RECT ([^;]*);", pin) == [("Metal2", "0 1 4 1.3 ")]
    obstruction = block(text, "OBS", "END")
    assert re.findall(r"LAYER (\S+) ;\s+RECT ([^;]*);", obstruction) == [("Metal1", "0.5 0 1.5 3 ")]


# the pad labelled as vss becomes its pin, and no metal is left to obstruct
def test_supply_use(tmp_path):
    sheet = probe()
    sheet.pin("Metal1", "vss", 0.5, 0.0, 1.5, 0.5)
    text = Path(drawing.write_lef(sheet.cell, {"a": "INPUT", "vss": "INOUT"}, str(tmp_path / "probe.lef"))).read_text()
    assert "USE GROUND ;" in block(text, "PIN vss", "END vss")
    assert "OBS" not in text


def test_unlabelled_pin_fails(tmp_path):
    sheet = probe()
    with pytest.raises(drawing.DrawError):
        drawing.write_lef(sheet.cell, {"a": "INPUT", "b": "OUTPUT"}, str(tmp_path / "probe.lef"))


def test_box_off_lower_left_fails(tmp_path):
    sheet = probe()
    with pytest.raises(drawing.DrawError):
        drawing.write_lef(sheet.cell, {"a": "INPUT"}, str(tmp_path / "probe.lef"), lower_left=(-1.0, 0.0))


def test_label_off_metal_fails(tmp_path):
    sheet = probe()
    sheet.pin("Metal3", "b", 2.0, 2.0, 2.5, 2.5)
    with pytest.raises(drawing.DrawError):
        drawing.write_lef(sheet.cell, {"a": "INPUT", "b": "OUTPUT"}, str(tmp_path / "probe.lef"))
