import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from tauringtrim import make_parameters, model
from tauringtrim.model import Corner, ModelError

STRONG = Corner(scale=1e9, vt=0.0, slope=1.3, self_load=0.0, load_exponent=0.0, temp=27)
TYPICAL = Corner(scale=3.5e8, vt=0.44, slope=2.0, self_load=0.016, load_exponent=1.3, temp=27)


def test_units_follow_the_binary_segments():
    assert model.BASE_UNITS == 24
    assert model.units(0) == 24
    assert model.units(16) == 40
    assert model.units(31) == 55
    assert list(model.units(np.array([1, 2, 8]))) == [25, 26, 32]


def test_base_units_are_the_delay_cells():
    netlist = (Path(__file__).resolve().parents[1] / "xschem" / "delay_cell.sch").read_text()
    assert f"name=tb l=" in netlist
    assert re.search(rf"name=tb l=\S+ w=\S+ ng={model.BASE_UNITS} ", netlist)


@pytest.mark.parametrize("code", [-1, 32, 2.5])
def test_units_refuse_a_code_outside_the_trim(code):
    with pytest.raises(ModelError):
        model.units(code)


def test_load_current_is_square_law_above_threshold():
    assert model.load_current(0.9, 0.4, 1.3, 27) == pytest.approx(0.5 ** 2 / 1.3, rel=1e-3)


def test_load_current_is_exponential_below_threshold():
    # one subthreshold slope n vt ln 10 below, the current falls tenfold
    thermal = model.thermal_voltage(27)
    decade = 1.3 * thermal * math.log(10)
    ratio = model.load_current(0.0, 0.4, 1.3, 27) / model.load_current(-decade, 0.4, 1.3, 27)
    assert ratio == pytest.approx(10, rel=5e-3)


def test_frequency_is_linear_in_units_without_self_loading():
    base = model.BASE_UNITS
    assert model.frequency(STRONG, 0.8, 31) / model.frequency(STRONG, 0.8, 0) == pytest.approx((base + 31) / base)


def test_self_loading_narrows_the_trim_range():
    loaded = Corner(scale=1e9, vt=0.0, slope=1.3, self_load=0.015, load_exponent=0.0, temp=27)
    base, top = model.BASE_UNITS, model.BASE_UNITS + 31
    expected = top / base * (1 + base * 0.015) / (1 + top * 0.015)
    assert model.frequency(loaded, 0.8, 31) / model.frequency(loaded, 0.8, 0) == pytest.approx(expected)


def test_self_loading_grows_with_vc():
    def span(vc):
        return model.frequency(TYPICAL, vc, 31) / model.frequency(TYPICAL, vc, 0)

    r_high = 0.016 * (0.9 / 0.8) ** 1.3
    base, top = model.BASE_UNITS, model.BASE_UNITS + 31
    assert span(0.9) == pytest.approx(top / base * (1 + base * r_high) / (1 + top * r_high))
    assert span(0.7) > span(0.8) > span(0.9)


def test_frequency_is_current_over_swing():
    # strong inversion with vt at 0: I(Vc) / Vc = Vc / n, so f doubles with Vc
    assert model.frequency(STRONG, 0.8, 0) == pytest.approx(1e9 * model.BASE_UNITS * 0.8 / 1.3, rel=1e-3)
    assert model.frequency(STRONG, 1.0, 5) / model.frequency(STRONG, 0.5, 5) == pytest.approx(2.0, rel=1e-3)


def test_kvco_is_the_slope_against_vc():
    # strong inversion: f = k (Vc - vt)^2 / Vc, so df/dVc = f (2 / (Vc - vt) - 1 / Vc)
    corner = Corner(scale=1e9, vt=0.1, slope=1.3, self_load=0.0, load_exponent=0.0, temp=-40)
    f = model.frequency(corner, 0.8, 16)
    assert model.kvco(corner, 0.8, 16) == pytest.approx(f * (2 / 0.7 - 1 / 0.8), rel=1e-3)
    assert model.kvco(TYPICAL, 0.8, 16) > 0


def test_nonpositive_vc_raises():
    with pytest.raises(ModelError):
        model.frequency(TYPICAL, 0.0, 16)


def test_corner_refuses_bad_parameters():
    with pytest.raises(ModelError):
        Corner(scale=-1.0, vt=0.4, slope=1.4, self_load=0.01, load_exponent=1.0, temp=27)
    with pytest.raises(ModelError):
        Corner(scale=1e9, vt=float("nan"), slope=1.4, self_load=0.01, load_exponent=1.0, temp=27)


FITTED = [(vc, code) for code in (8, 24) for vc in (0.65, 0.75, 0.90)]
COMPARED = [(vc, code) for code in (0, 16, 31) for vc in (0.70, 0.80, 0.85)]


@pytest.mark.parametrize("truth", [TYPICAL, Corner(scale=2.6e8, vt=0.5, slope=1.9, self_load=0.017,
                                                   load_exponent=1.5, temp=-40)])
def test_fit_recovers_a_known_corner(truth):
    vc, code = (np.array(values) for values in zip(*FITTED))
    fitted = model.fit(vc, code, model.frequency(truth, vc, code), temp=truth.temp)
    for point in COMPARED:
        assert model.frequency(fitted, *point) == pytest.approx(model.frequency(truth, *point), rel=2e-3)


