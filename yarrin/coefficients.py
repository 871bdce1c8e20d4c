"""Loop coefficient selection, state scaling and capacitor ratios."""

import math
import numbers
import re
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from numpy.polynomial import polynomial as poly

from yarrin.ota_range import read_range

PATHS = tuple(f"g{k}" for k in range(1, 16))
TOLERANCE = 1e-9

VREF = 0.6
SWING_SHARE = 0.8
TONE_DBFS = -3.0
DC_SWING_INPUT = 0.5

CS1_FARAD = 1.5e-12
CMIM_FARAD_PER_UM2 = 1.5e-15
MIN_SIDE_UM = 7.0
MAX_UNITS = 32
RATIO_LIMIT = 0.02
# The first integrator's common-centroid array: CS1 in 7 units a side, and every unit of both
# sides in an 11 by 11 grid with a dummy at its centre. Its feedback count may pass MAX_UNITS.
CS1_UNITS = 7
FIRST_ARRAY_SIDE = 11
FIRST_PER_SIDE = (FIRST_ARRAY_SIDE ** 2 - 1) // 2
SCALE_STEP = 0.0025
SCALE_STEPS = 20
ROUNDING_ERROR = 0.005

SWING_CYCLES = 8192
TONE_PERIODS = 5
DC_CYCLES = 4096
MEAN_SETTLE = 56
MEAN_CYCLES = 200
BISECTION_STEPS = 12
SENSITIVITY_POINTS = 256

# Path sets of the fifteen-path second-order loop published in "Implementation and
# Performance Evaluation of Sigma-Delta Modulators" (M. O. Saglamdemir, M.S. thesis,
# 2007), Chapter 4, eqs. 4.2 to 4.14. Path numbers follow the netlist of its
# Figure 3.12 (Section 3.5.1).
CANDIDATES = {
    "standard": {"g1": 1, "g4": 1, "g9": 1, "g12": 2, "g13": 1},
    "1": {"g1": 1, "g4": 1, "g5": 1, "g9": 1, "g12": 1, "g13": 1, "g15": -1},
    "2": {"g1": 1, "g2": -1, "g4": 1, "g5": 1, "g9": 1, "g12": 1, "g13": 1},
    "3": {"g1": 1, "g3": 1, "g4": 1, "g9": 1, "g11": -1, "g12": 2, "g13": -1, "g14": 1},
    "4": {"g1": 1, "g3": 0.5, "g4": 1, "g9": 1, "g11": -0.5, "g12": 2, "g14": 0.25},
    "5": {"g1": 1, "g4": 1, "g5": 2, "g9": 1, "g13": 1, "g15": -2},
    "6": {"g1": 1, "g5": -1, "g9": 1, "g12": 1, "g13": -1, "g14": 1, "g15": 1},
    "7": {"g1": 4, "g5": -2, "g9": 1, "g12": 2, "g14": 1, "g15": 0.5},
    "8": {"g1": 1, "g3": -1, "g4": 1, "g5": -2, "g9": 1, "g11": 1, "g13": -1, "g14": 1, "g15": 2},
    "9": {"g1": 2, "g3": 1, "g4": 2, "g5": 2, "g9": 1, "g11": -1, "g12": 2, "g14": 0.5, "g15": -1},
    "10": {"g1": 1, "g2": -2, "g4": 1, "g5": 2, "g9": 1, "g13": 1},
    "11": {"g1": 1, "g4": 1, "g5": 2, "g6": -2, "g7": -4, "g9": 1, "g13": 1},
    "12": {"g1": 1, "g2": 1, "g3": 1, "g5": -1, "g9": 1, "g12": 1, "g13": -1, "g14": 1},
}


class CoefficientError(ValueError):
    """Base of every refusal in this module."""


class GainListError(CoefficientError):
    """A gain list that is not fifteen finite real numbers on known paths."""


class TransferError(CoefficientError):
    """A gain set that does not give NTF = (1 - z^-1)^2 and STF = z^-2."""


class RealisationError(CoefficientError):
    """A loop that cannot be built from the unit capacitors."""


class ScheduleError(CoefficientError):
    """A clocked loop that fails its DC or swing check."""


class MeasurementError(CoefficientError):
    """A waveform or bitstream that cannot be measured."""


RANGE = read_range()
OTA_RANGE = RANGE.volts
SWING_TARGET = SWING_SHARE * OTA_RANGE


# Gain lists

def _real(value, where):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise GainListError(f"{where}: {value!r} is not a real number")
    value = float(value)
    if not math.isfinite(value):
        raise GainListError(f"{where}: {value} is not finite")
    return value


def parse_gains(gains):
    """Fifteen gains g1..g15 from a mapping of path names or a sequence of numbers."""
    if isinstance(gains, dict):
        values = np.zeros(len(PATHS))
        for name, value in gains.items():
            if name not in PATHS:
                raise GainListError(f"unknown path {name!r}, expected one of g1 to g15")
            values[PATHS.index(name)] = _real(value, name)
        return values
    if isinstance(gains, (str, bytes)) or not hasattr(gains, "__len__"):
        raise GainListError(f"a gain list must be a mapping or a sequence, not {type(gains).__name__}")
    if len(gains) != len(PATHS):
        raise GainListError(f"a gain list holds {len(PATHS)} values, this one holds {len(gains)}")
    return np.array([_real(value, PATHS[k]) for k, value in enumerate(gains)])


def _g(values, k):
    return values[k - 1]


# Linear loop
#
# With v1 = x3 / (z - 1) and v2 = x12 / (z - 1) the netlist reduces to three
# equations in v1, v2 and y whose entries are linear in z:
#   (z - 1 + g3) v1 + g14 v2 + g13 y = g1 u
#   (g2 (z - 1) - g4) v1 + (z - 1 + g11) v2 + g12 y = -g5 u
#   (g8 (z - 1) + g15) v1 + (g6 (z - 1) - g9) v2 + (1 + g10) y = -g7 u + e

