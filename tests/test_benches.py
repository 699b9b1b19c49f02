import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
CONFIG = ROOT / "signoff" / "majolica.toml"
LEAVES = {"ref_core", "startup", "follower", "vtoi", "dist_mirror"}
TOPS = {"majolica_bias", "majolica_bias_open"}
DESIGN_PATH = re.compile(r"cells/(?!retention/)\S*")


def faults(text):
    """What keeps a deck of the main design from the drawn macro: the design read by path, or a leaf block."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".include" and DESIGN_PATH.search(line):
            found.append(f"includes {DESIGN_PATH.search(line).group(0)}")
        elif words[0].lower().startswith("x"):
            names = {word.lower() for word in words[1:] if "=" not in word}
            if names & LEAVES:
                found.append(f"instantiates {sorted(names & LEAVES)[0]}")
    return found


def benches():
    return tomllib.loads(CONFIG.read_text())["bench"]


def test_a_top_read_by_path_is_found():
    assert faults((CASES / "top_by_path.sp").read_text()) == ["includes cells/majolica_bias.sp"]


def test_a_leaf_block_is_found_in_either_case():
    assert faults((CASES / "leaf_block.sp").read_text()) == ["instantiates ref_core", "instantiates follower"]


def test_a_missing_deck_fails():
    with pytest.raises(FileNotFoundError):
        faults((CASES / "absent.sp").read_text())


@pytest.mark.parametrize("bench", [b for b in benches() if "deck" in b], ids=lambda b: b["name"])
def test_every_deck_reaches_the_macro(bench):
    text = (ROOT / bench["deck"]).read_text()
    assert faults(text) == []
    tops = {word for line in text.splitlines() if line.startswith("xdut ") for word in line.split()} & TOPS
    assert len(tops) == 1, bench["name"]


@pytest.mark.parametrize("bench", [b for b in benches() if "command" in b], ids=lambda b: b["name"])
def test_every_command_reaches_the_macro(bench):
    if "no_corners" in bench and "cell" not in bench:
        assert "ngspice" not in bench["command"]
        return
    assert bench.get("cell") in ("majolica_bias", ["majolica_bias"]), bench["name"]
    script = ROOT / bench["command"].split()[1]
    assert not DESIGN_PATH.search(script.read_text().replace("cells/retention/", "")), script.name


def test_the_command_benches_write_decks_that_reach_the_macro():
    sys.path.insert(0, str(ROOT / "benches"))
    import iout
    assert faults(iout.deck("1.8", "27", "HEADER", "NETLIST")) == []
