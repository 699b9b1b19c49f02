import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import wire_caps  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wire_caps"


def rows(*blocks):
    return wire_caps.top_wiring(wire_caps.netlist(CASES / "macro.spice"), wire_caps.instances(CASES / "top.sp"),
                                [wire_caps.netlist(CASES / name) for name in blocks],
                                wire_caps.estimates(CASES / "wires.inc"))


def test_known_answer():
    # pb: 30 fF in the macro, 5 fF in left (its 3 fF between joined ports left out) and 6 fF in right
    estimate, macro, blocks, top = rows("left.spice", "right.spice")["pb"]
    assert estimate == pytest.approx(21.6e-15)
    assert macro == pytest.approx(30e-15)
    assert blocks == pytest.approx(11e-15)
    assert top == pytest.approx(19e-15)


def test_coupling_counts_for_both_nets():
    estimate, macro, blocks, top = rows("right.spice", "left.spice")["vref_core"]
    assert (macro, blocks, top) == pytest.approx((7e-15, 1e-15, 6e-15))
    assert estimate == pytest.approx(12e-15)


def test_a_block_without_its_extraction_fails():
    with pytest.raises(wire_caps.WireError, match="no extraction of right"):
        rows("left.spice")


def test_a_garbled_value_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt left VDD VSS P Q\nC0 P VSS 4x\n.ends\n")
    with pytest.raises(wire_caps.WireError, match="cannot read 4x"):
        wire_caps.netlist(bad)


def test_the_command_fails_on_a_missing_netlist():
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "wire_caps.py"), str(CASES / "absent.spice"),
                             str(CASES / "top.sp"), str(CASES / "wires.inc"), str(CASES / "left.spice")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and "missing" in result.stderr


def test_the_command_prints_each_net():
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "wire_caps.py"), str(CASES / "macro.spice"),
                             str(CASES / "top.sp"), str(CASES / "wires.inc"), str(CASES / "left.spice"),
                             str(CASES / "right.spice")], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "pb             21.60     30.00     11.00     19.00" in result.stdout
