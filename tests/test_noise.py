import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402
from measure import MeasureError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "noise_run"
DECADE_20 = [10 ** (k / 20) for k in range(141)]


def write_spectrum(path, flicker, white):
    """A wrdata table of flicker / f + white, in V^2/Hz, at 20 points a decade from 1 Hz to 10 MHz."""
    path.write_text("".join(f" {f:.10e}  {flicker / f + white:.10e} \n" for f in DECADE_20))


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    write_spectrum(folder / "noise_vref.dat", 1e-12, 1e-16)
    write_spectrum(folder / "noise_iout0.dat", 4e-12, 4e-16)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# integration and spot densities

def test_white_noise_integrates_to_density_times_bandwidth():
    power = noise.integrate(DECADE_20, [1e-14] * len(DECADE_20))
    # 100 nV/sqrt(Hz) over 1 Hz to 10 MHz is 316.2 uV rms
    assert math.sqrt(power) * 1e6 == pytest.approx(316.228, rel=1e-5)


def test_flicker_noise_integrates_to_its_logarithm():
    densities = [1e-12 / f for f in DECADE_20]
    assert noise.integrate(DECADE_20, densities) == pytest.approx(1e-12 * math.log(1e7), rel=1e-9)


def test_integration_stops_at_the_band_edges():
    frequencies = [10 ** (k / 20) for k in range(-20, 161)]
    power = noise.integrate(frequencies, [1e-14] * len(frequencies))
    assert power == pytest.approx(1e-14 * (1e7 - 1), rel=1e-6)


def test_integration_needs_the_whole_band():
    with pytest.raises(MeasureError):
        noise.integrate(DECADE_20[:120], [1e-14] * 120)


def test_integration_refuses_a_zero_density():
    densities = [1e-14] * len(DECADE_20)
    densities[70] = 0.0
    with pytest.raises(MeasureError):
        noise.integrate(DECADE_20, densities)


def test_spot_density_is_read_at_its_own_frequency():
    densities = [1e-12 / f for f in DECADE_20]
    assert noise.density_at(DECADE_20, densities, 1e3) == pytest.approx(1e-15, rel=1e-9)
    assert noise.density_at(DECADE_20, densities, 10.0) == pytest.approx(1e-13, rel=1e-9)


def test_spot_density_needs_a_point_there():
    with pytest.raises(MeasureError):
        noise.density_at([1.0, 3.0, 30.0], [1.0, 1.0, 1.0], 10.0)


# contributors

@pytest.mark.parametrize("first, second", [(3.0, 1.0), (1.0, 3.0)])
def test_largest_picks_the_larger_in_either_order(first, second):
    ranked = noise.largest({"xdut.xcore.x32": first, "xdut.xfol.x22": second}, 1)
    assert ranked == [("xdut.xcore.x32" if first > second else "xdut.xfol.x22", 3.0)]


def test_device_powers_leave_out_the_parts_of_a_device():
    generators = {"m.xa.m1": 2.0, "m.xa.m1.id": 1.5, "m.xa.m1.1overf": 0.5,
                  "rrail": 1.0, "rrail_thermal": 1.0, "m.xa.m10": 4.0}
    assert noise.device_powers(generators) == {"m.xa.m1": 2.0, "rrail": 1.0, "m.xa.m10": 4.0}


# the case run: 1e-12/f + 1e-16 V^2/Hz at vref, four times that at iout0

def test_case_known_answer(run):
    figures, _ = noise.analyse(run)
    assert figures["noise_uv_rms"] == pytest.approx(math.sqrt(1e-12 * math.log(1e7) + 1e-9) * 1e6, rel=1e-3)
    assert figures["noise_10hz_nv"] == pytest.approx(math.sqrt(1.001e-13) * 1e9, rel=1e-6)
    assert figures["noise_1khz_nv"] == pytest.approx(math.sqrt(1.1e-15) * 1e9, rel=1e-6)
    assert figures["noise_100khz_nv"] == pytest.approx(math.sqrt(1.1e-16) * 1e9, rel=1e-6)
    assert figures["iout0_noise_uv_rms"] == pytest.approx(2 * figures["noise_uv_rms"], rel=1e-6)
    assert figures["noise_negative_pct"] == 0


def test_case_shares(run):
    figures, _ = noise.analyse(run)
    assert figures["share_xcore_pct"] == pytest.approx(65, abs=1e-3)
    assert figures["share_xvi_pct"] == pytest.approx(30, abs=1e-3)
    assert figures["share_bench_pct"] == pytest.approx(5, abs=1e-3)
    assert figures["top_share_pct"] == pytest.approx(40, abs=1e-3)
    assert figures["vtoi_r_vref_pct"] == pytest.approx(10, abs=1e-3)
    assert figures["vtoi_r_iout0_pct"] == pytest.approx(10, abs=1e-3)
    assert figures["vtoi_r_body_to_heads"] == pytest.approx(24, rel=1e-6)


def test_case_names_each_contributor_by_its_nets(run):
    _, lines = noise.analyse(run)
    assert lines[0] == "contributor 1: xdut.xcore.x32 sky130_fd_pr__nfet_03v3_nvt (a VSS VREF_CORE VSS) 40%"
    assert lines[3].startswith("contributor 4: xdut.xvi.xr_0 sky130_fd_pr__res_xhigh_po (S VSS VSS)")
    assert all(" = " not in line for line in lines)


