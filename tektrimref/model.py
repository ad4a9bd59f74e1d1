import dataclasses
import json
import math
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import code
from .figures import TARGET
from .tc_trim import COLD, HOT, chord, corrected_code, drift_pct, tc_code
from .tc_yield import TARGETS as TC_TARGETS
from .tc_yield import within
from .trim import TC_HIGHEST, closest_code
from .tree import OUTPUTS as TREE_OUTPUTS
from .trim_range import SUPPLIES, TEMPERATURES

REFERENCE_TEMPERATURE = 27.0
REFERENCE_SUPPLY = 1.2
FIT_TEMPERATURES = (-40, 27, 125)
REFERENCE_INDEX = FIT_TEMPERATURES.index(REFERENCE_TEMPERATURE)
END_INDICES = [index for index in range(len(FIT_TEMPERATURES)) if index != REFERENCE_INDEX]
UNITS = 64

SOURCE_UNITS = np.array([1, 2, 4, 8])
SINK_UNITS = np.array([1, 2, 4, 8, 1])    # bits 0 to 3, then the extra unit
SOURCE_TOTAL = int(SOURCE_UNITS.sum())
SINK_TOTAL = int(SINK_UNITS.sum())

CODES = np.arange(code.LOWEST, code.HIGHEST + 1)

# second output: 49 main units stay on vbp, the TC groups of bits 0 to 3 take vbp or vbc
TC_UNITS = np.array([1, 2, 4, 8])
VBP_UNITS = UNITS - int(TC_UNITS.sum())


class ModelError(ValueError):
    """A fit that the block runs do not determine, or a parameter that is missing or not finite."""


# SWITCH MATRICES

def switches(k):
    """Source bits (sp0..sp3) and sink bits (sn0..sn3, snx) that are on at signed code k, as 0 or 1."""
    b4, b3, b2, b1, b0 = code.bits(code.encode(k))
    magnitude = np.array([b0, b1, b2, b3])
    return magnitude * (1 - b4), np.append(magnitude * b4, b4)


SOURCE_ON = np.array([switches(k)[0] for k in CODES])
SINK_ON = np.array([switches(k)[1] for k in CODES])

# log of the sink units on at each code over each on bit's own units
SINK_SPREAD = SINK_ON * np.log(np.maximum(SINK_ON @ SINK_UNITS, 1)[:, np.newaxis] / SINK_UNITS)


# KIT MISMATCH TERMS
# as the kit's lv MOS mismatch library draws them: threshold and current factor scale with
# 1/sqrt(m w l), while dW and dL are drawn once an instance and shared by its m copies

@dataclass(frozen=True)
class Mismatch:
    threshold: float    # V um
    factor: float       # um, relative
    width: float        # m
    length: float       # m

    def sigmas(self, width, length, multiplier=1):
        """Standard deviations of delvto (V), factuo, w (m) and l (m) for one instance."""
        root = math.sqrt(multiplier * width * length * 1e12)
        return np.array([self.threshold / root, self.factor / root, self.width, self.length])


NMOS = Mismatch(threshold=3.9e-3, factor=0.005, width=4e-9, length=2e-9)
PMOS = Mismatch(threshold=2.2e-3, factor=0.0033, width=4e-9, length=2e-9)


def instance_terms(sensitivity, sigmas):
    """Relative current error of one instance for one standard normal draw of each of its four terms, from its four
    sensitivities (per V, per unit, per m, per m)."""
    terms = np.asarray(sensitivity, dtype=float) * np.asarray(sigmas, dtype=float)
    if terms.shape != (4,) or not np.all(np.isfinite(terms)):
        raise ModelError(f"four finite mismatch terms are needed, got {terms}")
    return terms


def instance_sigma(sensitivity, sigmas):
    """Relative current sigma of one instance: the root sum of squares of its instance_terms."""
    return float(np.sqrt(np.sum(instance_terms(sensitivity, sigmas) ** 2)))


def group_terms(sensitivity, sigmas, count):
    """Relative output error of count equal instances for one standard normal draw of each of the four terms, from
    the response to all of them moved together.

    Each instance carries a count-th of the group's response and draws its own values, so each term's variance adds
    count times over: the term is sensitivity x sigma / sqrt(count).
    """
    if count < 1:
        raise ModelError("a group needs at least one instance")
    return instance_terms(np.asarray(sensitivity, dtype=float) / count, sigmas) * math.sqrt(count)


def group_sigma(sensitivity, sigmas, count):
    """Relative output sigma from count equal instances: the root sum of squares of their group_terms."""
    return float(np.linalg.norm(group_terms(sensitivity, sigmas, count)))


def spread_covariance(rows):
    """Covariance of a relative error over the fit temperatures from its independent terms, one row a term and
    one column a fit temperature."""
    rows = np.asarray(rows, dtype=float).reshape(-1, len(FIT_TEMPERATURES))
    if not np.all(np.isfinite(rows)):
        raise ModelError(f"mismatch terms over temperature {rows.tolist()} are not finite")
    return tuple(tuple(float(value) for value in row) for row in rows.T @ rows)