def test_fit_sees_a_halved_frequency():
    vc, code = (np.array(values) for values in zip(*FITTED))
    fitted = model.fit(vc, code, model.frequency(TYPICAL, vc, code) / 2, temp=27)
    assert model.frequency(fitted, 0.8, 16) == pytest.approx(model.frequency(TYPICAL, 0.8, 16) / 2, rel=2e-3)


def test_fit_refuses_garbled_points():
    vc, code = (np.array(values) for values in zip(*FITTED))
    freq = model.frequency(TYPICAL, vc, code)
    with pytest.raises(ModelError):
        model.fit(vc[:3], code[:3], freq[:3], temp=27)
    with pytest.raises(ModelError):
        model.fit(vc, code, np.where(code == 8, np.nan, freq), temp=27)
    with pytest.raises(ModelError):
        model.fit(vc, code[:5], freq, temp=27)


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.write_parameters({"tt": TYPICAL}, path, source="test")
    assert model.load_parameters(path) == {"tt": TYPICAL}


@pytest.mark.parametrize("text", ["", "{}", '{"corners": {"tt": {"scale": 1}}}'])
def test_garbled_parameters_raise(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(ModelError):
        model.load_parameters(path)


def test_committed_parameters_cover_every_corner():
    corners = model.load_parameters()
    assert set(corners) == set(model.CORNERS)
    assert "make_parameters" in json.loads(model.PARAMETERS.read_text())["generated_by"]


def test_bench_figures_make_a_corner(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("compared vc 0.70 code  0: transistors 0.6 GHz\nerror_pct = 1.2\nscale_ghz = 0.35\n"
                   "vt_v = 0.44\nslope = 2.0\nself_load = 0.016\nload_exponent = 1.3\ntemp_c = 27\n")
    assert make_parameters.corner_parameters(make_parameters.figures(log)) == TYPICAL


def test_bench_log_without_a_figure_raises(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("error_pct = 1.2\nscale_ghz = 0.35\nvt_v = 0.4\n")
    with pytest.raises(ModelError):
        make_parameters.corner_parameters(make_parameters.figures(log))


def trim_codes(scale, self_load, weights, base=model.BASE_UNITS):
    truth = model.TrimFit(scale=scale, self_load=self_load, weights=tuple(weights), base=base, rms_pct=0.0)
    return truth.frequency(np.arange(32))


def test_trim_fit_recovers_segment_weights():
    weights = (0.8, 1.9, 3.5, 7.4, 15.7)
    fit = model.fit_trim(trim_codes(60e6, 0.014, weights))
    assert fit.weights == pytest.approx(weights, rel=1e-4)
    assert fit.self_load == pytest.approx(0.014, rel=1e-4)
    assert fit.rms_pct < 1e-4
    assert fit.weight_error_pct() == pytest.approx(20.0, rel=1e-3)


def test_trim_fit_of_equal_units_has_no_weight_error():
    fit = model.fit_trim(trim_codes(50e6, 0.008, model.SEGMENT_UNITS, base=20), base=20)
    assert fit.weight_error_pct() < 1e-3
    assert fit.self_load == pytest.approx(0.008, rel=1e-4)


def test_common_weight_factor_leaves_no_spread():
    # every segment unit 0.92 of a base unit: each weight misses its count by 8%, the spread is nil
    fit = model.fit_trim(trim_codes(50e6, 0.009, [0.92 * units for units in model.SEGMENT_UNITS]))
    assert fit.weight_error_pct() == pytest.approx(8.0, rel=1e-3)
    assert fit.unit_weight() == pytest.approx(0.92, rel=1e-4)
    assert fit.weight_spread_pct() < 1e-3


def test_light_first_segment_shows_in_the_spread():
    weights = (0.9, 2, 4, 8, 16)
    fit = model.fit_trim(trim_codes(50e6, 0.009, weights))
    unit = 30.9 / 31
    assert fit.weight_spread_pct() == pytest.approx((1 - 0.9 / unit) * 100, rel=1e-3)


def test_trim_fit_sees_swapped_segments():
    # segments 3 and 4 swapped: the weights follow the circuit, not the code
    freqs = trim_codes(50e6, 0.01, (1, 2, 4, 16, 8))
    fit = model.fit_trim(freqs)
    assert fit.weights[3] == pytest.approx(16, rel=1e-3)
    assert fit.weight_error_pct() == pytest.approx(100.0, rel=1e-3)


@pytest.mark.parametrize("freqs", [np.linspace(1e9, 2e9, 31), np.r_[np.linspace(1e9, 2e9, 31), np.nan],
                                   np.r_[np.linspace(1e9, 2e9, 31), -1.0]])
def test_trim_fit_refuses_a_short_or_garbled_run(freqs):
    with pytest.raises(model.ModelError):
        model.fit_trim(freqs)


def test_first_step_and_window_of_equal_units():
    assert model.largest_step(16, 0.0) == pytest.approx(1 / 16)
    assert model.largest_step(20, 0.01) == pytest.approx(1 / (20 * 1.21))
    assert model.trim_window(16, 0.0) == pytest.approx(47 / 16)
    freqs = trim_codes(50e6, 0.012, model.SEGMENT_UNITS, base=22)
    assert model.trim_window(22, 0.012) == pytest.approx(freqs[31] / freqs[0])
    assert model.largest_step(22, 0.012) == pytest.approx(freqs[1] / freqs[0] - 1)
