import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "vtoi_law.py"
CASES = ROOT / "tests" / "cases" / "vtoi_law"

# two segments of unequal length, one written over two lines, among lines that must pass untouched
EXTRACTED = """\
* vtoi, extracted by Magic
.subckt vtoi VDD VSS IN FB S NG ID PB PC
X0 S r1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.145
X1 ID NG S VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X2 r1 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35
+ l=12.5
X3 NG VSS sky130_fd_pr__cap_mim_m3_1 l=21 w=21
C0 NG VSS 4.2f
.ends
"""


def case(name, text):
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / name
    path.write_text(text)
    return path


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True, timeout=60)


def test_each_length_gets_its_own_law(tmp_path):
    out = tmp_path / "vtoi.spice"
    result = run(case("extracted.spice", EXTRACTED), out)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert lines[1] == ".subckt vtoi VDD VSS IN FB S NG ID PB PC law=1"
    assert lines[2] == "X0 S r1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={40.145*law}"
    assert lines[5] == "+ l={12.5*law}"


def test_other_lines_pass_untouched(tmp_path):
    out = tmp_path / "vtoi.spice"
    assert run(case("extracted.spice", EXTRACTED), out).returncode == 0
    before = EXTRACTED.splitlines()
    after = out.read_text().splitlines()
    assert len(after) == len(before)
    changed = [k for k, (old, new) in enumerate(zip(before, after)) if old != new]
    assert changed == [1, 2, 5]


def test_missing_netlist_fails(tmp_path):
    result = run(CASES / "absent.spice", tmp_path / "vtoi.spice")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (tmp_path / "vtoi.spice").exists()


def without_resistors(text):
    return "".join(line + "\n" for line in text.splitlines() if "res_xhigh_po" not in line and "+ l=" not in line)


@pytest.mark.parametrize("name,garble,message", [
    ("no_resistor.spice", without_resistors, "no sky130_fd_pr__res_xhigh_po"),
    ("bad_length.spice", lambda text: text.replace("l=40.145", "l=40.1x5"), "cannot read l=40.1x5"),
    ("no_vtoi.spice", lambda text: text.replace(".subckt vtoi", ".subckt follower"), "no .subckt vtoi"),
])
def test_a_garbled_netlist_fails(tmp_path, name, garble, message):
    result = run(case(name, garble(EXTRACTED)), tmp_path / "vtoi.spice")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "vtoi.spice").exists()


def test_every_instance_passes_the_law():
    """An instance without law would keep the drawn length at every temperature."""
    sources = [ROOT / "cells" / "majolica_bias.sp", ROOT / "tests" / "cases" / "resistor_factor.sp"]
    sources += sorted((ROOT / "benches").glob("*.sp"))
    found = 0
    for path in sources:
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower().startswith("x") and "vtoi" in [word.lower() for word in words]:
                found += 1
                assert "law={1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(tj - 25) + 2.7e-6*(tj - 25)**2}" in line, f"{path.name}: {line}"
    assert found >= 4