def check_covariance(covariance, sigma, name):
    """An empty covariance, or one over the fit temperatures whose 27 C variance is sigma squared."""
    if np.size(covariance) == 0:
        return
    covariance = np.asarray(covariance, dtype=float)
    size = len(FIT_TEMPERATURES)
    if covariance.shape != (size, size) or not np.allclose(covariance, covariance.T, rtol=1e-9, atol=0):
        raise ModelError(f"{name} covariance is not symmetric {size} x {size}")
    if not math.isclose(covariance[REFERENCE_INDEX, REFERENCE_INDEX], sigma ** 2, rel_tol=1e-6, abs_tol=1e-15):
        raise ModelError(f"{name} covariance at 27 C, {covariance[REFERENCE_INDEX, REFERENCE_INDEX]:.4g}, is not "
                         f"the square of its sigma {sigma:.4g}")


# PARAMETERS

@dataclass(frozen=True)
class Parameters:
    i0: float                   # A, Ibase at 27 C and 1.2 V, off-unit leakage excluded
    a1: float                   # 1/K
    a2: float                   # 1/K^2
    s: float                    # 1/V
    source: tuple               # bit weights in Ibase/64 at 27 C, bits 1, 2, 4, 8
    sink: tuple                 # bits 1, 2, 4, 8 and the extra unit
    source_tc: float            # 1/K
    sink_tc: float              # 1/K
    source_leak: float          # A per off unit at 27 C
    source_leak_rate: float     # 1/K
    sink_leak: float
    sink_leak_rate: float
    transfer: float = 1.0       # share of an array step that reaches the output past the cascode
    sink_compression: float = 0.0   # sink unit loss per e-fold of the sink units on
    sigma_core: float = 0.0     # relative, common to Ibase and every unit through vbp, at 27 C
    sigma_mirror: float = 0.0   # relative, the output mirror's devices, Ibase alone
    sigma_source_unit: float = 0.0
    sigma_sink_unit: float = 0.0
    core_covariance: tuple = ()     # the core's relative error at the fit temperatures; empty keeps its 27 C draw

    def __post_init__(self):
        for field in dataclasses.fields(self):
            values = np.asarray(getattr(self, field.name), dtype=float)
            if not np.all(np.isfinite(values)):
                raise ModelError(f"parameter {field.name} is not finite")
        if np.shape(self.source)[-1:] != (4,) or np.shape(self.sink)[-1:] != (5,):
            raise ModelError("the model needs four source weights and five sink weights")
        check_covariance(self.core_covariance, self.sigma_core, "the core's")

    def to_dict(self):
        return to_dict(self)

    @classmethod
    def from_dict(cls, values):
        return from_dict(cls, values)


@dataclass(frozen=True)
class SecondOutput:
    """The second output's own terms. Its arrays are output 1's blocks on the same vbp, vcp and x, so their
    weights, transfer, compression and leakage are taken from output 1's fit, not fitted again."""
    ratio: float                # a unit on vbc over a unit on vbp at 27 C and 1.2 V, same drain voltage
    b1: float                   # 1/K
    b2: float                   # 1/K^2
    s: float                    # 1/V
    tc: tuple                   # TC groups of bits 0 to 3 in units, moved from vbp to vbc
    sigma_loop: float = 0.0     # relative, the CTAT loop's devices, every unit on vbc alike, at 27 C
    loop_covariance: tuple = ()     # the loop's relative error at the fit temperatures; empty keeps its 27 C draw

    def __post_init__(self):
        for field in dataclasses.fields(self):
            if not np.all(np.isfinite(np.asarray(getattr(self, field.name), dtype=float))):
                raise ModelError(f"second output parameter {field.name} is not finite")
        if np.shape(self.tc)[-1:] != (4,):
            raise ModelError("the second output needs four TC group weights")
        if not np.all(np.asarray(self.ratio) > 0):
            raise ModelError(f"unit ratio {self.ratio} is not positive")
        check_covariance(self.loop_covariance, self.sigma_loop, "the loop's")

    def to_dict(self):
        return to_dict(self)

    @classmethod
    def from_dict(cls, values):
        return from_dict(cls, values)


def to_dict(parameters):
    return {field.name: np.asarray(getattr(parameters, field.name)).tolist()
            for field in dataclasses.fields(parameters)}


def from_dict(kind, values):
    names = [field.name for field in dataclasses.fields(kind)]
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    try:
        fields = {name: np.asarray(values[name], dtype=float) for name in names}
    except (TypeError, ValueError) as error:
        raise ModelError(f"a parameter is not a number: {error}") from None
    for name, value in fields.items():
        fields[name] = tuple(map(tuple, value.tolist())) if value.ndim == 2 else (
            tuple(value.tolist()) if value.ndim else float(value))
    return kind(**fields)


def save(parameters, path, second=None, **extra):
    contents = {"parameters": parameters.to_dict(), **extra}
    if second is not None:
        contents["second"] = second.to_dict()
    Path(path).write_text(json.dumps(contents, indent=1) + "\n")


def read_json(path, key):
    try:
        text = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    if not isinstance(text, dict) or key not in text:
        raise ModelError(f"{path} holds no {key}")
    return text[key]