def _loop_matrix_polynomials(values):
    g = lambda k: _g(values, k)
    d = np.array([-1.0, 1.0])
    c = lambda x: np.array([float(x)])
    return [
        [poly.polyadd(d, c(g(3))), c(g(14)), c(g(13))],
        [poly.polysub(g(2) * d, c(g(4))), poly.polyadd(d, c(g(11))), c(g(12))],
        [poly.polyadd(g(8) * d, c(g(15))), poly.polysub(g(6) * d, c(g(9))), c(1 + g(10))],
    ]


def _det3(m):
    term = lambda a, b, c: poly.polymul(poly.polymul(a, b), c)
    total = poly.polysub(term(m[0][0], m[1][1], m[2][2]), term(m[0][0], m[1][2], m[2][1]))
    total = poly.polysub(total, term(m[0][1], m[1][0], m[2][2]))
    total = poly.polyadd(total, term(m[0][1], m[1][2], m[2][0]))
    total = poly.polyadd(total, term(m[0][2], m[1][0], m[2][1]))
    return poly.polysub(total, term(m[0][2], m[1][1], m[2][0]))


@dataclass(frozen=True)
class Transfer:
    """NTF and STF as ratios of polynomials in z (coefficients in ascending powers)."""
    denominator: np.ndarray
    ntf_numerator: np.ndarray
    stf_numerator: np.ndarray


def transfer(gains):
    values = parse_gains(gains)
    matrix = _loop_matrix_polynomials(values)
    columns = {
        "ntf": [np.array([0.0]), np.array([0.0]), np.array([1.0])],
        "stf": [np.array([_g(values, 1)]), np.array([-_g(values, 5)]), np.array([-_g(values, 7)])],
    }
    numerators = {}
    for name, column in columns.items():
        replaced = [row[:2] + [column[k]] for k, row in enumerate(matrix)]
        numerators[name] = _det3(replaced)
    return Transfer(_det3(matrix), numerators["ntf"], numerators["stf"])


def _padded(coefficients, length):
    out = np.zeros(length)
    out[:len(coefficients)] = coefficients
    return out


def check_transfer(gains):
    """Refuse a gain set unless NTF = (1 - z^-1)^2 and STF = z^-2 within 1e-9."""
    values = parse_gains(gains)
    result = transfer(values)
    scale = np.max(np.abs(result.denominator))
    if scale == 0:
        raise TransferError("the loop is singular (its determinant vanishes)")
    z_squared = np.array([0.0, 0.0, 1.0])
    targets = {
        "NTF": (result.ntf_numerator, poly.polymul([1.0, -2.0, 1.0], result.denominator),
                "(1 - z^-1)^2"),
        "STF": (result.stf_numerator, result.denominator, "z^-2"),
    }
    for name, (numerator, wanted, text) in targets.items():
        product = poly.polymul(numerator, z_squared)
        length = max(len(product), len(wanted))
        error = np.max(np.abs(_padded(product, length) - _padded(wanted, length))) / scale
        if error > TOLERANCE:
            raise TransferError(f"{name} is not {text}: polynomial mismatch {error:.3g} (limit {TOLERANCE:g})")
    return values


def _evaluate(polynomial, z):
    return poly.polyval(z, polynomial)


def ntf(gains, z):
    result = transfer(gains)
    return _evaluate(result.ntf_numerator, z) / _evaluate(result.denominator, z)


def stf(gains, z):
    result = transfer(gains)
    return _evaluate(result.stf_numerator, z) / _evaluate(result.denominator, z)


# Sensitivity

def _loop_matrices(values, z):
    g = lambda k: _g(values, k)
    d = z - 1
    matrix = np.zeros(z.shape + (3, 3), dtype=complex)
    matrix[..., 0, 0] = d + g(3)
    matrix[..., 0, 1] = g(14)
    matrix[..., 0, 2] = g(13)
    matrix[..., 1, 0] = g(2) * d - g(4)
    matrix[..., 1, 1] = d + g(11)
    matrix[..., 1, 2] = g(12)
    matrix[..., 2, 0] = g(8) * d + g(15)
    matrix[..., 2, 1] = g(6) * d - g(9)
    matrix[..., 2, 2] = 1 + g(10)
    return matrix


def _matrix_derivative(k, z):
    d = z - 1
    ones = np.ones_like(z)
    entries = {
        2: (1, 0, d), 3: (0, 0, ones), 4: (1, 0, -ones), 6: (2, 1, d), 8: (2, 0, d),
        9: (2, 1, -ones), 10: (2, 2, ones), 11: (1, 1, ones), 12: (1, 2, ones),
        13: (0, 2, ones), 14: (0, 1, ones), 15: (2, 0, ones),
    }
    derivative = np.zeros(z.shape + (3, 3), dtype=complex)
    if k in entries:
        row, column, value = entries[k]
        derivative[..., row, column] = value
    return derivative


def _source_vector(values, kind, shape):
    vector = np.zeros(shape + (3,), dtype=complex)
    if kind == "ntf":
        vector[..., 2] = 1
    else:
        vector[..., 0] = _g(values, 1)
        vector[..., 1] = -_g(values, 5)
        vector[..., 2] = -_g(values, 7)
    return vector


def _source_derivative(k, kind, shape):
    vector = np.zeros(shape + (3,), dtype=complex)
    if kind == "stf" and k in (1, 5, 7):
        vector[..., {1: 0, 5: 1, 7: 2}[k]] = {1: 1, 5: -1, 7: -1}[k]
    return vector


