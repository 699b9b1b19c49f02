import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import curves  # noqa: E402


def psrr_runs(tmp_path, out=1e-3, corners=curves.CORNERS):
    frequencies = [10 ** (1 + k / 4) for k in range(25)]
    for corner in corners:
        folder = tmp_path / "psrr" / "spec" / "psrr" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("psrr_min_db = 60\npsrr_100hz_db = 60\n")
        (folder / "run.sp").write_text("title\n.param vdd=1.8\n.temp 27\n")
        (folder / "psrr.dat").write_text("".join(f"{f:.6e} 1.0 {f:.6e} {out:.6e}\n" for f in frequencies))
    return tmp_path


def test_rejection_known_answer(tmp_path):
    result = curves.rejection_curves(psrr_runs(tmp_path))
    frequencies, rejection, label = result["tt"]
    assert rejection[0] == pytest.approx(60.0)
    assert label == "tt, 1.80 V, 27 °C"


def test_rejection_fails_on_a_missing_corner(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.rejection_curves(psrr_runs(tmp_path, corners=("tt", "ss_cold", "sf_cold")))


def test_rejection_fails_on_a_zero_ripple(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.rejection_curves(psrr_runs(tmp_path, out=0.0))


def test_spread_known_answer():
    mean, sigma = curves.spread([47.0, 49.0, 51.0, 53.0])
    assert mean == pytest.approx(50.0)
    assert sigma == pytest.approx(2.582, abs=1e-3)


def test_columns_are_read(tmp_path):
    path = tmp_path / "line.dat"
    path.write_text("1.60 0.2239\n1.62 0.2240\n1.98 0.2241\n")
    scale, (vref,) = curves.read_columns(path, 1)
    assert scale == [1.60, 1.62, 1.98] and vref == [0.2239, 0.2240, 0.2241]


def test_columns_fail_on_a_garbled_line(tmp_path):
    path = tmp_path / "line.dat"
    path.write_text("1.60 0.2239\n1.62 nan\n")
    with pytest.raises(curves.CurveError):
        curves.read_columns(path, 1)


def test_columns_fail_when_missing(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.read_columns(tmp_path / "line.dat", 1)


def test_sweep_must_cover_its_range():
    with pytest.raises(curves.CurveError):
        curves.within([1.62, 1.80, 1.90], [[0.224, 0.224, 0.224]], 1.62, 1.98, "line.dat")


def test_mismatch_needs_every_sample(tmp_path):
    base = tmp_path / "mismatch" / "spec" / "mismatch"
    for k in range(1, curves.SAMPLES):
        folder = base / f"tt_sample_{k}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("vref_mv = 224\niout0_na = 47\niout1_na = 47\niout2_na = 47\niout3_na = 47\n")
    with pytest.raises(curves.CurveError):
        curves.mismatch_samples(tmp_path)