def load(path):
    """Parameters from a model.json written by the model bench."""
    return Parameters.from_dict(read_json(path, "parameters"))


def load_second(path):
    """The second output's terms from a model.json written by the model bench."""
    return SecondOutput.from_dict(read_json(path, "second"))


# THE MODEL
# Iout = Ibase(T, V) (1 + t (Sp wp - Sn wn)/64) + leakage of the off units
# Ibase(T, V) = I0 (1 + a1 dT + a2 dT^2)(1 + s dV)
# wp, wn = w27 (1 + tc dT), each sink bit's weight less c ln(Sn/n) for its n units

def ibase(parameters, temperature=REFERENCE_TEMPERATURE, supply=REFERENCE_SUPPLY):
    dt = temperature - REFERENCE_TEMPERATURE
    dv = supply - REFERENCE_SUPPLY
    return np.asarray(parameters.i0) * (1 + parameters.a1 * dt + parameters.a2 * dt ** 2) * (1 + parameters.s * dv)


def weights(at_reference, tc, temperature):
    return np.asarray(at_reference) * (1 + tc * (temperature - REFERENCE_TEMPERATURE))


def leakage(at_reference, rate, temperature):
    """Leakage of one off unit, exponential in temperature."""
    return at_reference * math.exp(rate * (temperature - REFERENCE_TEMPERATURE))


def currents(parameters, temperature=REFERENCE_TEMPERATURE, supply=REFERENCE_SUPPLY):
    """Output current at all 32 codes in signed order, along the last axis."""
    source = weights(parameters.source, parameters.source_tc, temperature) @ SOURCE_ON.T
    sink = (weights(parameters.sink, parameters.sink_tc, temperature)
            @ (SINK_ON * (1 - parameters.sink_compression * SINK_SPREAD)).T)
    steps = parameters.transfer * (source - sink) / UNITS

    off_source = SOURCE_TOTAL - SOURCE_ON @ SOURCE_UNITS
    off_sink = SINK_TOTAL - SINK_ON @ SINK_UNITS
    leaks = (off_source * leakage(parameters.source_leak, parameters.source_leak_rate, temperature)
             - off_sink * leakage(parameters.sink_leak, parameters.sink_leak_rate, temperature))

    return np.asarray(ibase(parameters, temperature, supply))[..., np.newaxis] * (1 + steps) + leaks


def current(parameters, k, temperature=REFERENCE_TEMPERATURE, supply=REFERENCE_SUPPLY):
    if not code.LOWEST <= k <= code.HIGHEST:
        raise ValueError(f"signed code {k} is outside {code.LOWEST}..{code.HIGHEST}")
    return currents(parameters, temperature, supply)[..., k - code.LOWEST]


# THE SECOND OUTPUT
# Iout2 = Ibase(T, V) (1 + t (Sp wp - Sn wn)/64 + (r(T, V) - 1) sum c_i w_i / 64) + leakage of the off units
# r(T, V) = r0 (1 + b1 dT + b2 dT^2)(1 + s_c dV), a unit on vbc over a unit on vbp
# w_i the units of TC group i, ideally 1, 2, 4 and 8, c_i the TC code's bits

def unit_ratio(second, temperature=REFERENCE_TEMPERATURE, supply=REFERENCE_SUPPLY):
    dt = temperature - REFERENCE_TEMPERATURE
    dv = supply - REFERENCE_SUPPLY
    return np.asarray(second.ratio) * (1 + second.b1 * dt + second.b2 * dt ** 2) * (1 + second.s * dv)


def tc_bits(value):
    """Bits c0..c3 of a TC code, or of one TC code a sample, along the last axis."""
    value = np.asarray(value)
    if np.any(value < 0) or np.any(value > TC_HIGHEST) or np.any(value != np.round(value)):
        raise ValueError(f"TC code {value} is outside 0..{TC_HIGHEST}")
    return (value.astype(int)[..., np.newaxis] >> np.arange(4)) & 1


def second_currents(parameters, second, tc, temperature=REFERENCE_TEMPERATURE, supply=REFERENCE_SUPPLY):
    """Second output at all 32 codes of its word in signed order, along the last axis, at TC code tc."""
    moved = np.sum(tc_bits(tc) * np.asarray(second.tc), axis=-1)
    tc_step = (unit_ratio(second, temperature, supply) - 1) * moved / UNITS
    return (currents(parameters, temperature, supply)
            + np.asarray(ibase(parameters, temperature, supply) * tc_step)[..., np.newaxis])


# FITS