def frequency_grid(points=SENSITIVITY_POINTS):
    # Q is a trigonometric polynomial of low degree on |z| = 1 for these loops,
    # so a uniform rectangle rule gives the integral of eq. 5.5 exactly.
    return 2 * np.pi * (np.arange(points) + 0.5) / points - np.pi


def semi_relative_sensitivity(gains, kind="ntf", w=None):
    """Q_g = g dP/dg of P = |H|^2 (eq. 5.4) at every path, shape (15, len(w))."""
    if kind not in ("ntf", "stf"):
        raise CoefficientError(f"unknown transfer {kind!r}, expected ntf or stf")
    values = parse_gains(gains)
    w = frequency_grid() if w is None else np.asarray(w, dtype=float)
    if w.ndim != 1 or not np.all(np.isfinite(w)):
        raise MeasurementError("frequencies must be a finite one-dimensional array")
    z = np.exp(1j * w)
    matrix = _loop_matrices(values, z)
    inverse = np.linalg.inv(matrix)
    state = np.einsum("nij,nj->ni", inverse, _source_vector(values, kind, z.shape))
    response = state[..., 2]
    sensitivities = np.zeros((len(PATHS), len(w)))
    for k in range(1, len(PATHS) + 1):
        rhs = _source_derivative(k, kind, z.shape) - np.einsum(
            "nij,nj->ni", _matrix_derivative(k, z), state)
        derivative = np.einsum("nij,nj->ni", inverse, rhs)[..., 2]
        sensitivities[k - 1] = _g(values, k) * 2 * np.real(np.conj(response) * derivative)
    return sensitivities


@dataclass(frozen=True)
class Sensitivity:
    per_path: np.ndarray
    total: float


def sensitivity(gains, kind="ntf", points=SENSITIVITY_POINTS):
    """L2 norm over w in [-pi, pi] per path (eq. 5.5) and their root-sum-square (eq. 5.6)."""
    w = frequency_grid(points)
    q = semi_relative_sensitivity(gains, kind, w)
    per_path = np.sqrt(np.sum(q ** 2, axis=1) * 2 * np.pi / points)
    return Sensitivity(per_path, float(np.sqrt(np.sum(per_path ** 2))))


def split_sensitivity(gains, points=SENSITIVITY_POINTS):
    """The NTF figure in the form of the thesis's own code (Appendix A).

    That code takes g d|N|^2/dg - g d|D|^2/dg with N and D the numerator and
    denominator apart, which is not g dP/dg. With N and D from Cramer's rule this
    gives the published NTF column, so we keep it beside the exact figure."""
    values = parse_gains(gains)
    z = np.exp(1j * frequency_grid(points))
    matrix = _loop_matrices(values, z)
    replaced = matrix.copy()
    replaced[..., :, 2] = _source_vector(values, "ntf", z.shape)
    inverse = np.linalg.inv(matrix)
    inverse_replaced = np.linalg.inv(replaced)
    numerator = np.linalg.det(replaced)
    denominator = np.linalg.det(matrix)
    total = 0.0
    for k in range(1, len(PATHS) + 1):
        change = _matrix_derivative(k, z)
        # Jacobi's formula, d det(A) = det(A) trace(A^-1 dA)
        d_denominator = denominator * np.einsum("nij,nji->n", inverse, change)
        replaced_change = change.copy()
        replaced_change[..., :, 2] = 0
        d_numerator = numerator * np.einsum("nij,nji->n", inverse_replaced, replaced_change)
        q = _g(values, k) * 2 * (np.real(np.conj(numerator) * d_numerator)
                                 - np.real(np.conj(denominator) * d_denominator))
        total += np.sum(q ** 2) * 2 * np.pi / points
    return float(np.sqrt(total))


def error_gain_at_dc(gains):
    """DC gain from an error added at the first integrator's input to the output."""
    values = parse_gains(gains)
    matrix = _loop_matrices(values, np.array([1.0 + 0j]))[0]
    state = np.linalg.solve(matrix, np.array([1.0, 0.0, 0.0], dtype=complex))
    return float(abs(state[2]))


# Clocked loop
#
# States v1, v2 and sources u, y in volts, y = +/-VREF. Each cycle, in phi1 the
# integrators hold, u, v1 and v2 are sampled and the comparator fires at the end
# of phi1; in phi2 the DAC applies that bit and both integrators update from the
# phi1 samples. That is the delaying-integrator model with no added delay.

@dataclass(frozen=True)
class Loop:
    """Per-cycle update rows over (v1, v2, u, y) and the comparator weights over (v1, v2, u)."""
    first: tuple
    second: tuple
    comparator: tuple


def ideal_loop(gains):
    values = parse_gains(gains)
    g = lambda k: _g(values, k)
    first = np.array([-g(3), -g(14), g(1), -g(13)])
    second = np.array([g(4), -g(11), -g(5), -g(12)]) - g(2) * first
    comparator = np.array([-g(15), g(9), -g(7), -g(10)]) - g(6) * second - g(8) * first
    if abs(comparator[3]) > TOLERANCE:
        raise RealisationError("the output feeds the comparator with no delay (a delay-free loop)")
    return Loop(tuple(first), tuple(second), tuple(comparator[:3]))


def scaled_loop(loop, first_scale, second_scale):
    """The same loop with v1 and v2 multiplied by the given factors."""
    a, b = first_scale, second_scale
    if not (a > 0 and b > 0 and math.isfinite(a) and math.isfinite(b)):
        raise RealisationError(f"state scales must be positive and finite, not {a}, {b}")
    f = loop.first
    s = loop.second
    c = loop.comparator
    return Loop(
        (f[0], f[1] * a / b, f[2] * a, f[3] * a),
        (s[0] * b / a, s[1], s[2] * b, s[3] * b),
        (c[0] / a, c[1] / b, c[2]),
    )