def test_main_prints_figures_and_exits_zero(run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert noise.main(["noise.py"]) == 0
    assert "noise_uv_rms = 31.87" in capsys.readouterr().out


# inputs that must fail

@pytest.mark.parametrize("name", ["noise_vref.dat", "noise_iout0_shares.txt", "cells.spice", "run.log"])
def test_a_missing_file_fails(run, name, monkeypatch):
    (run / name).unlink()
    with pytest.raises(MeasureError):
        noise.analyse(run)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert noise.main(["noise.py"]) == 1


def test_a_garbled_spectrum_line_fails(run):
    edit(run / "noise_vref.dat", " 1.0000000000e+01  ", " 1.0000000000e+01x ")
    with pytest.raises(MeasureError):
        noise.analyse(run)


def test_a_garbled_share_line_fails(run):
    edit(run / "noise_vref_shares.txt", "onoise_total = ", "onoise_total = nope ")
    with pytest.raises(MeasureError):
        noise.analyse(run)


@pytest.mark.parametrize("total", ["0.0000000000e+00", "-1.0161179957e-09"])
def test_a_total_that_is_not_positive_fails(run, total):
    edit(run / "noise_vref_shares.txt", "onoise_total = 1.0161179957e-09", f"onoise_total = {total}")
    with pytest.raises(MeasureError, match="not positive"):
        noise.analyse(run)


def test_totals_that_disagree_with_the_spectrum_fail(run):
    # an rms total where a squared one belongs
    edit(run / "noise_vref_shares.txt", "onoise_total = 1.0161179957e-09", "onoise_total = 3.1876605774e-05")
    with pytest.raises(MeasureError, match="integrates"):
        noise.analyse(run)


def test_negative_device_noise_fails(run):
    path = run / "noise_vref_shares.txt"
    edit(path, "onoise_total.m.xdut.xcore.x1.msky130_fd_pr__nfet_g5v0d10v5 = 2.5402949891e-10",
         "onoise_total.m.xdut.xcore.x1.msky130_fd_pr__nfet_g5v0d10v5 = -5.0805899785e-11")
    edit(path, "onoise_total.m.xdut.xcore.x32.msky130_fd_pr__nfet_03v3_nvt = 4.0644719826e-10",
         "onoise_total.m.xdut.xcore.x32.msky130_fd_pr__nfet_03v3_nvt = 7.1128259699e-10")
    with pytest.raises(MeasureError, match="negative"):
        noise.analyse(run)


def test_a_silent_resistor_body_fails(run):
    # the body's power goes to the load, as if the body were a noiseless B source
    path = run / "noise_iout0_shares.txt"
    lines = path.read_text().splitlines(True)
    body = next(float(line.split("=")[1]) for line in lines if line.startswith("onoise_total_r.xdut.xvi.xr_0.rrbody_2 ="))
    load = "onoise_total.m.xload0.msky130_fd_pr__nfet_01v8 ="
    kept = []
    for line in lines:
        if line.startswith(load):
            line = f"{load} {float(line.split('=')[1]) + body:.10e}\n"
        if "rrbody" not in line:
            kept.append(line)
    path.write_text("".join(kept))
    with pytest.raises(MeasureError, match="enable_noisy_r"):
        noise.analyse(run)


def test_a_circuit_that_did_not_start_gives_no_figure(run):
    edit(run / "run.log", "op_iout2 = 4.74204E-08", "op_iout2 = 1.2E-12")
    with pytest.raises(MeasureError, match="not started"):
        noise.analyse(run)


def test_an_extracted_resistor_counts_under_its_width_cell(run):
    edit(run / "cells.spice", "VSS VSS sky130_fd_pr__res_xhigh_po w=0.35", "VSS VSS sky130_fd_pr__res_xhigh_po_0p35")
    figures, _ = noise.analyse(run)
    assert figures["vtoi_r_vref_pct"] == pytest.approx(10, abs=1e-3)
    assert figures["vtoi_r_body_to_heads"] == pytest.approx(24, rel=1e-6)


# the flat macro: a device's block comes from its inner nets

def test_flat_device_takes_the_block_of_its_inner_net():
    assert noise.block_of(["xdut", "x12"], ["xcore_a", "VSS", "vref_core", "VSS"]) == "xcore"
    assert noise.block_of(["xdut", "x13"], ["vref_core", "xfol_cs", "xfol_da"]) == "xfol"


def test_flat_device_on_top_nets_alone_is_named_so():
    assert noise.block_of(["xdut", "x1"], ["vref_core", "vref_core", "VSS", "VSS"]) == "top_nets"
    assert noise.block_of(["xdut", "x2"], ["xenon", "VSS"]) == "top_nets"


def test_hierarchy_and_bench_keep_their_paths():
    assert noise.block_of(["xdut", "xvi", "xmpass"], ["xcore_a"]) == "xvi"
    assert noise.block_of(["xload0"], ["iout0_d"]) == "bench"


def test_flat_resistor_counts_for_the_v_to_i(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt majolica_bias VDD VSS VREF IOUT0 IOUT1 IOUT2 IOUT3 law=1\n"
                     "X7 net_1 net_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l={40.145*law}\n"
                     "X8 xvi_ng xvi_ng VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    deck = tmp_path / "run.sp"
    deck.write_text("title\nxdut vdd 0 vref iout0 iout1 iout2 iout3 majolica_bias law=1\n.end\n")
    netlist = noise.Netlist(cells, deck)
    devices = {"xdut.x7.rend1": 1.0, "xdut.x7.rend2": 2.0, "xdut.x7.body": 30.0, "m.xdut.x8.msky130_fd_pr__nfet_01v8": 5.0}
    assert noise.resistor_powers(netlist, devices) == (30.0, 3.0)