def fit_drift(temperatures, at_temperature, supplies, at_supply, name="Ibase"):
    """Value at 27 C and 1.2 V, its linear and square terms from runs at 1.2 V over temperature, and its
    supply term from runs at 27 C over supply, each term relative."""
    dt = np.asarray(temperatures, dtype=float) - REFERENCE_TEMPERATURE
    value = np.asarray(at_temperature, dtype=float)
    terms = np.column_stack([np.ones_like(dt), dt, dt ** 2])
    if len(dt) != len(value) or np.linalg.matrix_rank(terms) < 3:
        raise ModelError(f"{name} over temperature needs three distinct temperatures")
    c0, c1, c2 = np.linalg.lstsq(terms, value, rcond=None)[0]
    if not c0 > 0:
        raise ModelError(f"fitted {name} at 27 C, {c0}, is not positive")

    dv = np.asarray(supplies, dtype=float) - REFERENCE_SUPPLY
    value = np.asarray(at_supply, dtype=float)
    terms = np.column_stack([np.ones_like(dv), dv])
    if len(dv) != len(value) or np.linalg.matrix_rank(terms) < 2:
        raise ModelError(f"{name} over supply needs two distinct supplies")
    d0, d1 = np.linalg.lstsq(terms, value, rcond=None)[0]
    fitted = (float(c0), float(c1 / c0), float(c2 / c0), float(d1 / d0))
    if not all(math.isfinite(value) for value in fitted) or not d0 > 0:
        raise ModelError(f"{name} runs {at_temperature} and {at_supply} give no finite fit")
    return fitted


def fit_ibase(temperatures, at_temperature, supplies, at_supply):
    """I0, a1, a2 from runs at 1.2 V over temperature, and s from runs at 27 C over supply."""
    return fit_drift(temperatures, at_temperature, supplies, at_supply)


def fit_unit_ratio(temperatures, at_temperature, supplies, at_supply):
    """r0, b1, b2 and s_c of a unit on vbc over a unit on vbp."""
    return fit_drift(temperatures, at_temperature, supplies, at_supply, "the vbc unit ratio")


def tc_steps(off, on, main):
    """Each TC group's step in units of main/64, from the block with TC code 0 (off) and each bit alone (on),
    at each fit temperature (rows)."""
    on = np.asarray(on, dtype=float)
    off = np.asarray(off, dtype=float)[..., np.newaxis]
    main = np.asarray(main, dtype=float)[..., np.newaxis]
    if on.shape[-1:] != (4,) or not all(np.all(np.isfinite(value)) for value in (on, off, main)):
        raise ModelError(f"TC block currents {on.tolist()} do not fit four groups, or are not finite")
    if np.any(main <= 0):
        raise ModelError("the main device's current is not positive")
    return (on - off) / (main / UNITS)


def fit_tc_weights(ratios, steps):
    """Units of each TC group, least squares of step = w (r - 1) over the fit temperatures.

    Near 27 C the unit ratio lies close to 1, so the cold and hot runs carry the fit.
    """
    excess = np.asarray(ratios, dtype=float) - 1
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (len(excess), 4) or not np.all(np.isfinite(steps)) or not np.all(np.isfinite(excess)):
        raise ModelError(f"TC steps {steps.tolist()} do not fit four groups at {len(excess)} temperatures")
    if not excess @ excess > 1e-6:
        raise ModelError(f"unit ratios {np.asarray(ratios).tolist()} stay at 1, so no TC group moves")
    return tuple(float(value) for value in excess @ steps / (excess @ excess))


def unit_leakage(off, units):
    """Leakage per off unit from a block's current with every bit off."""
    return np.asarray(off, dtype=float) / units


def bit_weights(on, off, main, units):
    """Each bit's weight in units of main/64, its own units' off-leakage added back.

    on[..., bit] is the block's current with that bit alone on, off the current with every bit
    off, main the output mirror's current.
    """
    on = np.asarray(on, dtype=float)
    off = np.asarray(off, dtype=float)[..., np.newaxis]
    main = np.asarray(main, dtype=float)[..., np.newaxis]
    if on.shape[-1:] != np.shape(units) or not all(np.all(np.isfinite(value)) for value in (on, off, main)):
        raise ModelError(f"block currents {on.tolist()} do not fit {len(units)} bits, or are not finite")
    if np.any(main <= 0):
        raise ModelError("the main device's current is not positive")
    leak = off / np.sum(units)
    return (on - off + np.asarray(units) * leak) / (main / UNITS)


def fit_weights(temperatures, bit_weight):
    """Weights at 27 C and one relative temperature term shared by the side's bits."""
    temperatures = np.asarray(temperatures, dtype=float)
    bit_weight = np.asarray(bit_weight, dtype=float)
    if not np.all(np.isfinite(bit_weight)):
        raise ModelError(f"bit weights {bit_weight.tolist()} are not finite")
    reference = np.flatnonzero(temperatures == REFERENCE_TEMPERATURE)
    others = np.flatnonzero(temperatures != REFERENCE_TEMPERATURE)
    if len(reference) != 1 or len(others) < 1 or bit_weight.shape[0] != len(temperatures):
        raise ModelError("the weights need a run at 27 C and at least one at another temperature")
    at_reference = bit_weight[reference[0]]

    # least squares of w(T) - w27 = w27 tc dT over every bit, so a dead bit neither divides nor counts
    dt = temperatures[others, np.newaxis] - REFERENCE_TEMPERATURE
    slope = (dt * at_reference).ravel()
    if not slope @ slope > 0:
        raise ModelError("every bit weight at 27 C is zero, so the weights give no temperature term")
    tc = float(slope @ (bit_weight[others] - at_reference).ravel() / (slope @ slope))
    return tuple(float(value) for value in at_reference), tc


