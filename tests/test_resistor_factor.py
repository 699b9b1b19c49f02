"""The vtoi's resistor follows the card's body temperature factor through tj.

ngspice drops tc1 and tc2 of res_xhigh_po's behavioural body, so the vtoi
scales the resistor's length with the same polynomial. This holds that
factor to the card at 0 and 70 C, at res low and res high, within 1%.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
DECK = ROOT / "tests" / "cases" / "resistor_factor.sp"

# the card: tc1 = -1.47e-3 - 5e-7 * rs, tc2 = 2.7e-6 about 25 C; rs is 1700 at res low, 2300 at res high
SHEET = {"low": 1700.0, "high": 2300.0}


def card_factor(rs, tj):
    return 1 + (-1.47e-3 - 5e-7 * rs) * (tj - 25) + 2.7e-6 * (tj - 25) ** 2


def resistance(tmp_path, corner, tj):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not KIT.is_dir():
        pytest.fail(f"kit not found at {KIT}")
    text = DECK.read_text()
    text = text.replace("KIT", str(KIT)).replace("ROOT", str(ROOT)).replace("RES", corner).replace("TJ", str(tj))
    deck = tmp_path / f"resistor_{corner}_{tj}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    match = re.search(r"^resistance = (\S+)$", run.stdout, re.MULTILINE)
    if not match:
        pytest.fail(f"no resistance printed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    value = float(match.group(1))
    assert value > 0
    return value


def test_card_factor_known_values():
    # read off the card by hand: 0.901 at 70 C with res low, 1.067 at 0 C with res high
    assert card_factor(1700, 70) == pytest.approx(0.901, abs=0.0005)
    assert card_factor(2300, 0) == pytest.approx(1.067, abs=0.0005)


@pytest.mark.parametrize("corner", ["low", "high"])
@pytest.mark.parametrize("tj", [0, 70])
def test_vtoi_resistor_follows_the_card(tmp_path, corner, tj):
    ratio = resistance(tmp_path, corner, tj) / resistance(tmp_path, corner, 25)
    assert ratio == pytest.approx(card_factor(SHEET[corner], tj), rel=0.01)