@dataclass
class LoopRun:
    bits: np.ndarray
    first: np.ndarray
    second: np.ndarray


def _numbers(values, what):
    array = np.asarray(values)
    if array.dtype.kind not in "biuf":
        raise MeasurementError(f"{what} must hold numbers, not {array.dtype}")
    return array.astype(float)


def _check_inputs(inputs):
    try:
        values = _numbers(inputs, "loop input")
    except (TypeError, ValueError):
        raise MeasurementError("loop input must be a sequence of numbers") from None
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("loop input must be a finite, non-empty one-dimensional sequence")
    return values


def run_loop(loop, inputs, extra_delay=0, vref=VREF):
    """Simulate the clocked single-bit loop; extra_delay holds each bit that many cycles longer."""
    if isinstance(extra_delay, bool) or not isinstance(extra_delay, numbers.Integral) or extra_delay < 0:
        raise ScheduleError(f"extra loop delay must be a whole number of cycles, not {extra_delay!r}")
    inputs = _check_inputs(inputs)
    f11, f12, f1u, f1y = loop.first
    f21, f22, f2u, f2y = loop.second
    q1, q2, qu = loop.comparator
    pending = deque([-1] * extra_delay)
    v1 = v2 = 0.0
    count = len(inputs)
    bits = np.empty(count, dtype=np.int8)
    first = np.empty(count)
    second = np.empty(count)
    for n, u in enumerate(inputs.tolist()):
        decision = 1 if q1 * v1 + q2 * v2 + qu * u > 0 else -1
        if extra_delay:
            pending.append(decision)
            decision = pending.popleft()
        y = decision * vref
        v1, v2 = (v1 + f11 * v1 + f12 * v2 + f1u * u + f1y * y,
                  v2 + f21 * v1 + f22 * v2 + f2u * u + f2y * y)
        bits[n] = decision
        first[n] = v1
        second[n] = v2
    return LoopRun(bits, first, second)


def peak(trajectory):
    """Largest magnitude of a state trajectory."""
    values = _check_inputs(trajectory)
    return float(np.max(np.abs(values)))


def bitstream_mean(bits, settle=MEAN_SETTLE, cycles=MEAN_CYCLES):
    """Mean of a +/-1 bitstream over `cycles` after `settle`."""
    try:
        values = _numbers(bits, "a bitstream")
    except (TypeError, ValueError):
        raise MeasurementError("a bitstream must be a sequence of +1 and -1") from None
    if values.ndim != 1 or not np.all(np.isin(values, (-1.0, 1.0))):
        raise MeasurementError("a bitstream must hold only +1 and -1")
    if len(values) < settle + cycles:
        raise MeasurementError(f"bitstream of {len(values)} bits is shorter than {settle + cycles}")
    return float(np.mean(values[settle:settle + cycles]))


def swing_inputs(vref=VREF):
    tone = vref * 10 ** (TONE_DBFS / 20) * np.sin(
        2 * np.pi * TONE_PERIODS * np.arange(SWING_CYCLES) / SWING_CYCLES)
    return {
        f"{TONE_DBFS:g} dBFS tone": tone,
        f"+{DC_SWING_INPUT:g} FS DC": np.full(DC_CYCLES, DC_SWING_INPUT * vref),
        f"-{DC_SWING_INPUT:g} FS DC": np.full(DC_CYCLES, -DC_SWING_INPUT * vref),
    }


def peak_swings(loop, extra_delay=0):
    """Peak |v1| and |v2| for each swing input, in volts differential."""
    swings = {}
    for name, inputs in swing_inputs().items():
        run = run_loop(loop, inputs, extra_delay)
        swings[name] = (peak(run.first), peak(run.second))
    return swings


def worst(swings):
    """Largest (v1, v2) peaks over a dict of per-input peaks."""
    if not swings:
        raise MeasurementError("no swings to compare")
    pairs = list(swings.values())
    for pair in pairs:
        if len(pair) != 2 or not all(math.isfinite(x) and x >= 0 for x in pair):
            raise MeasurementError(f"a swing pair must be two finite magnitudes, not {pair!r}")
    return max(p[0] for p in pairs), max(p[1] for p in pairs)


# Capacitor realisation

@dataclass(frozen=True)
class Capacitor:
    name: str
    block: str
    source: str
    units: int
    side_um: float
    target: float
    realised: float

    @property
    def unit_farad(self):
        return self.side_um ** 2 * CMIM_FARAD_PER_UM2

    @property
    def farad(self):
        return self.units * self.unit_farad


@dataclass
class Realisation:
    name: str
    first_scale: float
    second_scale: float
    capacitors: list
    loop: Loop

    def units(self):
        return {c.name: c.units for c in self.capacitors}

    def sides(self):
        return {c.name: c.side_um for c in self.capacitors}


# branch names by integrator and source
BRANCH_NAMES = {
    "first": {"u": "CS1", "u-y": "CS1", "y": "C13", "v1": "C3", "v2": "C14", "feedback": "CF1"},
    "second": {"v1": "C4", "u": "C5", "u-y": "C5", "y": "C12", "v2": "C11", "feedback": "CF2"},
    "comparator": {"v1": "CV1", "v2": "CV2", "u": "CVU"},
}
SOURCE_INDEX = {"v1": 0, "v2": 1, "u": 2, "y": 3}


def _branches(row):
    """Capacitor branches of one integrator row, merging u and y on one capacitor
    when their weights are equal in size (it samples u in phi1 and takes the DAC in phi2)."""
    weights = {name: row[index] for name, index in SOURCE_INDEX.items() if abs(row[index]) > TOLERANCE}
    if "u" in weights and "y" in weights and math.isclose(
            abs(weights["u"]), abs(weights["y"]), rel_tol=TOLERANCE):
        weights["u-y"] = weights.pop("u")
        del weights["y"]
    return weights


