import math
from numbers import Integral, Real

import numpy as np

# capacitors in units of 1/3 pF, alpha from the vbe1 and dvbe slopes of the alpha bench
UNIT_PF = 1 / 3
ALPHA_UNITS = 6
CU_UNITS = 1
CI1_UNITS = 4
CU2_UNITS = 1
CP_UNITS = 1
CI2_UNITS = 2

ALPHA = ALPHA_UNITS / CU_UNITS
A1 = CU_UNITS / CI1_UNITS
C = CU2_UNITS / CI2_UNITS
P = CP_UNITS / CI2_UNITS

# conversion length N = 32 << NSEL
NSELS = (0, 1, 2, 3)
BASE_CYCLES = 32
CODE_BITS = 16


def cycles_of(nsel):
    if isinstance(nsel, bool) or not isinstance(nsel, Integral) or nsel not in NSELS:
        raise ValueError(f"nsel must be one of {NSELS}, not {nsel!r}")
    return BASE_CYCLES << nsel


def full_scale(cycles):
    """The code of an all-ones bitstream, N(N+1)/2."""
    return cycles * (cycles + 1) // 2


MAX_CODE = full_scale(cycles_of(NSELS[-1]))


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _inputs(value, name, cycles=None):
    """A number, or one number a cycle as the converter sampled it."""
    if isinstance(value, Real) and not isinstance(value, bool):
        return _number(value, name)
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number or a list of numbers, not {value!r}") from None
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a number or a list of finite numbers, not {value!r}")
    if cycles is not None and array.size != cycles:
        raise ValueError(f"{name} holds {array.size} samples for {cycles} cycles")
    return array


def _checked(vout, vbe1, cycles, **coefficients):
    if isinstance(cycles, bool) or not isinstance(cycles, Integral) or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, not {cycles!r}")
    for name, value in coefficients.items():
        _number(value, name)
    vout, vbe1 = _inputs(vout, "vout", cycles), _inputs(vbe1, "vbe1", cycles)
    if np.any(np.asarray(vout) < 0):
        raise ValueError(f"vout {vout} V is below VCM, outside the converter's range")
    if np.any(np.asarray(vbe1) <= 0):
        raise ValueError(f"vbe1 {vbe1} V must be positive")
    return np.broadcast_to(vout, cycles).tolist(), np.broadcast_to(vbe1, cycles).tolist()


def trajectory(vout, vbe1, cycles, alpha=ALPHA, a1=A1, c=C, p=P):
    """Applied bits b_1..b_N with x1 = V1 - VCM and y = -(V2 - VCM) at the end of each cycle.

    vout and vbe1 are numbers, or the values that each cycle samples."""
    vouts, vbe1s = _checked(vout, vbe1, cycles, alpha=alpha, a1=a1, c=c, p=p)
    x1 = s = 0.0
    b = 0
    bits, x1s, ys = [], [], []
    for vout, vbe1 in zip(vouts, vbe1s):
        bits.append(b)
        x1 += a1 * (alpha * vout if b == 0 else -vbe1)
        s += c * x1
        y = s + p * x1
        b = 1 if y > 0 else 0
        x1s.append(x1)
        ys.append(y)
    return bits, x1s, ys


def bitstream(vout, vbe1, cycles, alpha=ALPHA, a1=A1, c=C, p=P):
    return trajectory(vout, vbe1, cycles, alpha, a1, c, p)[0]


def code(bits):
    """Two cascaded accumulators: the sum over n of the sum of b_k for k <= n."""
    bits = list(bits)
    if not bits or any(isinstance(bit, bool) or bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be a non-empty list of 0 and 1")
    first = second = 0
    for bit in bits:
        first += bit
        second += first
    return second


def swings(vout, vbe1, cycles, alpha=ALPHA, a1=A1, c=C, p=P):
    """Largest |V1 - VCM| and |V2 - VCM| over the conversion, in volts."""
    _, x1s, ys = trajectory(vout, vbe1, cycles, alpha, a1, c, p)
    return max(abs(x1) for x1 in x1s), max(abs(y) for y in ys)


def mu(vout, vbe1, alpha=ALPHA):
    """alpha*vout / (alpha*vout + vbe1), the fraction of ones; element by element for lists."""
    _number(alpha, "alpha")
    vout, vbe1 = _inputs(vout, "vout"), _inputs(vbe1, "vbe1")
    if np.shape(vout) != np.shape(vbe1) and np.ndim(vout) and np.ndim(vbe1):
        raise ValueError(f"vout and vbe1 differ in length: {np.size(vout)} and {np.size(vbe1)}")
    if np.any(np.asarray(vout) < 0) or np.any(np.asarray(vbe1) <= 0):
        raise ValueError(f"vout {vout} V must not be negative and vbe1 {vbe1} V must be positive")
    return alpha * vout / (alpha * vout + vbe1)


def vout_for(mu_value, vbe1, alpha=ALPHA):
    """The output above VCM at which the loop converts to mu_value."""
    if isinstance(mu_value, bool) or not isinstance(mu_value, Real) or not 0 <= mu_value < 1:
        raise ValueError(f"mu must lie in [0, 1), not {mu_value!r}")
    vbe1, alpha = _number(vbe1, "vbe1"), _number(alpha, "alpha")
    if vbe1 <= 0 or alpha <= 0:
        raise ValueError(f"vbe1 {vbe1} V and alpha {alpha} must be positive")
    return mu_value / (1 - mu_value) * vbe1 / alpha
