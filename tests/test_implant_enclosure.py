import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "implant_enclosure.py"
sys.path.insert(0, str(ROOT / "layout"))
from implant_enclosure import misses  # noqa: E402
from sky130 import LAYERS  # noqa: E402


def write(path, boxes):
    """A one-cell GDS of (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, *corners in boxes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*corners))
    layout.write(str(path))
    return str(path)


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True, timeout=60)


def tap(left=0.125, bottom=0.125, right=0.125, top=0.125):
    """A 2 x 0.5 um substrate tap at (10, 20) with the given psdm enclosure on each side."""
    return [("tap", 10, 20, 12, 20.5), ("psdm", 10 - left, 20 - bottom, 12 + right, 20.5 + top)]


def test_full_enclosure_passes(tmp_path):
    assert misses(write(tmp_path / "a.gds", tap())) == []


def test_half_the_enclosure_is_named_at_its_edge(tmp_path):
    # the short edge is the left one, at x = 10, from y = 20 to 20.5
    assert misses(write(tmp_path / "a.gds", tap(left=0.0625))) == [("psd.5b", 10.0, 20.25)]
    assert misses(write(tmp_path / "b.gds", tap(top=0.12))) == [("psd.5b", 11.0, 20.5)]
    assert misses(write(tmp_path / "c.gds", tap(left=0))) == [("psd.5b", 10.0, 20.25)]


def test_n_diffusion_is_named_as_such(tmp_path):
    boxes = [("diff", 0, 0, 4, 1), ("nsdm", -0.125, -0.125, 4.125, 1.06)]
    assert misses(write(tmp_path / "a.gds", boxes)) == [("nsd.5a", 2.0, 1.0)]


def test_a_butting_edge_needs_no_enclosure(tmp_path):
    # an n diffusion butted by a p tap on its right edge, the implants split there
    butted = [("diff", 0, 0, 2, 1), ("nsdm", -0.125, -0.125, 2, 1.125),
              ("tap", 2, 0, 2.5, 1), ("psdm", 2, -0.125, 2.625, 1.125)]
    assert misses(write(tmp_path / "a.gds", butted)) == []
    # the same tap 0.3 um away is no longer butted, so both facing edges must be enclosed
    apart = [("diff", 0, 0, 2, 1), ("nsdm", -0.125, -0.125, 2, 1.125),
             ("tap", 2.3, 0, 2.8, 1), ("psdm", 2.3, -0.125, 2.925, 1.125)]
    assert misses(write(tmp_path / "b.gds", apart)) == [("nsd.5a", 2.0, 0.5), ("psd.5b", 2.3, 0.5)]


def test_a_short_file_fails_whichever_comes_first(tmp_path):
    clean = write(tmp_path / "clean.gds", tap())
    short = write(tmp_path / "short.gds", tap(right=0.1))
    for order in ((clean, short), (short, clean)):
        result = run(*order)
        assert result.returncode == 1
        assert f"{short}: psd.5b at (12, 20.25)" in result.stdout
    assert run(clean).returncode == 0


@pytest.mark.parametrize("case", ["missing", "garbled", "empty", "none"])
def test_a_layout_that_cannot_be_read_fails(tmp_path, case):
    paths = {"missing": [tmp_path / "missing.gds"],
             "garbled": [tmp_path / "garbled.gds"],
             "empty": [write(tmp_path / "empty.gds", [("psdm", 0, 0, 1, 1)])],
             "none": []}[case]
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    assert run(*paths).returncode == 2
