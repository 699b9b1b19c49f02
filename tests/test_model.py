import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

TERMS = [0.2240, 1.5e-6, -4.0e-8, 2.6e-4]


def grid(terms, temperatures=(0.0, 35.0, 70.0), supplies=(1.62, 1.98)):
    return [(t, v, model.polynomial(terms, t, v)) for t in temperatures for v in supplies]


# fit

def test_fit_recovers_known_terms():
    fitted = model.fit_polynomial(grid(TERMS))
    for got, wanted in zip(fitted, TERMS):
        assert got == pytest.approx(wanted, rel=1e-6, abs=1e-15)


def test_fit_keeps_the_supply_slope_sign():
    fitted = model.fit_polynomial(grid([0.2240, 1.5e-6, -4.0e-8, -2.6e-4]))
    assert fitted[3] == pytest.approx(-2.6e-4, rel=1e-6)


def test_fit_needs_three_temperatures():
    with pytest.raises(MeasureError):
        model.fit_polynomial(grid(TERMS, temperatures=(0.0, 70.0)))


def test_fit_needs_two_supplies():
    with pytest.raises(MeasureError):
        model.fit_polynomial(grid(TERMS, supplies=(1.8,)))


def test_polynomial_known_answer():
    # 0.224 + 1.5e-6 * 43 - 4e-8 * 43^2 + 2.6e-4 * 0.18
    assert model.polynomial(TERMS, 70.0, 1.98) == pytest.approx(0.22403734, abs=1e-9)


# comparison

def test_worst_difference_picks_the_largest_in_either_order():
    transistors = {(5.0, 1.8): 0.2240, (10.0, 1.8): 0.2250}
    first = {(5.0, 1.8): 0.2243, (10.0, 1.8): 0.2251}
    second = {(5.0, 1.8): 0.2241, (10.0, 1.8): 0.2247}
    assert model.worst_difference(first, transistors) == (pytest.approx(3e-4), (5.0, 1.8))
    assert model.worst_difference(second, transistors) == (pytest.approx(3e-4), (10.0, 1.8))


def test_worst_difference_counts_a_low_model_as_much_as_a_high_one():
    transistors = {(5.0, 1.8): 0.2240}
    assert model.worst_difference({(5.0, 1.8): 0.2220}, transistors)[0] == pytest.approx(2e-3)


def test_worst_difference_fails_on_a_missing_point():
    with pytest.raises(MeasureError):
        model.worst_difference({(5.0, 1.8): 0.224}, {(5.0, 1.8): 0.224, (10.0, 1.8): 0.224})


def test_worst_difference_fails_on_a_model_that_is_not_valid():
    with pytest.raises(MeasureError):
        model.worst_difference({(5.0, 1.8): math.nan}, {(5.0, 1.8): 0.224})


def test_worst_difference_fails_without_transistor_points():
    with pytest.raises(MeasureError):
        model.worst_difference({}, {})


# resistor

def test_sheet_follows_the_header():
    header = ".include /kit/continuous/parameters_res_high.spice\n.temp 0\n"
    assert model.sheet_ohms(header) == 2300.0
    assert model.sheet_ohms(header.replace("high", "low")) == 1700.0


def test_sheet_fails_on_a_header_without_a_resistor_corner():
    with pytest.raises(MeasureError):
        model.sheet_ohms(".temp 27\n")


def test_sheet_fails_on_two_resistor_corners():
    with pytest.raises(MeasureError):
        model.sheet_ohms("parameters_res_high.spice\nparameters_res_low.spice\n")


def test_body_factor_known_answers():
    # the card's body at 70 C with res low, and at 0 C with res high
    assert model.body_factor(70.0, 1700.0) == pytest.approx(0.9011, abs=1e-4)
    assert model.body_factor(0.0, 2300.0) == pytest.approx(1.0672, abs=1e-4)
    assert model.body_factor(25.0, 2000.0) == 1.0


# start-up delay

def ramp(valid_from, supply=1.8):
    times = [k * 1e-6 for k in range(2001)]
    volts = [supply * min(t / 100e-6, 1.0) for t in times]
    vref = [0.224 if t >= valid_from else math.nan for t in times]
    return times, volts, vref


def test_start_delay_from_the_minimum_crossing():
    # 1.62 V is reached at 90 us, vref is good from 0.5 ms
    times, volts, vref = ramp(0.5e-3)
    assert model.start_delay_ms(times, volts, vref) == pytest.approx(0.411, abs=0.002)


def test_start_delay_at_a_supply_equal_to_the_minimum():
    times, volts, vref = ramp(0.5e-3, supply=1.62)
    assert model.start_delay_ms(times, volts, vref) == pytest.approx(0.401, abs=0.002)


def test_start_delay_counts_an_invalid_output_as_outside_the_band():
    times, volts, vref = ramp(1.0e-3)
    assert model.start_delay_ms(times, volts, vref) == pytest.approx(0.911, abs=0.002)