def _rounded_row(row, feedback, counts):
    rounded = [0.0] * len(row)
    for branch, units in counts.items():
        for source in branch.split("-"):
            index = SOURCE_INDEX[source]
            rounded[index] = math.copysign(units / feedback, row[index])
    return rounded


def _capacitors(block, weights, counts, feedback, targets, side):
    names = BRANCH_NAMES[block]
    out = []
    for branch, weight in sorted(weights.items()):
        sign = math.copysign(1.0, weight)
        out.append(Capacitor(names[branch], block, branch, counts[branch], side,
                             sign * targets[branch], sign * counts[branch] / feedback))
    out.append(Capacitor(names["feedback"], block, "feedback", feedback, side, 1.0, 1.0))
    return out


def _side_for(farad):
    return round(math.sqrt(farad / CMIM_FARAD_PER_UM2), 2)


def round_ratios(targets, limit=None, fixed=None, per_side=None):
    """Unit counts (feedback, branch counts) for target ratios branch/feedback.

    The smallest feedback count with the lowest worst relative error wins, so the
    answer does not depend on the order of the targets. `limit` caps branch counts
    by name, `fixed` sets them, and `per_side` caps all units of a side together."""
    limit = limit or {}
    fixed = fixed or {}
    if not targets:
        raise RealisationError("an integrator with no input branch")
    for name, value in targets.items():
        if not (math.isfinite(value) and value > 0):
            raise RealisationError(f"branch {name} has a ratio of {value}")
    best = None
    for feedback in range(1, (per_side or MAX_UNITS) + 1):
        counts = {name: fixed.get(name, int(round(value * feedback))) for name, value in targets.items()}
        if any(c < 1 or c > limit.get(name, MAX_UNITS) for name, c in counts.items()):
            continue
        if per_side is not None and feedback + sum(counts.values()) > per_side:
            continue
        error = max(abs(counts[name] / feedback - value) / value for name, value in targets.items())
        if best is None or error < best[0] - 1e-12:
            best = (error, feedback, counts)
    if best is None:
        raise RealisationError(
            "no unit counts of 1 to %d fit the ratios %s" % (
                MAX_UNITS, ", ".join(f"{n} {v:.4g}" for n, v in sorted(targets.items()))))
    return best[1], best[2]


def round_weights(weights):
    """Unit counts whose ratios follow the comparator weights, smallest set on ties."""
    if not weights:
        raise RealisationError("the comparator has no input")
    largest = max(weights.values())
    best = None
    for top in range(1, MAX_UNITS + 1):
        counts = {name: int(round(value / largest * top)) for name, value in weights.items()}
        if any(c < 1 for c in counts.values()):
            continue
        error = max(abs(counts[name] / top - value / largest) / (value / largest)
                    for name, value in weights.items())
        if best is None or error < best[0] - 1e-12:
            best = (error, counts)
    if best is None:
        raise RealisationError("no unit counts of 1 to %d fit the comparator weights" % MAX_UNITS)
    return best[1]


def round_scaled(targets_at, scale, limit=None, fixed=None, per_side=None):
    """Round one integrator while letting its state scale float by up to 5%.

    The scale only sets the swing, so a nearby scale whose ratios round better is
    worth more than the exact 80% point. Steps are tried nearest first, and the
    first whose worst ratio error is within ROUNDING_ERROR wins, else the lowest."""
    best = None
    for step in sorted(range(-SCALE_STEPS, SCALE_STEPS + 1), key=lambda k: (abs(k), k)):
        trial = scale * (1 + SCALE_STEP * step)
        targets = targets_at(trial)
        try:
            feedback, counts = round_ratios(targets, limit, fixed, per_side)
        except RealisationError:
            continue
        error = max(abs(counts[n] / feedback - v) / v for n, v in targets.items())
        if best is None or error < best[0] - 1e-12:
            best = (error, trial, feedback, counts, targets)
        if error <= ROUNDING_ERROR:
            break
    if best is None:
        round_ratios(targets_at(scale), limit, fixed, per_side)
    if best[0] > RATIO_LIMIT:
        raise RealisationError(f"no unit counts within the limits meet every ratio to {RATIO_LIMIT:.0%} "
                               f"(closest {best[0]:.1%})")
    return best[1:]