def fit_compression(bit_weight, all_weight, units):
    """Sink unit loss per e-fold of the units on, from each bit alone and from every bit on."""
    bit_weight = np.asarray(bit_weight, dtype=float)
    spread = np.log(np.sum(units) / np.asarray(units)) @ bit_weight
    if bit_weight.shape != np.shape(units) or not spread > 0 or not math.isfinite(all_weight):
        raise ModelError(f"sink weights {bit_weight} and {all_weight} do not determine the compression")
    return float((bit_weight.sum() - all_weight) / spread)


def fit_transfer(step, up, down):
    """Share of a current step injected at x that reaches the output, from injections of +step and -step."""
    transfer = (up - down) / (2 * step)
    if not 0.5 < transfer < 1.5:
        raise ModelError(f"cascode transfer {transfer} from {up} and {down} is not near 1")
    return float(transfer)


def fit_leakage(temperatures, per_unit):
    """Leakage per off unit at 27 C and its rate, least squares in the current itself.

    Least squares in the log would give the cold point, which lies near the simulator's own
    resolution, as much weight as the hot one.
    """
    temperatures = np.asarray(temperatures, dtype=float)
    per_unit = np.asarray(per_unit, dtype=float)
    hottest = np.argmax(temperatures)
    if (len(temperatures) < 3 or len(per_unit) != len(temperatures) or not np.all(np.isfinite(per_unit))
            or not per_unit[hottest] > 0):
        raise ModelError(f"leakage {per_unit} does not determine an exponential")
    dt = temperatures - REFERENCE_TEMPERATURE

    def residual(rate):
        shape = np.exp(rate * dt)
        scale = (shape @ per_unit) / (shape @ shape)
        return np.sum((per_unit - scale * shape) ** 2), scale

    # golden-section search over the rate, bounded by one decade per 230 K and one per 11.5 K
    low, high = 0.01, 0.2
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if residual(left)[0] < residual(right)[0]:
            high = right
        else:
            low = left
    rate = (low + high) / 2
    if min(rate - 0.01, 0.2 - rate) < 1e-4:
        raise ModelError(f"leakage {per_unit} gives a rate at the edge of the search, {rate:.4g} /K")
    return float(residual(rate)[1]), float(rate)


# SAMPLES

@dataclass(frozen=True)
class Draws:
    core: np.ndarray            # (count,)
    mirror: np.ndarray          # (count,)
    source_units: np.ndarray    # (count, 15)
    copy_units: np.ndarray      # (count, 4), the sink reference's PMOS copy
    diode_units: np.ndarray     # (count, 4), the sink reference's NMOS diode
    sink_units: np.ndarray      # (count, 16)
    core_ends: np.ndarray       # (count, 2), the core's error at -40 and 125 C


def draw(parameters, count, seed):
    """Relative current errors of the mismatch samples, standard normal draws scaled by the fitted sigmas."""
    return draw_from(parameters, count, np.random.default_rng(seed))


def draw_from(parameters, count, generator):
    """The draws in a fixed order; the core's ends come last, so that every other draw keeps its seed's values."""
    core = generator.standard_normal(count) * parameters.sigma_core
    return Draws(
        core=core,
        mirror=generator.standard_normal(count) * parameters.sigma_mirror,
        source_units=generator.standard_normal((count, SOURCE_TOTAL)) * parameters.sigma_source_unit,
        copy_units=generator.standard_normal((count, 4)) * parameters.sigma_source_unit,
        diode_units=generator.standard_normal((count, 4)) * parameters.sigma_sink_unit,
        sink_units=generator.standard_normal((count, SINK_TOTAL)) * parameters.sigma_sink_unit,
        core_ends=end_draws(parameters.sigma_core, parameters.core_covariance, core,
                            generator.standard_normal((count, len(END_INDICES)))),
    )


def end_draws(sigma, covariance, at_reference, normals):
    """A draw's relative error at the cold and hot fit temperatures, from its error at 27 C.

    Without a covariance the draw keeps its 27 C value. With one, the ends take their regression on the 27 C
    error, and the rest of their covariance comes from normals of their own, one column an end.
    """
    at_reference = np.asarray(at_reference, dtype=float)
    if np.size(covariance) == 0:
        return np.repeat(at_reference[:, np.newaxis], len(END_INDICES), axis=-1)
    covariance = np.asarray(covariance, dtype=float)
    across = covariance[END_INDICES, REFERENCE_INDEX]
    ends = covariance[np.ix_(END_INDICES, END_INDICES)]
    if sigma > 0:
        slope = across / sigma ** 2
        ends = ends - np.outer(across, across) / sigma ** 2
    else:
        slope = np.zeros(len(END_INDICES))
    values, vectors = np.linalg.eigh(ends)
    factor = vectors * np.sqrt(np.clip(values, 0, None))
    return at_reference[:, np.newaxis] * slope + np.asarray(normals, dtype=float) @ factor.T


