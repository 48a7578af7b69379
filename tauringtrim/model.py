import json
import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

BOLTZMANN_EV = 8.617333262e-5


def _base_units():
    """The base count of the delay cell's generator, so that the model and the circuit cannot disagree."""
    text = (Path(__file__).resolve().parents[1] / "xschem" / "units.py").read_text()
    return int(re.search(r"^BASE_UNITS = (\d+)$", text, re.M).group(1))


BASE_UNITS = _base_units()
SEGMENT_UNITS = (1, 2, 4, 8, 16)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
PARAMETERS = Path(__file__).with_name("model_parameters.json")
VC_REFERENCE = 0.8


class ModelError(ValueError):
    """The model cannot give a figure for these inputs."""


@dataclass(frozen=True)
class Corner:
    """Fitted parameters of one corner.

    scale  frequency scale (Hz) at one unit with no self-loading
    vt     load threshold (V)
    slope  slope factor n of the load's current law
    self_load  each unit's own load against the fixed node capacitance (r), at Vc 0.80 V
    load_exponent  growth of r with Vc, r (Vc / 0.80 V)^m
    temp   temperature (C)
    """
    scale: float
    vt: float
    slope: float
    self_load: float
    load_exponent: float
    temp: float

    def __post_init__(self):
        for name, value in asdict(self).items():
            if not math.isfinite(value):
                raise ModelError(f"{name} is {value}")
        if self.scale <= 0 or self.slope <= 0 or self.self_load < 0 or self.temp < -273.15:
            raise ModelError(f"parameters out of range: {self}")


def units(code):
    """Conducting load units at a code: the base units and every segment switched on."""
    code = np.asarray(code)
    if np.any((code < 0) | (code > 31) | (code != np.round(code))):
        raise ModelError(f"code must be an integer 0..31, not {code}")
    return _conducting(BASE_UNITS, SEGMENT_UNITS, code.astype(int))


def _conducting(base, weights, code):
    """base plus the weight of every segment whose bit is set in the integer code."""
    return base + sum(weight * ((code >> bit) & 1) for bit, weight in enumerate(weights))


def thermal_voltage(temp):
    return BOLTZMANN_EV * (temp + 273.15)


def load_current(vc, vt, slope, temp):
    """Drain current of a saturated load unit at Vsg = Vc, in units of beta/2 (V^2).

    The EKV interpolation: exponential below vt, (vc - vt)^2 well above it, and smooth through
    moderate inversion, where the load sits at the bottom of the Vc range at the slow corners.
    """
    knee = 2 * slope * thermal_voltage(temp)
    return (knee * np.logaddexp(0, (np.asarray(vc) - vt) / knee)) ** 2 / slope


def frequency(corner, vc, code):
    """Ring frequency (Hz) at control voltage vc (V) and trim code.

    A stage's delay is its node capacitance times the swing over the tail current. The replica
    makes the swing Vc and the tail current that of the loads at Vsg = Vc, so

        f = scale * N / (1 + r N) * I(Vc) / Vc

    with N conducting units, each adding r of the fixed node capacitance through its own diode
    gate. That gate charges more as the load goes deeper into inversion, so r grows with Vc.
    """
    vc = np.asarray(vc, dtype=float)
    if np.any(vc <= 0):
        raise ModelError(f"Vc must be positive, not {vc}")
    n = units(code)
    self_load = corner.self_load * (vc / VC_REFERENCE) ** corner.load_exponent
    trim = n / (1 + self_load * n)
    return corner.scale * trim * load_current(vc, corner.vt, corner.slope, corner.temp) / vc


def kvco(corner, vc, code, delta=1e-3):
    """Slope of frequency against Vc (Hz/V), by a central difference."""
    return (frequency(corner, vc + delta, code) - frequency(corner, vc - delta, code)) / (2 * delta)


