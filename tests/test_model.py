import json
import math

import numpy as np
import pytest

from tauringtrim import make_parameters, model
from tauringtrim.model import Corner, ModelError

STRONG = Corner(scale=1e9, vt=0.0, slope=1.3, self_load=0.0, load_exponent=0.0, temp=27)
TYPICAL = Corner(scale=3.5e8, vt=0.44, slope=2.0, self_load=0.016, load_exponent=1.3, temp=27)


def test_units_follow_the_binary_segments():
    assert model.units(0) == 16
    assert model.units(16) == 32
    assert model.units(31) == 47
    assert list(model.units(np.array([1, 2, 8]))) == [17, 18, 24]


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
    assert model.frequency(STRONG, 0.8, 31) / model.frequency(STRONG, 0.8, 0) == pytest.approx(47 / 16)


def test_self_loading_narrows_the_trim_range():
    loaded = Corner(scale=1e9, vt=0.0, slope=1.3, self_load=0.015, load_exponent=0.0, temp=27)
    expected = 47 / 16 * (1 + 16 * 0.015) / (1 + 47 * 0.015)
    assert model.frequency(loaded, 0.8, 31) / model.frequency(loaded, 0.8, 0) == pytest.approx(expected)


def test_self_loading_grows_with_vc():
    def span(vc):
        return model.frequency(TYPICAL, vc, 31) / model.frequency(TYPICAL, vc, 0)

    r_high = 0.016 * (0.9 / 0.8) ** 1.3
    assert span(0.9) == pytest.approx(47 / 16 * (1 + 16 * r_high) / (1 + 47 * r_high))
    assert span(0.7) > span(0.8) > span(0.9)


def test_frequency_is_current_over_swing():
    # strong inversion with vt at 0: I(Vc) / Vc = Vc / n, so f doubles with Vc
    assert model.frequency(STRONG, 0.8, 0) == pytest.approx(1e9 * 16 * 0.8 / 1.3, rel=1e-3)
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