def reshaped(linear, square, ends):
    """Linear and square terms, one of each a sample, of a drift 1 + linear dT + square dT^2 that is
    multiplied by ends[:, 0] at the cold and by ends[:, 1] at the hot fit temperature, and kept at 27 C.

    A sample's drift is then the quadratic through its own three fit temperatures, as the fit makes the
    nominal one.
    """
    cold, hot = np.asarray(FIT_TEMPERATURES)[END_INDICES] - REFERENCE_TEMPERATURE
    ends = np.asarray(ends, dtype=float)
    moved_cold = (1 + linear * cold + square * cold ** 2) * ends[:, 0] - 1
    moved_hot = (1 + linear * hot + square * hot ** 2) * ends[:, 1] - 1
    determinant = cold * hot ** 2 - hot * cold ** 2
    return ((moved_cold * hot ** 2 - moved_hot * cold ** 2) / determinant,
            (moved_hot * cold - moved_cold * hot) / determinant)


def bit_means(units, sizes):
    """Mean of the units' errors over each bit, the units taken in bit order."""
    edges = np.cumsum(np.concatenate([[0], sizes]))
    return np.stack([units[..., start:end].mean(axis=-1) for start, end in zip(edges[:-1], edges[1:])], axis=-1)


def sampled(parameters, draws):
    """Parameters with one row of I0 and weights per sample.

    The core moves vbp, which scales the main device and every unit alike. The mirror's own
    devices move Ibase alone, so the weights, taken against Ibase/64, move the other way.
    The sink units follow their reference, a four-unit PMOS copy into a four-unit diode.
    """
    mirror = 1 + draws.mirror[:, np.newaxis]
    reference = 1 + draws.copy_units.mean(axis=-1) - draws.diode_units.mean(axis=-1)
    source = np.asarray(parameters.source) * (1 + bit_means(draws.source_units, SOURCE_UNITS)) / mirror
    sink = (np.asarray(parameters.sink) * (1 + bit_means(draws.sink_units, SINK_UNITS))
            * reference[:, np.newaxis] / mirror)
    a1, a2 = reshaped(parameters.a1, parameters.a2, (1 + draws.core_ends) / (1 + draws.core[:, np.newaxis]))
    return dataclasses.replace(parameters, i0=parameters.i0 * (1 + draws.core) * (1 + draws.mirror), a1=a1, a2=a2,
                               source=source, sink=sink)


@dataclass(frozen=True)
class SecondDraws:
    arrays: Draws               # the second output's mirror and arrays, the core shared with output 1
    main_units: np.ndarray      # (count, 64), the 49 units on vbp, then the TC groups in bit order
    loop: np.ndarray            # (count,), the CTAT loop at 27 C
    loop_ends: np.ndarray       # (count, 2), the CTAT loop at -40 and 125 C


def draw_both(parameters, second, count, seed):
    """Draws of both outputs from one seed, output 1's first, so that they stay those of draw().

    The second output's main units are the source array's 0.8/6 unit at the same vbp and x, so they take its
    sigma. What is left of the mirror's sigma, the cascode and its bias, is drawn as one term.
    """
    generator = np.random.default_rng(seed)
    first = draw_from(parameters, count, generator)
    rest = math.sqrt(max(parameters.sigma_mirror ** 2 - parameters.sigma_source_unit ** 2 / UNITS, 0.0))
    own = draw_from(dataclasses.replace(parameters, sigma_mirror=rest), count, generator)
    main_units = generator.standard_normal((count, UNITS)) * parameters.sigma_source_unit
    mirror = (1 + own.mirror) * (1 + main_units.mean(axis=-1)) - 1
    arrays = dataclasses.replace(own, core=first.core, core_ends=first.core_ends, mirror=mirror)
    loop = generator.standard_normal(count) * second.sigma_loop
    loop_ends = end_draws(second.sigma_loop, second.loop_covariance, loop,
                          generator.standard_normal((count, len(END_INDICES))))
    return first, SecondDraws(arrays=arrays, main_units=main_units, loop=loop, loop_ends=loop_ends)


def sampled_second(parameters, second, draws):
    """The second output's parameters and terms with one row per sample.

    The core moves every unit on vbp but none on vbc, and the loop every unit on vbc, so the unit ratio
    follows the loop over the core, at each fit temperature. Each TC group carries its own units' errors
    against the main device's.
    """
    own = sampled(parameters, draws.arrays)
    main = 1 + draws.main_units.mean(axis=-1)
    groups = 1 + bit_means(draws.main_units[:, VBP_UNITS:], TC_UNITS)
    at_reference = (1 + draws.loop) / (1 + draws.arrays.core)
    at_ends = (1 + draws.loop_ends) / (1 + draws.arrays.core_ends)
    b1, b2 = reshaped(second.b1, second.b2, at_ends / at_reference[:, np.newaxis])
    return own, dataclasses.replace(second, ratio=second.ratio * at_reference, b1=b1, b2=b2,
                                    tc=np.asarray(second.tc) * groups / main[:, np.newaxis])


# TRIM YIELD

SAMPLES = 10_000
RANGE_POINTS = tuple((temperature, supply) for temperature in TEMPERATURES for supply in SUPPLIES)
SEEDS = {"typ": 1027, "slow": 2027, "fast": 3027}


def seed(corner):
    """Fixed seed of a corner's samples; a corner outside CI takes one from its name."""
    return SEEDS.get(corner, zlib.crc32(corner.encode()))


