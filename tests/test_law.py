import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "law.py"
CASES = ROOT / "tests" / "cases" / "law"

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


def run(source, target, cell="vtoi"):
    return subprocess.run([sys.executable, str(SCRIPT), cell, str(source), str(target)],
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
    ("no_vtoi.spice", lambda text: text.replace(".subckt vtoi", ".subckt follower"), "outside .subckt vtoi"),
])
def test_a_garbled_netlist_fails(tmp_path, name, garble, message):
    result = run(case(name, garble(EXTRACTED)), tmp_path / "vtoi.spice")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "vtoi.spice").exists()


MACRO = """\
* majolica_bias, flat
.subckt majolica_bias VDD VSS VREF IOUT0 IOUT1 IOUT2 IOUT3
X0 xvi_s xvi_r1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.145
X1 pb pb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
.ends
"""


def test_the_flat_macro_takes_the_law_on_its_own_line(tmp_path):
    out = tmp_path / "majolica_bias.spice"
    result = run(case("macro.spice", MACRO), out, cell="majolica_bias")
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert lines[1] == ".subckt majolica_bias VDD VSS VREF IOUT0 IOUT1 IOUT2 IOUT3 law=1"
    assert lines[2] == "X0 xvi_s xvi_r1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={40.145*law}"
    assert lines[3] == MACRO.splitlines()[3]


def test_a_resistor_outside_the_cell_fails(tmp_path):
    text = MACRO + "X9 a b VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3\n"
    result = run(case("outside.spice", text), tmp_path / "majolica_bias.spice", cell="majolica_bias")
    assert result.returncode != 0
    assert "outside .subckt majolica_bias" in result.stderr
    assert not (tmp_path / "majolica_bias.spice").exists()


def test_another_cell_name_fails(tmp_path):
    result = run(CASES / "macro.spice", tmp_path / "vtoi.spice", cell="vtoi")
    assert result.returncode != 0
    assert not (tmp_path / "vtoi.spice").exists()


LAW = "law={1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(tj - 25) + 2.7e-6*(tj - 25)**2}"
TOPS = ("majolica_bias", "majolica_bias_open")


def instances(path, names):
    for line in path.read_text().splitlines():
        words = [word.lower() for word in line.split()]
        if words and words[0].startswith("x") and any(name in words for name in names):
            yield line


def test_every_top_instance_passes_the_law():
    """A top instance without the polynomial would keep the drawn length at every temperature."""
    found = 0
    for path in sorted((ROOT / "benches").glob("*.sp")):
        for line in instances(path, TOPS):
            found += 1
            assert LAW in line, f"{path.name}: {line}"
    assert found >= 12
    sys.path.insert(0, str(ROOT / "benches"))
    import iout
    text = iout.deck("1.8", "27", "header.spice", "cells.spice")
    lines = [line for line in text.splitlines() if line.startswith("xdut ")]
    assert len(lines) == 1 and LAW in lines[0]


def test_the_tops_hand_their_law_to_the_v_to_i():
    for name in TOPS:
        path = ROOT / "cells" / f"{name}.sp"
        assert f".subckt {name} " in path.read_text() and " law=1" in path.read_text().splitlines()[1]
        lines = list(instances(path, ("vtoi",)))
        assert len(lines) == 1 and lines[0].endswith("vtoi law={law}"), path.name
    lines = list(instances(ROOT / "tests" / "cases" / "resistor_factor.sp", ("vtoi",)))
    assert lines and all(LAW in line for line in lines)