def realise(name, gains, first_scale, second_scale):
    """Round the scaled loop to unit capacitors and return the loop they build."""
    ideal = ideal_loop(gains)
    target = scaled_loop(ideal, first_scale, second_scale)
    capacitors = []
    min_unit = MIN_SIDE_UM ** 2 * CMIM_FARAD_PER_UM2

    # first integrator, CS1 = 1.5 pF in its units, all of them in the array
    first = _branches(target.first)
    input_branch = "u-y" if "u-y" in first else "u"
    if input_branch not in first:
        raise RealisationError("the first integrator does not sample the input")
    if CS1_FARAD / CS1_UNITS < min_unit:
        raise RealisationError(f"CS1 in {CS1_UNITS} units falls under the smallest unit")
    first_scale, feedback, counts, targets = round_scaled(
        lambda a: {b: abs(w) for b, w in _branches(scaled_loop(ideal, a, second_scale).first).items()},
        first_scale, limit={b: FIRST_PER_SIDE for b in first}, fixed={input_branch: CS1_UNITS},
        per_side=FIRST_PER_SIDE)
    side = _side_for(CS1_FARAD / counts[input_branch])
    first_row = _rounded_row(scaled_loop(ideal, first_scale, second_scale).first, feedback, counts)
    capacitors += _capacitors("first", first, counts, feedback, targets, side)

    # second integrator, on the realised first integrator
    second = _branches(target.second)
    second_scale, feedback, counts, targets = round_scaled(
        lambda b: {k: abs(w) for k, w in _branches(scaled_loop(ideal, first_scale, b).second).items()},
        second_scale)
    second_row = _rounded_row(scaled_loop(ideal, first_scale, second_scale).second, feedback, counts)
    capacitors += _capacitors("second", second, counts, feedback, targets, MIN_SIDE_UM)

    # comparator weights on both realised integrators
    target = scaled_loop(ideal, first_scale, second_scale)
    weights = {s: target.comparator[i] for s, i in (("v1", 0), ("v2", 1), ("u", 2))
               if abs(target.comparator[i]) > TOLERANCE}
    counts = round_weights({s: abs(w) for s, w in weights.items()})
    largest = max(abs(w) for w in weights.values())
    comparator_row = [0.0, 0.0, 0.0]
    for source_name, weight in sorted(weights.items()):
        realised = math.copysign(counts[source_name], weight)
        comparator_row[("v1", "v2", "u").index(source_name)] = realised
        capacitors.append(Capacitor(BRANCH_NAMES["comparator"][source_name], "comparator", source_name,
                                    counts[source_name], MIN_SIDE_UM,
                                    weight / largest * max(counts.values()), realised))

    for capacitor in capacitors:
        most = FIRST_PER_SIDE if capacitor.block == "first" else MAX_UNITS
        if not 1 <= capacitor.units <= most:
            raise RealisationError(f"{capacitor.name} needs {capacitor.units} units")
    loop = Loop(tuple(first_row), tuple(second_row), tuple(comparator_row))
    return Realisation(name, first_scale, second_scale, capacitors, loop)


def dc_mean(loop, fraction, extra_delay=0, vref=VREF):
    inputs = np.full(MEAN_SETTLE + MEAN_CYCLES, fraction * vref)
    return bitstream_mean(run_loop(loop, inputs, extra_delay).bits)


def verify_schedule(realisation, extra_delay=0, fraction=0.25, tolerance=0.01):
    """Check the clocked loop at a DC input and the swing inputs, raising on a miss.

    The phase schedule leaves no cycle for an added delay, and a loop run with one
    misses the mean and overloads (the comparator then sees the states a cycle late)."""
    mean = dc_mean(realisation.loop, fraction, extra_delay)
    if abs(mean - fraction) > tolerance:
        raise ScheduleError(
            f"mean {mean:.4f} for {fraction:+g} FS with an extra delay of {extra_delay} "
            f"(expected {fraction:g} +/- {tolerance:g})")
    first, second = worst(peak_swings(realisation.loop, extra_delay))
    if max(first, second) > OTA_RANGE:
        raise ScheduleError(
            f"peak swing {max(first, second):.3f} V exceeds {OTA_RANGE:.3f} V "
            f"with an extra delay of {extra_delay}")
    return mean


def largest_dc_input(loop, steps=BISECTION_STEPS, cycles=DC_CYCLES, vref=VREF):
    """Largest DC input (fraction of full scale, either sign) keeping both swings in range."""

    def in_range(fraction):
        for sign in (1, -1):
            run = run_loop(loop, np.full(cycles, sign * fraction * vref))
            if max(peak(run.first), peak(run.second)) > OTA_RANGE:
                return False
        return True

    if not in_range(0.0):
        raise ScheduleError("the swings leave the range with no input")
    if in_range(1.0):
        return 1.0
    low, high = 0.0, 1.0
    for _ in range(steps):
        middle = (low + high) / 2
        if in_range(middle):
            low = middle
        else:
            high = middle
    return low


# Capacitor arrays in the netlists