def test_start_delay_fails_when_the_supply_stays_low():
    times, volts, vref = ramp(0.5e-3, supply=1.2)
    with pytest.raises(MeasureError):
        model.start_delay_ms(times, volts, vref)


# tones

def tone(hz, gain, phase=0.7, periods=4, per_period=64):
    times = [k / (hz * per_period) for k in range(periods * per_period)]
    drive = [1.8 + 0.01 * math.sin(2 * math.pi * hz * t) for t in times]
    response = [0.224 + 0.01 * gain * math.sin(2 * math.pi * hz * t - phase) for t in times]
    return times, drive, response


def test_tone_gain_known_answer():
    assert model.tone_gain(*tone(100.0, 3.5e-3), 100.0) == pytest.approx(3.5e-3, rel=1e-6)
    assert model.rejection(model.tone_gain(*tone(16e3, 1e-2), 16e3)) == pytest.approx(40.0, abs=1e-4)


def test_tone_gain_fails_on_part_of_a_period():
    times, drive, response = tone(100.0, 1e-3)
    cut = len(times) - 20
    with pytest.raises(MeasureError):
        model.tone_gain(times[:cut], drive[:cut], response[:cut], 100.0)


def test_tone_gain_fails_on_an_invalid_response():
    times, drive, response = tone(100.0, 1e-3)
    response[5] = math.nan
    with pytest.raises(MeasureError):
        model.tone_gain(times, drive, response, 100.0)


def played(*pairs):
    tones = {}
    for hz, gain in pairs:
        times, drive, response = tone(hz, gain)
        tones[hz] = list(zip(times, drive, response))
    return tones


@pytest.mark.parametrize("worst_hz", [10.0, 15848.9])
def test_each_tone_is_read_at_its_own_frequency(worst_hz):
    # the worst point below 100 Hz and above it, so neither order of the tones can swap them
    tones = played((100.0, 1e-3), (worst_hz, 1e-2), (1e6, 1e-4))
    assert model.tone_rejection(tones, 100.0) == pytest.approx(60.0, abs=1e-4)
    assert model.tone_rejection(tones, worst_hz) == pytest.approx(40.0, abs=1e-4)
    assert model.tone_rejection(tones, 1e6) == pytest.approx(80.0, abs=1e-4)


def test_a_tone_that_was_not_played_fails():
    with pytest.raises(MeasureError):
        model.tone_rejection(played((100.0, 1e-3)), 15848.9)


def test_rejection_fails_without_ripple():
    with pytest.raises(MeasureError):
        model.rejection(0.0)


# rejection sweep

def sweep_table(points_per_decade=20):
    frequencies = [10 * 10 ** (k / points_per_decade) for k in range(6 * points_per_decade + 1)]
    out = [1e-3 if abs(math.log10(f / 1e6)) < 1e-9 else 1e-2 for f in frequencies]
    return frequencies, [1.0] * len(frequencies), out


def test_rejection_at_known_answer():
    frequencies, pin, out = sweep_table()
    assert model.rejection_at(frequencies, pin, out, 1e6) == pytest.approx(60.0, abs=1e-9)
    assert model.rejection_at(frequencies, pin, out, 100.0) == pytest.approx(40.0, abs=1e-9)


def test_rejection_at_fails_without_a_point_near_the_tone():
    frequencies, pin, out = sweep_table(points_per_decade=2)
    with pytest.raises(MeasureError):
        model.rejection_at(frequencies[:9], pin[:9], out[:9], 1e6)


@pytest.mark.parametrize("bad", [0.0, -1e-3, math.nan])
def test_rejection_at_fails_on_a_garbled_magnitude(bad):
    frequencies, pin, out = sweep_table()
    out[frequencies.index(min(frequencies, key=lambda f: abs(f - 1e6)))] = bad
    with pytest.raises(MeasureError):
        model.rejection_at(frequencies, pin, out, 1e6)


def test_rejection_at_fails_on_an_empty_sweep():
    with pytest.raises(MeasureError):
        model.rejection_at([], [], [], 1e6)


def gain_db(slope, zero_hz, slow_hz, fast_hz, hz):
    gain = abs(slope * (1 + 1j * hz / zero_hz) / ((1 + 1j * hz / slow_hz) * (1 + 1j * hz / fast_hz)))
    return -20 * math.log10(gain)


def test_rejection_poles_known_answer():
    # the model testbench's parameters
    zero_hz, slow_hz, fast_hz = model.rejection_poles(2.6e-4, 49.0, 16e3, 74.0, 1e6)
    assert zero_hz == pytest.approx(333.15, abs=0.01)
    assert slow_hz == pytest.approx(4986.9, abs=0.1)
    assert fast_hz == pytest.approx(51334.1, abs=0.1)
    assert slow_hz * fast_hz == pytest.approx(16e3 ** 2, rel=1e-9)