def trim(table):
    """Closest code of each sample from its 32 currents at 27 C and 1.2 V, by the trim bench's search."""
    codes = np.empty(len(table), dtype=int)
    for sample, row in enumerate(table):
        codes[sample] = closest_code(lambda k: row[k - code.LOWEST])[0]
    return codes


def error_pct(current):
    return 100 * (np.asarray(current) - TARGET) / TARGET


def trimmed_errors(samples, codes, points):
    """Error in % of 10 uA of every sample at its code, at each (temperature, supply) point."""
    index = codes - code.LOWEST
    rows = np.arange(len(codes))
    return np.stack([error_pct(currents(samples, temperature, supply)[rows, index])
                     for temperature, supply in points], axis=-1)


def worst_index(errors):
    """Sample whose error lies farthest from zero, over all its points."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("no finite errors to pick the worst sample from")
    farthest = np.abs(errors).reshape(len(errors), -1).max(axis=-1)
    return int(np.argmax(farthest))


def signed_worst(row):
    row = np.asarray(row, dtype=float).ravel()
    return float(row[np.argmax(np.abs(row))])


def share_within(errors, limit):
    """Share in % of the samples whose every error lies within the limit."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("no finite errors to take a share of")
    return 100 * float(np.mean(np.all(np.abs(errors.reshape(len(errors), -1)) <= limit, axis=-1)))


@dataclass(frozen=True)
class Yield:
    i0: np.ndarray              # code 00000 current of each sample at 27 C and 1.2 V
    codes: np.ndarray
    error27: np.ndarray         # % of 10 uA
    range_errors: np.ndarray    # % of 10 uA, one column a point

    def share_within(self, errors, limit):
        return share_within(errors, limit)

    def yield27_pct(self, limit=2.0):
        return share_within(self.error27, limit)

    def yield_range_pct(self, limit=7.0):
        return share_within(self.range_errors, limit)

    def worst27(self):
        sample = worst_index(self.error27)
        return sample, float(self.error27[sample])

    def worst_range(self):
        sample = worst_index(self.range_errors)
        return sample, signed_worst(self.range_errors[sample])


def corner_samples(parameters, corner, count=SAMPLES):
    """The corner's mismatch samples, each as parameters of its own, from the corner's fixed seed."""
    return sampled(parameters, draw(parameters, count, seed(corner)))


def trim_yield(samples, points=RANGE_POINTS):
    """Trim each sample at 27 C and 1.2 V and hold the code over the points."""
    table = currents(samples)
    codes = trim(table)
    rows = np.arange(len(codes))
    return Yield(i0=table[:, -code.LOWEST], codes=codes,
                 error27=error_pct(table[rows, codes - code.LOWEST]),
                 range_errors=trimmed_errors(samples, codes, points))


# SECOND OUTPUT YIELD

def corner_samples_both(parameters, second, corner, count=SAMPLES):
    """Both outputs' samples from the corner's fixed seed: output 1's parameters, then output 2's
    parameters and terms."""
    first, own = draw_both(parameters, second, count, seed(corner))
    return (sampled(parameters, first), *sampled_second(parameters, second, own))


@dataclass(frozen=True)
class TcTrim:
    i0: np.ndarray              # code 00000 current at TC code 0, 27 C and 1.2 V
    magnitude: np.ndarray       # code of the closest-code walk at TC code 0
    readings: dict              # (temperature, TC code): current at the magnitude code
    tc_codes: np.ndarray
    codes: np.ndarray           # the magnitude code after the correction


def tc_trim_samples(parameters, second, start=None):
    """The production trim of the second output on every sample, by tc_trim's procedure.

    (1) magnitude at 27 C and 1.2 V with TC code 0, (2) readings at TC codes 0 and 15 at both insertions and
    the TC code of the chord closest to the target, (3) the magnitude corrected for the TC code's level.
    """
    table = second_currents(parameters, second, 0)
    if table.ndim != 2 or len(table) == 0:
        raise ModelError("the second output's trim needs parameters with one row a sample")
    magnitude = np.array([closest_code(lambda k, row=row: row[k - code.LOWEST], start=start)[0] for row in table])
    rows = np.arange(len(table))
    readings = {}
    for temperature in (COLD, HOT):
        for value in (0, TC_HIGHEST):
            at_tc = second_currents(parameters, second, value, temperature)
            readings[temperature, value] = at_tc[rows, magnitude - code.LOWEST]

    low = chord(readings[COLD, 0], readings[HOT, 0])
    high = chord(readings[COLD, TC_HIGHEST], readings[HOT, TC_HIGHEST])
    chosen = np.array([tc_code(*pair) for pair in zip(low, high)], dtype=int)

    per_tc = (readings[COLD, TC_HIGHEST] - readings[COLD, 0]) / TC_HIGHEST
    first = table[:, -code.LOWEST]
    codes = np.array([corrected_code(*values) for values in zip(magnitude, readings[COLD, 0], per_tc, chosen,
                                                                 first)], dtype=int)
    return TcTrim(i0=first, magnitude=magnitude, readings=readings, tc_codes=chosen, codes=codes)