ARRAY_NAMES = ("CS1", "CF1", "C4", "C5", "CF2", "CV1", "CV2")
_UNIT_INSTANCE = re.compile(r"^X(CS1|CF1|CF2|CV1|CV2|C4|C5)([PM])(\d+)$", re.IGNORECASE)
_SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _spice_length_um(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(f|p|n|u|m|)", text.strip().lower())
    if not match:
        raise MeasurementError(f"cannot read the length {text!r}")
    return float(match.group(1)) * _SPICE_SCALE[match.group(2)] * 1e6


def capacitor_arrays(netlist):
    """Unit counts per side and unit sides of the named capacitor arrays in a netlist.

    Returns {name: {"P": count, "M": count, "sides": {(w_um, l_um), ...}}} and refuses
    a unit that is not a two-terminal cap_cmim with w and l, or a repeated index."""
    lines = []
    for raw in netlist.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    arrays = {}
    seen = set()
    for line in lines:
        tokens = line.split()
        match = _UNIT_INSTANCE.match(tokens[0])
        if not match:
            continue
        name, side, index = match.group(1).upper(), match.group(2).upper(), int(match.group(3))
        parameters = dict(t.lower().split("=", 1) for t in tokens[1:] if "=" in t)
        positional = [t for t in tokens[1:] if "=" not in t]
        if len(positional) != 3 or positional[2].lower() != "cap_cmim" or not {"w", "l"} <= set(parameters):
            raise MeasurementError(f"{tokens[0]} is not a cap_cmim unit with two nodes, w and l")
        if (name, side, index) in seen or index < 1:
            raise MeasurementError(f"{tokens[0]} repeats an index or starts below 1")
        seen.add((name, side, index))
        entry = arrays.setdefault(name, {"P": 0, "M": 0, "sides": set()})
        entry[side] += 1
        entry["sides"].add((round(_spice_length_um(parameters["w"]), 3),
                            round(_spice_length_um(parameters["l"]), 3)))
    for name, entry in arrays.items():
        for side in ("P", "M"):
            indices = sorted(i for n, s, i in seen if n == name and s == side)
            if indices != list(range(1, len(indices) + 1)):
                raise MeasurementError(f"{name} side {side} indices are not 1 to {len(indices)}")
    return arrays


# Selection

@dataclass
class Candidate:
    name: str
    gains: dict
    ntf_sensitivity: float = math.nan
    ntf_split: float = math.nan
    stf_sensitivity: float = math.nan
    error_gain: float = math.nan
    ideal_swings: dict = field(default_factory=dict)
    realised_swings: dict = field(default_factory=dict)
    realisation: Realisation = None
    kept: bool = False
    reason: str = ""


def evaluate(name, gains):
    candidate = Candidate(name, dict(gains))
    try:
        check_transfer(gains)
    except TransferError as error:
        candidate.reason = str(error)
        return candidate
    candidate.ntf_sensitivity = sensitivity(gains, "ntf").total
    candidate.ntf_split = split_sensitivity(gains)
    candidate.stf_sensitivity = sensitivity(gains, "stf").total
    candidate.error_gain = error_gain_at_dc(gains)
    try:
        ideal = ideal_loop(gains)
        candidate.ideal_swings = peak_swings(ideal)
        first, second = worst(candidate.ideal_swings)
        realisation = realise(name, gains, SWING_TARGET / first, SWING_TARGET / second)
    except CoefficientError as error:
        candidate.reason = str(error)
        return candidate
    candidate.realisation = realisation
    try:
        candidate.realised_swings = peak_swings(realisation.loop)
    except MeasurementError:
        candidate.reason = "the rounded loop diverges"
        return candidate
    first, second = worst(candidate.realised_swings)
    if max(first, second) > OTA_RANGE:
        candidate.reason = f"rounded loop swings to {max(first, second):.3f} V, beyond {OTA_RANGE:.3f} V"
        return candidate
    candidate.kept = True
    candidate.reason = "swings in range, every capacitor built"
    return candidate


def choose(candidates):
    """The kept candidate with the lowest exact NTF sensitivity.

    Equal sensitivities go to the set whose first integrator carries the unshaped
    error, that is the one with the larger DC gain from an error at the first
    integrator's input to the output. Sets 1 and 6 are one loop with the two
    integrators exchanged, and that puts the error that matters in the first
    integrator, which is the one built for low noise."""
    kept = [c for c in candidates if c.kept]
    if not kept:
        raise CoefficientError("no candidate set was kept")
    for c in kept:
        if not (math.isfinite(c.ntf_sensitivity) and math.isfinite(c.error_gain)):
            raise MeasurementError(f"set {c.name} has no sensitivity or error gain")
    lowest = min(c.ntf_sensitivity for c in kept)
    tied = [c for c in kept if c.ntf_sensitivity <= lowest * (1 + 1e-6)]
    return min(tied, key=lambda c: (-round(c.error_gain, 9), c.name))


def evaluate_all(candidates=None):
    candidates = CANDIDATES if candidates is None else candidates
    return [evaluate(name, gains) for name, gains in candidates.items()]


# Report

def _gain_text(gains):
    return ", ".join(f"{k} = {v:g}" for k, v in sorted(gains.items(), key=lambda kv: PATHS.index(kv[0])))


def report(candidates, chosen):
    realisation = chosen.realisation
    lines = [
        "*Generated by `python -m yarrin.coefficients`; edit the module, not this file.*",
        "",
        "# Loop coefficients",
        "",
        "Yarrin's loop is one of the thirteen path sets published for the fifteen-path "
        "second-order structure in \"Implementation and Performance Evaluation of Sigma-Delta "
        "Modulators\" (M. O. Saglamdemir, M.S. thesis, 2007, Chapter 4). Every set gives "
        "NTF = (1 - z^-1)^2 and STF = z^-2, and the module checks both to 1e-9 before it uses a set. "
        "We rank the sets by the semi-relative sensitivity of |NTF|^2 to the path gains "
        "(Chapter 5, eqs. 5.4 to 5.6), computed exactly as g dP/dg. The thesis's own code "
        "differentiates the squared numerator and denominator apart, and that form is listed "
        "too because it is what its Table 5.2 NTF column holds. The exact STF figure is the one "
        "the thesis publishes, and the tests hold it to Table 5.2 for every set but set 4, whose "
        "published row matches neither form for the gains listed in Chapter 4.",
        "",
        f"The OTA's output range is the largest differential output at which the first OTA keeps "
        f"every device saturated in its switched-capacitor feedback, in both phases and either sign. "
        f"The ota1_psrr bench sweeps the output state at each corner, and the smallest range, "
        f"+/-{OTA_RANGE:.3f} V at {RANGE.corner}, sets the scale "
        f"({', '.join(f'{corner} {volts:.3f} V' for corner, volts in RANGE.corners.items())}; "
        f"`yarrin/ota_range.csv`, written by `make range`). The second integrator uses the same OTA.",
        "",
        f"Each integrator is scaled so that its peak differential swing is {SWING_TARGET:.3f} V, "
        f"{SWING_SHARE:.0%} of that range, with full scale +/-{VREF:.1f} V. "
        f"The swings come from the clocked single-bit loop driven by a {TONE_DBFS:g} dBFS tone "
        f"({TONE_PERIODS} periods in {SWING_CYCLES} cycles) and by DC inputs of +/-{DC_SWING_INPUT:g} "
        f"of full scale ({DC_CYCLES} cycles from reset). The gains are then rounded to unit "
        f"capacitors, each scale floating by up to 5% so that the ratios round well, and the rounded "
        f"loop is simulated again. CS1 is {CS1_UNITS} units a side, and both sides of the first "
        f"integrator share one {FIRST_ARRAY_SIDE} by {FIRST_ARRAY_SIDE} common-centroid array with a "
        f"dummy at its centre, which caps CF1 at {FIRST_PER_SIDE - CS1_UNITS} units. "
        f"Every other capacitor is 1 to {MAX_UNITS} units, and a set is kept when both swings stay "
        f"within +/-{OTA_RANGE:.3f} V and every ratio is met to {RATIO_LIMIT:.0%}.",
        "",
        "## Candidates",
        "",
        "| Set | Gains | NTF sensitivity | Thesis-code NTF form | STF sensitivity | "
        "Rounded peak v1 (V) | Rounded peak v2 (V) | Kept | Reason |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for c in candidates:
        if c.realised_swings:
            first, second = worst(c.realised_swings)
            swing_text = f"{first:.3f} | {second:.3f}"
        else:
            swing_text = "n/a | n/a"
        lines.append(
            f"| {c.name} | {_gain_text(c.gains)} | {c.ntf_sensitivity:.2f} | {c.ntf_split:.2f} | "
            f"{c.stf_sensitivity:.2f} | {swing_text} | {'yes' if c.kept else 'no'} | {c.reason} |")

    tied = [c.name for c in candidates if c.kept and c is not chosen
            and math.isclose(c.ntf_sensitivity, chosen.ntf_sensitivity, rel_tol=1e-6)]
    lines += [
        "",
        "## Chosen set",
        "",
        f"Set {chosen.name} ({_gain_text(chosen.gains)}) has the lowest exact NTF sensitivity "
        f"among the kept sets, {chosen.ntf_sensitivity:.2f}.",
    ]
    if tied:
        lines[-1] += (
            f" It ties with set {', '.join(tied)}, which is the same loop with the integrators "
            f"exchanged. The tie goes to the set whose first integrator carries the unshaped error: "
            f"an error added at the first integrator's input reaches the output with a DC gain of "
            f"{chosen.error_gain:.2f} here, against "
            + ", ".join(f"{c.error_gain:.2f}" for c in candidates if c.name in tied)
            + " in the other.")
    lines += [
        "",
        "The first integrator integrates u - y, the second integrates v1 - u - y, and the comparator "
        "decides on the sign of v1 + v2 after scaling. CS1 samples the input in phi1 and takes the "
        "DAC reference in phi2, and C5 does the same with the input sampled with inverted sign.",
        "",
        "## Capacitors",
        "",
        "Every capacitor is built from equal cap_cmim units on each side of the differential path. "
        f"The first integrator uses a larger unit so that CS1 is 1.5 pF in {CS1_UNITS} units, and the second integrator "
        f"and the comparator use the {MIN_SIDE_UM:g} um minimum. Unit values are the area term at "
        f"{CMIM_FARAD_PER_UM2 * 1e15:g} fF/um2.",
        "",
        "| Capacitor | Block | Input | Units per side | Unit side (um) | Unit (fF) | Per side (pF) |",
        "|---|---|---|---|---|---|---|",
    ]
    order = ("CS1", "CF1", "C3", "C13", "C14", "C4", "C5", "C11", "C12", "CF2", "CV1", "CV2", "CVU")
    for capacitor in sorted(realisation.capacitors, key=lambda c: order.index(c.name)):
        lines.append(
            f"| {capacitor.name} | {capacitor.block} | {capacitor.source} | {capacitor.units} | "
            f"{capacitor.side_um:.2f} | {capacitor.unit_farad * 1e15:.1f} | {capacitor.farad * 1e12:.3f} |")

    lines += [
        "",
        "## Realised gains",
        "",
        f"The state scales are {realisation.first_scale:.4f} for v1 and "
        f"{realisation.second_scale:.4f} for v2. The comparator weights are unit counts, "
        "since only their ratio matters to a single-bit decision.",
        "",
        "| Capacitor | Ratio | Target | Realised | Error (%) |",
        "|---|---|---|---|---|",
    ]
    for capacitor in sorted(realisation.capacitors, key=lambda c: order.index(c.name)):
        if capacitor.source == "feedback":
            continue
        if capacitor.block == "comparator":
            ratio = "weight"
        else:
            ratio = f"{capacitor.name}/{'CF1' if capacitor.block == 'first' else 'CF2'}"
        error = (capacitor.realised / capacitor.target - 1) * 100
        lines.append(f"| {capacitor.name} | {ratio} | {capacitor.target:.4f} | "
                     f"{capacitor.realised:.4f} | {error:+.2f} |")

    mean = dc_mean(realisation.loop, 0.25)
    largest = largest_dc_input(realisation.loop)
    lines += [
        "",
        "## Swings and DC range",
        "",
        "| Input | Peak v1 (V) | Peak v2 (V) |",
        "|---|---|---|",
    ]
    for name, (first, second) in chosen.realised_swings.items():
        lines.append(f"| {name} | {first:.3f} | {second:.3f} |")
    lines += [
        "",
        f"The largest DC input that keeps both swings within +/-{OTA_RANGE:.3f} V is "
        f"{largest:.3f} of full scale (bisection over {DC_CYCLES}-cycle runs from reset, both signs). "
        f"For +0.25 of full scale the rounded loop gives a bitstream mean of {mean:.3f} over "
        f"{MEAN_CYCLES} cycles after {MEAN_SETTLE}.",
        "",
        "The loop model follows the phase schedule with no added delay. A run with the bit held "
        "one cycle longer misses that mean and overloads, so the check refuses it.",
        "",
        "The SPICE capacitor arrays must match the unit counts and unit sides above. Each unit is "
        "an instance named X<capacitor><P or M><index> (for example XCF1P12), and a test counts "
        "them per side in the integrator and comparator netlists.",
        "",
    ]
    return "\n".join(lines)


def select(candidates=None):
    evaluated = evaluate_all(candidates)
    return evaluated, choose(evaluated)


def main():
    evaluated, chosen = select()
    path = Path(__file__).resolve().parent.parent / "doc" / "coefficients.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(evaluated, chosen))
    print(f"set {chosen.name} chosen, written {path}")


if __name__ == "__main__":
    main()