@pytest.mark.parametrize("slope", [2.6e-4, -2.6e-4])
def test_rejection_poles_meet_both_points(slope):
    shape = model.rejection_poles(slope, 48.5, 17782.8, 74.4, 1e6)
    assert gain_db(slope, *shape, 17782.8) == pytest.approx(48.5, abs=1e-9)
    assert gain_db(slope, *shape, 1e6) == pytest.approx(74.4, abs=1e-9)
    assert gain_db(slope, *shape, 10e3) > 48.5 and gain_db(slope, *shape, 30e3) > 48.5


@pytest.mark.parametrize("high_db", [48.0, 120.0])
def test_rejection_poles_fail_on_a_point_out_of_reach(high_db):
    # a high tone worse than the worst point, or one that falls faster than a zero and two poles can
    with pytest.raises(MeasureError):
        model.rejection_poles(2.6e-4, 49.0, 16e3, high_db, 1e6)


def test_rejection_poles_fail_on_a_high_tone_below_the_worst_point():
    with pytest.raises(MeasureError):
        model.rejection_poles(2.6e-4, 49.0, 16e3, 74.0, 1e3)


# probe output

def probe_text():
    lines = [f"ramp {k * 1e-5:.6e} {min(k * 0.18, 1.8):.6e} nan" for k in range(3)]
    lines.append("point 5.000000 1.800000 2.24e-01 4.7e-08 4.7e-08 4.7e-08 4.7e-08")
    lines.append("tone 1.0e+02 1.0e-02 1.8e+00 2.24e-01")
    lines.append("end")
    return "\n".join(lines) + "\n"


def test_probe_is_read(tmp_path):
    path = tmp_path / "probe.txt"
    path.write_text(probe_text())
    ramp_rows, points, tones = model.read_probe(path)
    assert len(ramp_rows) == 3 and math.isnan(ramp_rows[0][2])
    assert points[(5.0, 1.8)][0] == pytest.approx(0.224)
    assert list(tones) == [100.0]


def test_probe_fails_when_missing(tmp_path):
    with pytest.raises(MeasureError):
        model.read_probe(tmp_path / "probe.txt")


def test_probe_fails_without_its_end_line(tmp_path):
    path = tmp_path / "probe.txt"
    path.write_text(probe_text().replace("end\n", ""))
    with pytest.raises(MeasureError):
        model.read_probe(path)


def test_probe_fails_on_a_garbled_line(tmp_path):
    path = tmp_path / "probe.txt"
    path.write_text(probe_text().replace("point 5.000000", "point five"))
    with pytest.raises(MeasureError):
        model.read_probe(path)


# decks

DECK = "title\n.include $ROOT/cells/majolica_bias.sp\n.param tramp=10m vpause=0 tpause=0\n.end\n"


def test_compose_puts_header_params_and_netlist_after_the_title():
    text = model.compose(DECK, "/run/header.spice", "/run/cells.spice", params={"vdd": 1.98},
                         overrides={"tramp": "100u"})
    lines = text.splitlines()
    assert lines[:4] == ["title", ".include /run/header.spice", ".param vdd=1.98", ".include /run/cells.spice"]
    assert f".include {model.ROOT}/cells/majolica_bias.sp" in lines
    assert ".param tramp=100u vpause=0 tpause=0" in lines


def test_compose_fails_on_a_parameter_the_deck_lacks():
    with pytest.raises(MeasureError):
        model.compose(DECK, "h", "n", overrides={"tstep": "1u"})


def test_params_file_lists_every_parameter():
    text = model.format_params({"VREF_0": 0.2241, "VREF_S": -2.6e-4})
    assert text == "`define MAJOLICA_BIAS_PARAMS .VREF_0(0.2241), .VREF_S(-0.00026)\n"


# inner probes on the flat macro

def test_flat_macro_probes_take_magic_names():
    text = model.compose("title\nsave v(xdut.xstart.dis) v(xdut.vref_core) v(xdut.XCORE.a)\n", "h", "n", flat=True)
    assert "v(xdut.xstart_dis) v(xdut.vref_core) v(xdut.XCORE_a)" in text


def test_hierarchical_probes_stay():
    text = model.compose("title\nsave v(xdut.xstart.dis)\n", "h", "n")
    assert "v(xdut.xstart.dis)" in text


@pytest.mark.parametrize("cells, flat", [(".subckt majolica_bias VDD\n.ends\n", True),
                                         (".subckt startup VDD\n.ends\n.subckt majolica_bias VDD\n.ends\n", False)])
def test_flat_is_read_from_the_netlist(tmp_path, cells, flat):
    (tmp_path / "cells.spice").write_text(cells)
    assert model.is_flat(tmp_path / "cells.spice") is flat


def test_a_netlist_without_the_top_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt vtoi VDD\n.ends\n")
    with pytest.raises(model.MeasureError):
        model.is_flat(tmp_path / "cells.spice")
    with pytest.raises(model.MeasureError):
        model.is_flat(tmp_path / "absent.spice")