def fit(vc, code, freq, temp):
    """Least-squares fit of one corner's parameters to transistor frequencies, in relative error."""
    from scipy.optimize import least_squares

    vc, code, freq = (np.asarray(values, dtype=float) for values in (vc, code, freq))
    if not (vc.shape == code.shape == freq.shape) or vc.size < 5:
        raise ModelError(f"a fit needs at least 5 points of equal count, not {vc.size}, {code.size}, {freq.size}")
    if np.any(~np.isfinite(freq)) or np.any(freq <= 0):
        raise ModelError("every frequency must be positive and finite")

    def corner(x):
        return Corner(scale=math.exp(x[0]), vt=x[1], slope=x[2], self_load=x[3], load_exponent=x[4], temp=temp)

    def residual(x):
        return frequency(corner(x), vc, code) / freq - 1

    start = [0.0, 0.4, 1.5, 0.015, 1.0]
    start[0] = math.log(freq[0] / frequency(corner(start), vc[0], code[0]))
    lower, upper = [-np.inf, 0.0, 1.0, 0.0, -2.0], [np.inf, 0.8, 3.0, 0.2, 6.0]
    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac")
    if not result.success:
        raise ModelError(f"fit did not converge: {result.message}")
    return corner(result.x)


def load_parameters(path=PARAMETERS):
    """Every corner's fitted parameters from the committed file."""
    try:
        table = json.loads(Path(path).read_text())["corners"]
        return {name: Corner(**table[name]) for name in table}
    except (OSError, KeyError, TypeError, json.JSONDecodeError) as error:
        raise ModelError(f"cannot read model parameters from {path}: {error}") from error


def write_parameters(corners, path=PARAMETERS, source=""):
    table = {name: asdict(corner) for name, corner in corners.items()}
    text = json.dumps({"generated_by": source, "corners": table}, indent=2) + "\n"
    Path(path).write_text(text)


@dataclass(frozen=True)
class TrimFit:
    """A corner's 32 trim codes at one Vc, fitted with one weight per segment.

    f = scale x / (1 + self_load x), x = base + sum of weight_k bit_k
    """
    scale: float
    self_load: float
    weights: tuple
    base: int
    rms_pct: float

    def units(self, code):
        return _conducting(self.base, self.weights, np.asarray(code).astype(int))

    def frequency(self, code):
        x = self.units(code)
        return self.scale * x / (1 + self.self_load * x)

    def per_unit(self):
        """Each segment's fitted weight over its unit count."""
        return tuple(weight / count for weight, count in zip(self.weights, SEGMENT_UNITS))

    def weight_error_pct(self):
        """Worst departure of a segment's fitted weight from its unit count."""
        return max(abs(share - 1) * 100 for share in self.per_unit())

    def unit_weight(self):
        """Mean weight of one segment unit against one base unit: the sum of the weights over the 31 units."""
        return sum(self.weights) / sum(SEGMENT_UNITS)

    def weight_spread_pct(self):
        """Worst departure of a segment's weight per unit from the mean unit weight of the five segments.

        A factor common to all five segments cancels here. With identical units it is set by the trim law
        rather than by the units, since f = scale x / (1 + self_load x) is not exact over the codes."""
        unit = self.unit_weight()
        return max(abs(share / unit - 1) * 100 for share in self.per_unit())


def fit_trim(freqs, base=BASE_UNITS):
    """Fits scale, self-loading and the five segment weights to the frequencies of codes 0..31."""
    from scipy.optimize import least_squares

    freqs = np.asarray(freqs, dtype=float)
    if freqs.shape != (32,):
        raise ModelError(f"a trim fit needs the 32 codes, not {freqs.size} frequencies")
    if np.any(~np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ModelError("every frequency must be positive and finite")
    codes = np.arange(32)

    def model(x):
        return TrimFit(scale=x[0] * freqs[0], self_load=x[1], weights=tuple(x[2:]), base=base, rms_pct=0.0)

    def residual(x):
        return model(x).frequency(codes) / freqs - 1

    start = [1 / base, 0.01, *SEGMENT_UNITS]
    result = least_squares(residual, start, bounds=([0, 0, *[0] * 5], [np.inf, 1, *[64] * 5]), x_scale="jac")
    if not result.success:
        raise ModelError(f"trim fit did not converge: {result.message}")
    rms = float(np.sqrt(np.mean(result.fun ** 2)) * 100)
    return TrimFit(scale=result.x[0] * freqs[0], self_load=float(result.x[1]), weights=tuple(map(float, result.x[2:])),
                   base=base, rms_pct=rms)


def largest_step(base, self_load):
    """Largest step of a trim of equal units: the first, 1 / (N (1 + (N + 1) r))."""
    return 1 / (base * (1 + (base + 1) * self_load))


def trim_window(base, self_load):
    """f(31) / f(0) of a trim of equal units."""
    top = base + sum(SEGMENT_UNITS)
    return top / base * (1 + base * self_load) / (1 + top * self_load)