@dataclass(frozen=True)
class TcYield:
    trim: TcTrim
    level: np.ndarray           # % change at 27 C and 1.2 V from TC code 0 to 15, at the magnitude code
    drift: np.ndarray           # % of the sample's own trimmed value at 27 C and 1.2 V, one column a point
    total: np.ndarray           # % of 10 uA, one column a point

    def drift_yield_pct(self, limit=1.2):
        return share_within(self.drift, limit)

    def total_yield_pct(self, limit=2.5):
        return share_within(self.total, limit)

    def worst_drift(self):
        sample = worst_index(self.drift)
        return sample, signed_worst(self.drift[sample])

    def worst_total(self):
        sample = worst_index(self.total)
        return sample, signed_worst(self.total[sample])

    def worst_level(self):
        sample = worst_index(self.level)
        return sample, float(self.level[sample])

    def slope_ppm(self, value):
        """Each sample's chord from 27 to 125 C at TC code value and its magnitude code, in ppm/K."""
        return 1e6 * chord(self.trim.readings[COLD, value], self.trim.readings[HOT, value])

    def figures(self):
        """Each sample's figures by the names that tc_trim prints, drift and total at their worst point."""
        return {"tc_slope_c0_ppm": self.slope_ppm(0), "tc_slope_c15_ppm": self.slope_ppm(TC_HIGHEST),
                "tc_level_pct": self.level, "tc_drift_pct": worst_each(self.drift),
                "tc_total_pct": worst_each(self.total)}

    def share_pct(self, names):
        """Share in % of the samples whose every named figure meets its target."""
        figures = self.figures()
        inside = np.ones(len(self.level), dtype=bool)
        for name in names:
            if not np.all(np.isfinite(figures[name])):
                raise ModelError(f"{name} is not finite for every sample")
            inside &= within(name, figures[name])
        return 100 * float(np.mean(inside))


def worst_each(rows):
    """The signed value farthest from zero of each row."""
    rows = np.asarray(rows, dtype=float)
    return rows[np.arange(len(rows)), np.argmax(np.abs(rows), axis=-1)]


def tc_yield(parameters, second, points=RANGE_POINTS):
    """Trim the second output of each sample and hold both its codes over the points."""
    trimmed = tc_trim_samples(parameters, second)
    rows = np.arange(len(trimmed.codes))
    index = trimmed.codes - code.LOWEST

    def at(temperature, supply):
        return second_currents(parameters, second, trimmed.tc_codes, temperature, supply)[rows, index]

    reference = at(REFERENCE_TEMPERATURE, REFERENCE_SUPPLY)
    over = np.stack([at(temperature, supply) for temperature, supply in points], axis=-1)
    cold = trimmed.readings[COLD, 0]
    return TcYield(trim=trimmed, level=100 * (trimmed.readings[COLD, TC_HIGHEST] - cold) / cold,
                   drift=drift_pct(over, reference[:, np.newaxis]), total=error_pct(over))


# BIAS TREE
# out_i = Iout (1 + c_i + e_common + e_i): c_i is each output's systematic copy error against the tree's input,
# e_common the input side's draw, which moves every output alike, and e_i each output's own devices


@dataclass(frozen=True)
class Tree:
    copy: tuple                 # relative, each output against the input at 27 C and 1.2 V
    sigma_common: float = 0.0   # relative, input diode, input cascode and the cascode bias
    sigma_own: float = 0.0      # relative, one output's sink devices and cascodes

    def __post_init__(self):
        for field in dataclasses.fields(self):
            if not np.all(np.isfinite(np.asarray(getattr(self, field.name), dtype=float))):
                raise ModelError(f"tree parameter {field.name} is not finite")
        if np.shape(self.copy) != (TREE_OUTPUTS,):
            raise ModelError(f"the tree needs {TREE_OUTPUTS} copy errors")

    def to_dict(self):
        return to_dict(self)

    @classmethod
    def from_dict(cls, values):
        return from_dict(cls, values)


def load_tree(path):
    return Tree.from_dict(read_json(path, "tree"))


def tree_seed(corner):
    """The tree's draws take a generator of their own, so that the reference's draws stay those of draw()."""
    return [seed(corner), TREE_OUTPUTS]


def draw_tree(tree, count, generator):
    """Relative copy errors of every output of each sample, shape (count, 12)."""
    common = generator.standard_normal((count, 1)) * tree.sigma_common
    own = generator.standard_normal((count, TREE_OUTPUTS)) * tree.sigma_own
    return np.asarray(tree.copy)[np.newaxis, :] + common + own


@dataclass(frozen=True)
class TreeYield:
    errors: np.ndarray          # % of 10 uA of every output of each sample after the reference's trim

    def yield_pct(self, limit=2.5):
        return share_within(self.errors, limit)

    def worst(self):
        sample = worst_index(self.errors)
        return sample, signed_worst(self.errors[sample])


def tree_yield(result, tree, corner):
    """Every tree output of each trimmed sample at 27 C and 1.2 V, against 10 uA."""
    generator = np.random.default_rng(tree_seed(corner))
    copies = draw_tree(tree, len(result.codes), generator)
    trimmed = TARGET * (1 + np.asarray(result.error27)[:, np.newaxis] / 100)
    return TreeYield(errors=error_pct(trimmed * (1 + copies)))
