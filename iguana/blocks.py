import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq, least_squares

from . import bench


class FitError(ValueError):
    pass


BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
DIODE_REFERENCE = 50e-6       # diode current of the predistortion law at ratio 0

# SETTINGS
CELL_RATIOS = (0.1, 0.3, 0.5, 0.7, 0.9)
MIDDLE_RATIO = 0.5
POLE_RATIO = 0.9
DIODE_RATIOS = (-0.9, -0.5, -0.1, 0.1, 0.5, 0.9)
Q_RATIOS = (0.1, 0.5, 0.9)
Q_CONTROLS = (-1.0, -0.5, 0.0, 0.5, 1.0)
SWEEP_START, SWEEP_STOP, SWEEP_POINTS = 1e6, 2e9, 20          # ac dec, a decade
BUFFER_STOP = 20e9
LOW_FREQUENCY, HIGH_FREQUENCY = 1e6, 100e6                    # where Re and Im/w are read
CM_FREQUENCY, CM_LOW_FREQUENCY = 200e6, 10e6
SPREAD_BAND = (10e6, 500e6)
CUBIC_SPAN = 0.3              # DC sweep of vd, either way
CUBIC_FIT_SPAN = 0.2
LOAD = 200e-15                # buffer output load of the biquad's benches
HOLD = 5e-6                   # i_hold, the schematic's value

# FIT BOUNDS
# Each fit refuses a result whose worst residual passes its bound.
TANH_BOUND = 0.01             # Gm(x) against the tanh law, of gm_max
# Above 1 GHz the cell's Gm lags like one pole but keeps its magnitude, so one pole misses most
# at 2 GHz (8.7 % at tt), while up to 1 GHz it stays within 0.2 dB and 0.3 deg.
POLE_BOUND = 0.10             # one real pole against Gm(f) up to 2 GHz, of the DC Gm
CUBIC_BOUND = 0.005           # DC current against G (vd + c3 vd^3), of the largest current
GAIN_AGREEMENT = 0.02         # DC G against the real part of Gm at 1 MHz, same ratio
# The base currents follow the emitter split, which steers more sharply than the nq of Gm, so
# the split misses by up to 4 % at ss_cold. 10 % of ibase is under 0.1 % of a diode current.
BASE_SPLIT_BOUND = 0.10       # vc pin currents against ibase (1 +- t)/2, of ibase
DIODE_BOUND = 1e-3            # V(vcf1) - V(vcf2) against the diode law, in V; 1 % of x at x = 0.5
TRACKING_BOUND = 0.01         # Q feeds with the Q pair off, of the largest feed
TAIL_BOUND = 0.03             # Q pair tail against g_tail (I1 - I2), of the largest tail
SPLIT_BOUND = 0.05            # Q pair collector split against the tanh law, of the tail
Q_FEED_BOUND = 1e-3           # V(vcq1) - V(vcq2) against the feed fit with the measured feeds, in V
Q_CHECK_BOUND = 2e-3          # free-running V(vcq1) - V(vcq2) against the fitted set, in V
# The low range misses most at 2 GHz (2.3 % at ss_hot), far above its highest f0.
CAPBANK_BOUND = 0.03          # capacitor bank admittance against its model, of |y|
INSTANCE_AGREEMENT = 0.05     # the two offset loops' input admittances against each other
LOAD_BOUND = 0.05             # sense load against g + j w c + two series R-C branches, of |y|
LOAD_BAND = (5e6, 1e9)        # where the f0 of both ranges lies, with room
BUFFER_AGREEMENT = 0.10       # buffer -3 dB frequency against 1 / (2 pi rout (cout_b + load))


def thermal_voltage(temp):
    """VT = k T / q at temp in degrees C."""
    return BOLTZMANN * (temp + 273.15) / CHARGE


# INPUT CHECKS
def _array(name, values, minimum, kind):
    try:
        array = np.asarray(values, dtype=kind)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not a sequence of numbers") from None
    if array.ndim != 1 or array.size < minimum:
        raise FitError(f"{name} must be 1-D with at least {minimum} points")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds NaN or infinite values")
    return array


def _real(name, values, minimum=3):
    return _array(name, values, minimum, float)


def _complex(name, values, minimum=3):
    return _array(name, values, minimum, complex)


def _same_length(**arrays):
    sizes = {name: len(array) for name, array in arrays.items()}
    if len(set(sizes.values())) != 1:
        raise FitError("unequal lengths: " + ", ".join(f"{name} {size}" for name, size in sizes.items()))


def _frequencies(frequency, minimum=3):
    frequency = _real("frequency", frequency, minimum)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies must be positive and strictly rising")
    return frequency


def _bound(label, miss, bound, unit=""):
    if not miss <= bound:
        raise FitError(f"{label} misses by {miss:.3g}{unit}, over its bound of {bound:.3g}{unit}")


# READINGS
def at_frequency(frequency, values, wanted):
    """values at wanted, interpolated on log frequency; outside the sweep is an error."""
    frequency = _frequencies(frequency, minimum=2)
    values = _complex("values", values, minimum=2)
    _same_length(frequency=frequency, values=values)
    if not frequency[0] * (1 - 1e-9) <= wanted <= frequency[-1] * (1 + 1e-9):
        raise FitError(f"{wanted:.4g} Hz lies outside the sweep {frequency[0]:.4g} to "
                       f"{frequency[-1]:.4g} Hz")
    position = np.log(frequency)
    target = math.log(wanted)
    return complex(np.interp(target, position, values.real),
                   np.interp(target, position, values.imag))


def shunt(frequency, admittance, low=LOW_FREQUENCY, high=HIGH_FREQUENCY):
    """Conductance and capacitance of a shunt admittance: g = Re y(low), c = Im y(high) / w."""
    conductance = at_frequency(frequency, admittance, low).real
    capacitance = at_frequency(frequency, admittance, high).imag / (2 * math.pi * high)
    return conductance, capacitance


def capacitance_spread(frequency, admittance, band=SPREAD_BAND):
    """Least and largest Im(y)/w over the sweep points inside band."""
    frequency = _frequencies(frequency, minimum=2)
    admittance = _complex("admittance", admittance, minimum=2)
    _same_length(frequency=frequency, admittance=admittance)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if not np.any(inside):
        raise FitError(f"no sweep point between {band[0]:.3g} and {band[1]:.3g} Hz")
    capacitance = admittance[inside].imag / (2 * np.pi * frequency[inside])
    return float(capacitance.min()), float(capacitance.max())


def corner_frequency(frequency, gain):
    """First frequency where |gain| falls 3 dB under its value at the sweep start."""
    frequency = _frequencies(frequency)
    gain = _complex("gain", gain)
    _same_length(frequency=frequency, gain=gain)
    relative = np.abs(gain) / abs(gain[0])
    below = np.nonzero(relative <= 1 / math.sqrt(2))[0]
    if not len(below):
        raise FitError("the gain never falls 3 dB in the sweep")
    k = below[0]
    if k == 0:
        raise FitError("the sweep starts below its own -3 dB level")
    return float(np.exp(np.interp(-1 / math.sqrt(2), -relative[k - 1:k + 1],
                                  np.log(frequency[k - 1:k + 1]))))


# GM LAW
@dataclass(frozen=True)
class TanhFit:
    gm_max: float
    nq: float
    miss: float               # worst |fit - Gm| / gm_max


def fit_tanh(difference, gm, vt):
    """gm_max and nq of Gm = gm_max tanh((V(vc1) - V(vc2)) / (2 nq VT)).

    difference is V(vc1) - V(vc2) in V, gm the measured Gm in S. A point with Gm of the other
    sign than its difference (a swapped output or tuning pin) is refused before the fit.
    """
    difference = _real("vc difference", difference)
    gm = _real("Gm", gm)
    _same_length(difference=difference, gm=gm)
    if not vt > 0:
        raise FitError(f"thermal voltage {vt!r} is not positive")
    if np.any(difference == 0) or np.any(np.sign(gm) != np.sign(difference)):
        raise FitError("Gm must be positive where V(vc1) > V(vc2) and negative where it is lower")
    scale = float(np.max(np.abs(gm)))

    def residual(p):
        return (p[0] * np.tanh(difference / (2 * p[1] * vt)) - gm) / scale

    best = None
    for nq in (0.7, 1.0, 1.5):
        start = scale / math.tanh(float(np.max(np.abs(difference))) / (2 * nq * vt))
        result = least_squares(residual, [start, nq], bounds=([0, 0.2], [np.inf, 5]),
                               x_scale=[scale, 1], xtol=1e-14, ftol=1e-14, gtol=1e-14)
        if best is None or result.cost < best.cost:
            best = result
    gm_max, nq = (float(value) for value in best.x)
    miss = float(np.max(np.abs(best.fun))) * scale / gm_max
    _bound("tanh law of Gm", miss, TANH_BOUND)
    return TanhFit(gm_max, nq, miss)


# SINGLE POLE
@dataclass(frozen=True)
class PoleFit:
    gain: float               # DC value of the fitted pole
    pole: float               # Hz
    miss: float               # worst |fit - Gm| / gain
    magnitude_db: float       # worst magnitude miss
    phase_deg: float          # worst phase miss


def fit_pole(frequency, gm):
    """G0 and fp of Gm(f) = G0 / (1 + j f / fp), G0 real, fitted to the complex Gm.

    A start from the linear form Gm (1 + j f p) = G0, then least squares of the complex miss.
    A sweep with no lag, or a pole that falls outside ten times the sweep, has no answer.
    """
    frequency = _frequencies(frequency, minimum=4)
    gm = _complex("Gm", gm, minimum=4)
    _same_length(frequency=frequency, gm=gm)
    weight = 1 / np.abs(gm)
    matrix = np.concatenate([np.stack([np.ones_like(frequency), frequency * gm.imag], axis=1),
                             np.stack([np.zeros_like(frequency), -frequency * gm.real], axis=1)])
    target = np.concatenate([gm.real, gm.imag])
    weights = np.concatenate([weight, weight])
    (gain, inverse), *_ = np.linalg.lstsq(matrix * weights[:, None], target * weights, rcond=None)
    if not inverse > 0:
        raise FitError("Gm shows no lag that a pole could give")
    if not frequency[0] < 1 / inverse < frequency[-1] * 10:
        raise FitError(f"the pole at {1 / inverse:.3g} Hz lies too far from the sweep to be read")
    scale = abs(gain)

    def residual(p):
        miss = p[0] / (1 + 1j * frequency / p[1]) - gm
        return np.concatenate([miss.real, miss.imag]) / scale

    result = least_squares(residual, [gain, 1 / inverse], x_scale=[scale, 1 / inverse],
                           xtol=1e-14, ftol=1e-14, gtol=1e-14)
    gain, pole = (float(value) for value in result.x)
    if not pole > 0:
        raise FitError("the fitted pole is not positive")
    fitted = gain / (1 + 1j * frequency / pole)
    miss = float(np.max(np.abs(fitted - gm))) / abs(gain)
    magnitude = float(np.max(np.abs(20 * np.log10(np.abs(fitted) / np.abs(gm)))))
    phase = float(np.max(np.abs(np.degrees(np.angle(fitted / gm)))))
    _bound("one-pole fit of Gm(f)", miss, POLE_BOUND)
    return PoleFit(gain, pole, miss, magnitude, phase)


# CUBIC LAW
@dataclass(frozen=True)
class CubicFit:
    gain: float               # G
    c3: float                 # 1/V^2
    miss: float               # worst residual / largest |current|
    points: int


def fit_cubic(vd, current, span=CUBIC_FIT_SPAN):
    """G and c3 of the current into outp, i = -G (vd + c3 vd^3), over |vd| <= span.

    There is no offset or even term in the law, so an offset or an even part shows up in the miss.
    """
    vd = _real("vd", vd)
    current = _real("current", current)
    _same_length(vd=vd, current=current)
    inside = np.abs(vd) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 5 or not (vd[inside].min() < 0 < vd[inside].max()):
        raise FitError(f"fewer than five points within +-{span:g} V, or not both signs of vd")
    x, y = vd[inside], current[inside]
    matrix = np.stack([-x, -x**3], axis=1)
    (gain, cubic), *_ = np.linalg.lstsq(matrix, y, rcond=None)
    if not gain > 0:
        raise FitError("the current into outp does not fall as vd rises")
    miss = float(np.max(np.abs(matrix @ [gain, cubic] - y)) / np.max(np.abs(y)))
    _bound("cubic law of the DC current", miss, CUBIC_BOUND)
    return CubicFit(float(gain), float(cubic / gain), miss, int(len(x)))


# PREDISTORTION DIODES
@dataclass(frozen=True)
class DiodeFit:
    n: float
    offset: float             # V, plus on vc1
    miss: float               # V


def fit_diode(ratio, difference, vt):
    """n_pd and vos_pd of V(vc1) - V(vc2) = n_pd VT ln(I1/I2) + vos_pd, I1/I2 = (1 + x)/(1 - x)."""
    ratio = _real("ratio", ratio)
    difference = _real("vc difference", difference)
    _same_length(ratio=ratio, difference=difference)
    if np.any(np.abs(ratio) >= 1):
        raise FitError("every ratio must lie strictly between -1 and 1")
    if not vt > 0:
        raise FitError(f"thermal voltage {vt!r} is not positive")
    law = vt * np.log((1 + ratio) / (1 - ratio))
    if np.ptp(law) == 0:
        raise FitError("the ratios do not move the diode law")
    matrix = np.stack([law, np.ones_like(law)], axis=1)
    (n, offset), *_ = np.linalg.lstsq(matrix, difference, rcond=None)
    if not n > 0:
        raise FitError("V(vc1) - V(vc2) does not rise with I1/I2")
    miss = float(np.max(np.abs(matrix @ [n, offset] - difference)))
    _bound("diode law", miss, DIODE_BOUND, " V")
    return DiodeFit(float(n), float(offset), miss)


def zero_ratio(n, offset, vt):
    """Tuning ratio where the fitted law gives V(vc1) = V(vc2): tanh(-vos_pd / (2 n_pd VT))."""
    return math.tanh(-offset / (2 * n * vt))


# Q PREDISTORTION
@dataclass(frozen=True)
class TrackingFit:
    same: float
    cross: float
    miss: float               # of the largest feed


def fit_tracking(i1, i2, feed1, feed2):
    """t_same and t_cross of the Q feeds with the Q pair off (I1 <= I2).

    feed1 = t_same I1 + t_cross I2 and feed2 = t_cross I1 + t_same I2.
    """
    i1, i2 = _real("I1", i1, 2), _real("I2", i2, 2)
    feed1, feed2 = _real("feed 1", feed1, 2), _real("feed 2", feed2, 2)
    _same_length(i1=i1, i2=i2, feed1=feed1, feed2=feed2)
    if np.any(i1 > i2):
        raise FitError("the tracking fit takes only points with the Q pair off, I1 <= I2")
    matrix = np.concatenate([np.stack([i1, i2], axis=1), np.stack([i2, i1], axis=1)])
    target = np.concatenate([feed1, feed2])
    if np.linalg.matrix_rank(matrix) < 2:
        raise FitError("the points do not separate t_same from t_cross")
    (same, cross), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    miss = float(np.max(np.abs(matrix @ [same, cross] - target)) / np.max(np.abs(target)))
    _bound("tracking feeds", miss, TRACKING_BOUND)
    return TrackingFit(float(same), float(cross), miss)


@dataclass(frozen=True)
class TailFit:
    gain: float               # g_tail
    miss: float               # of the largest tail
    split_miss: float         # of the largest tail


def fit_tail(i1, i2, feed1, feed2, difference, same, cross, vt):
    """g_tail of the Q pair, It = g_tail max(I1 - I2, 0), from the Q feeds with the pair on.

    The pair takes It = (t_same + t_cross)(I1 + I2) - feed1 - feed2 from both feeds, and
    IcA = t_same I1 + t_cross I2 - feed1 from the vcq1 side; the split is checked against
    IcA = It / (1 + exp((V(vcq1) - V(vcq2)) / VT)).
    """
    i1, i2 = _real("I1", i1, 2), _real("I2", i2, 2)
    feed1, feed2 = _real("feed 1", feed1, 2), _real("feed 2", feed2, 2)
    difference = _real("vcq difference", difference, 2)
    _same_length(i1=i1, i2=i2, feed1=feed1, feed2=feed2, difference=difference)
    drive = np.maximum(i1 - i2, 0)
    if not np.all(drive > 0):
        raise FitError("the tail fit takes only points with I1 > I2")
    tail = (same + cross) * (i1 + i2) - feed1 - feed2
    gain = float(np.dot(drive, tail) / np.dot(drive, drive))
    if not gain > 0:
        raise FitError("the Q pair draws no tail current")
    scale = float(np.max(np.abs(tail)))
    miss = float(np.max(np.abs(gain * drive - tail))) / scale
    _bound("Q pair tail", miss, TAIL_BOUND)
    collector = same * i1 + cross * i2 - feed1
    split = tail / (1 + np.exp(difference / vt))
    split_miss = float(np.max(np.abs(collector - split))) / scale
    _bound("Q pair collector split", split_miss, SPLIT_BOUND)
    return TailFit(gain, miss, split_miss)


@dataclass(frozen=True)
class QFeedFit:
    share: float
    offset: float             # V, plus on vcq1
    miss: float               # V


def fit_q_feed(q_pins, feeds, difference, n, hold, vt):
    """share and vos_q from V(vcq1) - V(vcq2) = n_pd VT ln(Fq1 / Fq2) + vos_q.

    q_pins holds (Ip, In), feeds the measured feeds of the f0 instance into vcq1 and vcq2
    (t_same I1 + t_cross I2 - IcA and its twin), each a pair of equal-length sequences, and
    Fq_k = i_hold + share I_k + feed_k with i_hold given.
    """
    ip, in_ = (_real("Q pin current", values) for values in q_pins)
    feed1, feed2 = (_real("Q feed", values) for values in feeds)
    difference = _real("vcq difference", difference)
    _same_length(ip=ip, in_=in_, feed1=feed1, feed2=feed2, difference=difference)
    if np.ptp(ip - in_) == 0:
        raise FitError("the Q pins never move apart, so share cannot be read")

    def residual(p):
        first, second = hold + p[0] * ip + feed1, hold + p[0] * in_ + feed2
        if np.any(first <= 0) or np.any(second <= 0):
            return np.full(len(ip), 1.0)
        return n * vt * np.log(first / second) + p[1] - difference

    result = least_squares(residual, [0.1, 0.0], x_scale=[0.1, 1e-3],
                           xtol=1e-14, ftol=1e-14, gtol=1e-14)
    share, offset = (float(value) for value in result.x)
    if not share > 0:
        raise FitError("the Q pins do not move the Q diodes the way they are wired")
    miss = float(np.max(np.abs(result.fun)))
    _bound("Q diode difference", miss, Q_FEED_BOUND, " V")
    return QFeedFit(share, offset, miss)


def q_difference(parameters, i1, i2, ip, in_, vt):
    """V(vcq1) - V(vcq2) of the Q predistortion model at pin currents I1, I2, Ip, In.

    Fq1 = i_hold + share Ip + t_same I1 + t_cross I2 - IcA,
    Fq2 = i_hold + share In + t_cross I1 + t_same I2 - IcB,
    It = g_tail max(I1 - I2, 0), IcA = It / (1 + exp((vq1 - vq2) / VT)), IcB = It - IcA,
    vq1 - vq2 = n_pd VT ln(Fq1 / Fq2) + vos_q, solved for vq1 - vq2.
    """
    p = parameters
    tail = p["g_tail"] * max(i1 - i2, 0.0)

    def feeds(difference):
        ica = tail / (1 + math.exp(difference / vt))
        return (p["i_hold"] + p["share"] * ip + p["t_same"] * i1 + p["t_cross"] * i2 - ica,
                p["i_hold"] + p["share"] * in_ + p["t_cross"] * i1 + p["t_same"] * i2 - (tail - ica))

    def balance(difference):
        first, second = feeds(difference)
        if first <= 0 or second <= 0:
            raise FitError("the Q model leaves a diode without current")
        return difference - p["n_pd"] * vt * math.log(first / second) - p["vos_q"]

    low, high = -0.3, 0.3
    if not balance(low) < 0 < balance(high):
        raise FitError("the Q model has no single solution within +-0.3 V")
    return brentq(balance, low, high, xtol=1e-9)


# CAPACITOR BANK
@dataclass(frozen=True)
class CapbankFit:
    cfix: float
    rlead: float
    coff: float
    csw: float
    rsw: float
    miss_high: float          # of |y|
    miss_low: float


def series_admittance(frequency, capacitance, resistance):
    s = 2j * np.pi * np.asarray(frequency)
    return s * capacitance / (1 + s * capacitance * resistance)


def _fit_series(frequency, admittance, shunt_capacitance):
    """Least squares of y = series(c, r) [+ j w c_shunt] on the relative miss, logs of the values."""
    w = 2 * np.pi * frequency
    total = float(admittance[0].imag / w[0])
    lossy = admittance.real / w**2
    resistance = float(np.median(lossy[: max(3, len(lossy) // 4)])) / (0.8 * total) ** 2
    start = [math.log(0.8 * total), math.log(max(resistance, 1.0))]
    if shunt_capacitance:
        start.append(math.log(0.2 * total))

    def model(p):
        y = series_admittance(frequency, math.exp(p[0]), math.exp(p[1]))
        if shunt_capacitance:
            y = y + 1j * w * math.exp(p[2])
        return y

    def residual(p):
        miss = (model(p) - admittance) / np.abs(admittance)
        return np.concatenate([miss.real, miss.imag])

    result = least_squares(residual, start, xtol=1e-14, ftol=1e-14, gtol=1e-14)
    miss = float(np.max(np.abs(model(result.x) - admittance) / np.abs(admittance)))
    return [math.exp(value) for value in result.x], miss


def fit_capbank(frequency, high, low):
    """cfix, rlead, coff from the high range and csw, rsw from the low range, per side.

    high range y = series(cfix, rlead) + j w coff; low range y = series(cfix, rlead) + series(csw, rsw),
    series(c, r) = j w c / (1 + j w c r).
    """
    frequency = _frequencies(frequency, minimum=6)
    high = _complex("high-range admittance", high, minimum=6)
    low = _complex("low-range admittance", low, minimum=6)
    _same_length(frequency=frequency, high=high, low=low)
    if np.any(high.imag <= 0) or np.any(low.imag <= 0):
        raise FitError("a capacitor bank admittance is not capacitive")
    (cfix, rlead, coff), miss_high = _fit_series(frequency, high, True)
    _bound("high-range capacitor bank", miss_high, CAPBANK_BOUND)
    switched = low - series_admittance(frequency, cfix, rlead)
    if np.any(switched.imag <= 0):
        raise FitError("the low range adds no capacitance to the fixed part")
    (csw, rsw), _ = _fit_series(frequency, switched, False)
    fitted = series_admittance(frequency, cfix, rlead) + series_admittance(frequency, csw, rsw)
    miss_low = float(np.max(np.abs(fitted - low) / np.abs(low)))
    _bound("low-range capacitor bank", miss_low, CAPBANK_BOUND)
    return CapbankFit(cfix, rlead, coff, csw, rsw, miss_high, miss_low)


@dataclass(frozen=True)
class LoadFit:
    conductance: float
    capacitance: float                # what is left at high frequency
    branches: tuple                   # (c, r) of each series branch, slowest first
    miss: float


def sense_admittance(frequency, conductance, capacitance, branches):
    w = 2 * np.pi * np.asarray(frequency, dtype=float)
    admittance = conductance + 1j * w * capacitance
    for branch_c, branch_r in branches:
        admittance = admittance + 1j * w * branch_c / (1 + 1j * w * branch_c * branch_r)
    return admittance


def fit_sense_load(frequency, admittance, band=LOAD_BAND):
    """y = g + j w c + two series R-C branches, fitted over band in relative error.

    The CMFB sense resistors and the offset loop's degenerated sense pair hang distributed R-C
    on X, so their capacitance falls by a third to two thirds between 10 and 500 MHz, which a
    single capacitor cannot follow across both ranges.
    """
    frequency = _frequencies(frequency, minimum=8)
    admittance = _complex("admittance", admittance, minimum=8)
    _same_length(frequency=frequency, admittance=admittance)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 8:
        raise FitError(f"fewer than 8 sweep points between {band[0]:.3g} and {band[1]:.3g} Hz")
    frequency, admittance = frequency[inside], admittance[inside]
    w = 2 * np.pi * frequency
    if np.any(admittance.imag <= 0):
        raise FitError("the sense load is not capacitive")

    # start from the capacitance at both band edges, the step split between two branches
    low_c, high_c = admittance[0].imag / w[0], admittance[-1].imag / w[-1]
    step = max(low_c - high_c, 0.01 * high_c)
    start = [max(admittance[0].real, 1e-12), high_c, step / 2, 1 / (w[0] * 10 * step),
             step / 2, 1 / (w[-1] / 5 * step)]
    scale = np.array(start)

    def residual(values):
        g, c, c1, r1, c2, r2 = values * scale
        miss = (sense_admittance(frequency, g, c, ((c1, r1), (c2, r2))) - admittance) / np.abs(admittance)
        return np.concatenate([miss.real, miss.imag])

    result = least_squares(residual, np.ones(6), bounds=(0, np.inf))
    g, c, c1, r1, c2, r2 = result.x * scale
    branches = tuple(sorted(((c1, r1), (c2, r2)), key=lambda branch: -branch[0] * branch[1]))
    fitted = sense_admittance(frequency, g, c, branches)
    miss = float(np.max(np.abs(fitted - admittance) / np.abs(admittance)))
    _bound("sense load against its R-C model", miss, LOAD_BOUND)
    return LoadFit(float(g), float(c), branches, miss)


# DECKS
@dataclass
class Result:
    parameters: dict                                  # model parameters, SI units
    figures: dict = field(default_factory=dict)       # checks and fit misses, for printing


def top_instance(context, name, renames=None):
    """The line of instance name in the top netlist, vss on ground and nets renamed."""
    for line in context.top.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == name.lower():
            break
    else:
        raise bench.BenchError(f"{context.top} holds no instance {name}")
    first_parameter = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    subcircuit = first_parameter - 1
    renames = {"vss": "0", **(renames or {})}
    nets = [renames.get(net, net) for net in tokens[1:subcircuit]]
    return " ".join([tokens[0], *nets, *tokens[subcircuit:]])


def surroundings(context, renames=None):
    """Pin sources at ratio 0 and control 0, high range, and the bias and both predistortion
    instances as the top wires them."""
    renames = renames or {}
    lines = [bench.pins(bench.Setting(ratio=0.0))]
    lines += [top_instance(context, name, renames.get(name)) for name in ("Xbias", "Xpf", "Xpq")]
    return "\n".join(lines)


def tuning(ratio, control=0.0):
    """alter lines that move the tuning and Q pins to ratio and control."""
    return [f"alter itp dc = {bench.ITUNE * (1 + ratio):.6g}",
            f"alter itn dc = {bench.ITUNE * (1 - ratio):.6g}",
            f"alter iqp dc = {bench.IQ * (1 + control):.6g}",
            f"alter iqn dc = {bench.IQ * (1 - control):.6g}"]


def differential_drive(positive, negative, tag):
    """Half of a 1 V differential AC source on each of two nets, both at the vcm DC level."""
    return "\n".join([f"Ecm{tag} cm{tag} 0 vcm 0 1",
                      f"Vd{tag} {positive} cm{tag} dc 0 ac 0.5",
                      f"Ed{tag} {negative} cm{tag} {positive} cm{tag} -1"])


def drive_admittance(plot, tag):
    """Per-side admittance at the two driven nets, the mean of both sides."""
    positive = -plot[f"i(vd{tag})"] / 0.5
    negative = -plot[f"i(ed{tag})"] / -0.5
    return (positive + negative) / 2


def sweep(stop=SWEEP_STOP):
    return f"ac dec {SWEEP_POINTS} {SWEEP_START:.6g} {stop:.6g}"


def _plots(plots, count, label):
    if len(plots) != count:
        raise bench.BenchError(f"{label}: {len(plots)} plots written, {count} expected")
    return plots


def _op(plot, name):
    return float(plot[name][0].real)


# GM_CELL
def cell_body(context):
    """One gm_cell closed by its own gm_cmfb, outputs to AC ground through 0 V sources."""
    analyses = []
    for ratio in CELL_RATIOS:
        analyses += tuning(ratio) + [
            "op", "write %RAW% v(vcf1) v(vcf2) i(vb1) i(vb2) v(outp) v(outn)", "set appendwrite",
            sweep(), "write %RAW% i(vop) i(von) i(vdc) i(edc)"]
    analyses += tuning(MIDDLE_RATIO) + [
        # common-mode input
        "alter @edc[gain]=1", sweep(), "write %RAW% i(vop) i(von)", "alter @edc[gain]=-1",
        # outputs driven, inputs at AC ground
        "alter @vdc[acmag]=0", "alter @vop[acmag]=0.5", "alter @von[acmag]=0.5",
        sweep(), "write %RAW% i(vop) i(von)",
        "alter @vop[acmag]=0", "alter @von[acmag]=0",
        # outputs shorted for the DC law
        "alter rshort = 1e-3",
        f"dc vdc {-CUBIC_SPAN / 2:.6g} {CUBIC_SPAN / 2:.6g} {CUBIC_SPAN / 120:.6g}",
        "write %RAW% i(vop) i(von)"]
    return "\n".join([
        surroundings(context),
        "* CELL UNDER TEST",
        "* fold sources on vpl, as for gm21 in the core_cmfb bench",
        "Vb1 vcf1 vb1 dc 0",
        "Vb2 vcf2 vb2 dc 0",
        "Xcell inp inn outp outn vb1 vb2 vcmfb vpl vpl vpl vpc vcasp vcasn vnb vnc vdd 0 gm_cell",
        "Xcmfb outp outn vcm vcmfb vpb vdd 0 gm_cmfb",
        differential_drive("inp", "inn", "c"),
        "* OUTPUTS",
        "* 1 uF holds each output at AC ground and leaves its DC level to the CMFB",
        "Vop outp lp dc 0 ac 0",
        "Von outn ln dc 0 ac 0 180",
        "Clp lp 0 1u",
        "Cln ln 0 1u",
        "* joins the outputs only for the DC sweep, where it is altered to 1 mohm",
        "Rshort lp ln 1e12",
        bench.control(*analyses)])


def cell(context, cmfb_result=None):
    """Parameters of one gm_cell, vd = V(inp) - V(inn), t = tanh((V(vc1) - V(vc2)) / (2 nq VT)).

    current into outp = -gm_max t (vd + c3 vd^3) / (1 + j f / fp), into outn the opposite;
    go (S) and cout (F) from each output to ground, gin (S) and cin (F) from each input;
    base current ibase (1 + t) / 2 from vc1 and ibase (1 - t) / 2 from vc2;
    cm_ratio_db = 20 log10(|Gcm| / |Gm|) at 200 MHz and x = 0.5, Gcm = mean of the currents
    into both outputs per volt of input common mode.
    gm_max and nq are fitted to Re Gm at 1 MHz at x = 0.1 to 0.9, fp to Gm(f) at x = 0.9,
    go = Re y(1 MHz) and cout = Im y(100 MHz) / w of each output with the gm_cmfb's own input
    admittance taken off, gin and cin the same way at the inputs, c3 from a DC sweep at x = 0.5
    with the outputs shorted, over |vd| <= 0.2 V. A Gm that is not positive for x > 0 fails.
    """
    if cmfb_result is None:
        cmfb_result = cmfb(context)
    vt = thermal_voltage(context.temp)
    plots, _ = context.run("blocks_cell", "gm_cell block bench", cell_body(context))
    plots = _plots(plots, 2 * len(CELL_RATIOS) + 3, "gm_cell bench")

    # GM AGAINST RATIO
    differences, base_currents, gm_low, sweeps = [], [], [], {}
    for index, ratio in enumerate(CELL_RATIOS):
        op, ac = plots[2 * index], plots[2 * index + 1]
        differences.append(_op(op, "v(vcf1)") - _op(op, "v(vcf2)"))
        base_currents.append((_op(op, "i(vb1)"), _op(op, "i(vb2)")))
        frequency = ac.scale.real
        gm = -(ac["i(vop)"] - ac["i(von)"]) / 2
        sweeps[ratio] = (frequency, gm, ac)
        gm_low.append(at_frequency(frequency, gm, LOW_FREQUENCY).real)
    for ratio, value in zip(CELL_RATIOS, gm_low):
        if not value > 0:
            raise FitError(f"Gm at ratio {ratio:g} is {value:.4g} S; the current into outp must "
                           f"fall as V(inp) - V(inn) rises for x > 0")
    law = fit_tanh(differences, gm_low, vt)
    frequency, gm_pole, _ = sweeps[POLE_RATIO]
    pole = fit_pole(frequency, gm_pole)

    # BASE CURRENTS
    totals = [first + second for first, second in base_currents]
    ibase = float(np.mean(totals))
    split_miss = 0.0
    for difference, (first, second) in zip(differences, base_currents):
        t = math.tanh(difference / (2 * law.nq * vt))
        split_miss = max(split_miss, abs(first - ibase * (1 + t) / 2) / ibase,
                         abs(second - ibase * (1 - t) / 2) / ibase)
    _bound("vc pin currents against ibase (1 +- t)/2", split_miss, BASE_SPLIT_BOUND)

    # INPUT ADMITTANCE AND COMMON MODE
    frequency, gm_middle, differential = sweeps[MIDDLE_RATIO]
    gin, cin = shunt(frequency, drive_admittance(differential, "c"))
    common = plots[-3]
    gcm = (common["i(vop)"] + common["i(von)"]) / 2 / 0.5
    ratios_db = {wanted: 20 * math.log10(abs(at_frequency(frequency, gcm, wanted))
                                         / abs(at_frequency(frequency, gm_middle, wanted)))
                 for wanted in (CM_FREQUENCY, CM_LOW_FREQUENCY)}

    # OUTPUT ADMITTANCE
    driven = plots[-2]
    output = (-driven["i(vop)"] / 0.5 + -driven["i(von)"] / -0.5) / 2
    cmfb_frequency, cmfb_admittance = cmfb_result.figures["admittance"]
    own = output - np.array([at_frequency(cmfb_frequency, cmfb_admittance, f) for f in frequency])
    go, cout = shunt(frequency, own)
    cout_low, cout_high = capacitance_spread(frequency, own)

    # DC LAW
    dc = plots[-1]
    vd = 2 * dc.scale.real
    current = (dc["i(vop)"].real - dc["i(von)"].real) / 2
    cubic = fit_cubic(vd, current)
    agreement = abs(cubic.gain / gm_low[CELL_RATIOS.index(MIDDLE_RATIO)] - 1)
    _bound("DC gain against Gm at 1 MHz", agreement, GAIN_AGREEMENT)

    parameters = {"gm_max": law.gm_max, "nq": law.nq, "fp": pole.pole, "go": go, "cout": cout,
                  "gin": gin, "cin": cin, "c3": cubic.c3, "ibase": ibase,
                  "cm_ratio_db": ratios_db[CM_FREQUENCY]}
    figures = {"gm": dict(zip(CELL_RATIOS, gm_low)), "vc_difference": dict(zip(CELL_RATIOS, differences)),
               "tanh_miss": law.miss, "pole": pole, "cubic": cubic, "dc_gain_agreement": agreement,
               "base_split_miss": split_miss, "cout_spread": (cout_low, cout_high),
               "cm_ratio_10mhz_db": ratios_db[CM_LOW_FREQUENCY]}
    return Result(parameters, figures)


# PREDISTORTION
def predist_settings():
    """(ratio, control) of every operating point of the predistortion bench, in run order."""
    settings = [(0.0, 0.0)] + [(ratio, 0.0) for ratio in DIODE_RATIOS]
    settings += [(ratio, control) for ratio in Q_RATIOS for control in Q_CONTROLS if control != 0.0]
    return settings


PREDIST_VECTORS = "v(vcf1) v(vcf2) v(eref) v(vcq1) v(vcq2) v(vcm) i(vtq1) i(vtq2) i(vqoff)"


def predist_body(context):
    """Bias and both predistortion instances with nothing on the vc lines; the f0 instance's
    Q outputs and the bias's Q offset reach vcq1 and vcq2 through 0 V sources."""
    analyses = []
    for ratio, control in predist_settings():
        analyses += tuning(ratio, control) + ["op", f"write %RAW% {PREDIST_VECTORS}", "set appendwrite"]
    renames = {"Xbias": {"vcq1": "qoff"}, "Xpf": {"vcq1": "fq1", "vcq2": "fq2"}}
    return "\n".join([surroundings(context, renames),
                      "Vqoff vcq1 qoff dc 0",
                      "Vtq1 vcq1 fq1 dc 0",
                      "Vtq2 vcq2 fq2 dc 0",
                      bench.control(*analyses)])


def predist(context):
    """Parameters of the predistortion pair, used twice.

    f0 instance: diode currents F1 = I1 - Ib1, F2 = I2 - Ib2 (Ib the base currents of the cells on
    the line, none in this bench), diode levels
    v_k = veref + vbe0 + n_pd VT ln(F_k / 50 uA) +- vos_pd / 2 (plus on vc1);
    n_pd and vos_pd fitted to V(vcf1) - V(vcf2) = n_pd VT ln(I1/I2) + vos_pd at x = -0.9 to 0.9,
    vbe0 the mean diode level over eref at x = 0, veref = V(eref), vc_cm the mean of V(vcf1) and
    V(vcf2) at x = 0.5, vref = V(vcm), x_zero = tanh(-vos_pd / (2 n_pd VT)).
    Q instance: Fq1 = i_hold + share Ip + t_same I1 + t_cross I2 - IcA,
    Fq2 = i_hold + share In + t_cross I1 + t_same I2 - IcB, It = g_tail max(I1 - I2, 0),
    IcA = It / (1 + exp((vq1 - vq2) / VT)), IcB = It - IcA,
    vq_k = veref + vbe0 + n_pd VT ln(Fq_k / 50 uA) +- vos_q / 2.
    The bench reads the f0 instance's Q outputs through 0 V sources, which gives t_same and
    t_cross with the pair off (x < 0) and g_tail from the current the pair takes (x > 0). share
    and vos_q are fitted to V(vcq1) - V(vcq2) with those measured feeds. i_hold keeps its
    schematic value (HOLD): the difference sees the common feed only through the scale of the
    log, where it trades against n_pd, and the Q diode levels over eref follow the law of the f0
    diodes only to 0.1 to 0.7 mV (tt), which would move i_hold by microamperes. The bias block's
    Q offset current (qoff, about 8 uA into vcq1) has no term in the law, so vos_q carries it.
    """
    vt = thermal_voltage(context.temp)
    settings = predist_settings()
    plots, _ = context.run("blocks_predist", "predistortion block bench", predist_body(context))
    plots = _plots(plots, len(settings), "predistortion bench")
    rows = []
    for (ratio, control), plot in zip(settings, plots):
        i1, i2 = bench.ITUNE * (1 + ratio), bench.ITUNE * (1 - ratio)
        ip, in_ = bench.IQ * (1 + control), bench.IQ * (1 - control)
        eref = _op(plot, "v(eref)")
        rows.append({"ratio": ratio, "control": control, "i1": i1, "i2": i2, "ip": ip, "in": in_,
                     "vc1": _op(plot, "v(vcf1)"), "vc2": _op(plot, "v(vcf2)"), "eref": eref,
                     "vq1": _op(plot, "v(vcq1)") - eref, "vq2": _op(plot, "v(vcq2)") - eref,
                     "vq_difference": _op(plot, "v(vcq1)") - _op(plot, "v(vcq2)"),
                     "feed1": -_op(plot, "i(vtq1)"), "feed2": -_op(plot, "i(vtq2)"),
                     "qoff": -_op(plot, "i(vqoff)"), "vref": _op(plot, "v(vcm)")})

    # F0 DIODES
    zero = rows[0]
    diode_rows = [row for row in rows if row["control"] == 0.0 and row["ratio"] in DIODE_RATIOS]
    diode = fit_diode([row["ratio"] for row in diode_rows],
                      [row["vc1"] - row["vc2"] for row in diode_rows], vt)
    vbe0 = (zero["vc1"] + zero["vc2"]) / 2 - zero["eref"]
    middle = next(row for row in rows if row["ratio"] == MIDDLE_RATIO and row["control"] == 0.0)

    # Q FEEDS
    off = [row for row in diode_rows if row["ratio"] < 0]
    tracking = fit_tracking(*([row[key] for row in off] for key in ("i1", "i2", "feed1", "feed2")))
    on = [row for row in rows if row["ratio"] > 0]
    tail = fit_tail(*([row[key] for row in on] for key in ("i1", "i2", "feed1", "feed2", "vq_difference")),
                    tracking.same, tracking.cross, vt)
    feed = fit_q_feed(([row["ip"] for row in rows], [row["in"] for row in rows]),
                      ([row["feed1"] for row in rows], [row["feed2"] for row in rows]),
                      [row["vq_difference"] for row in rows], diode.n, HOLD, vt)

    parameters = {"n_pd": diode.n, "vos_pd": diode.offset, "vbe0": vbe0, "veref": zero["eref"],
                  "x_zero": zero_ratio(diode.n, diode.offset, vt), "share": feed.share,
                  "t_same": tracking.same, "t_cross": tracking.cross, "g_tail": tail.gain,
                  "i_hold": HOLD, "vos_q": feed.offset, "vref": zero["vref"],
                  "vc_cm": (middle["vc1"] + middle["vc2"]) / 2}

    # FREE-RUNNING CHECK
    check = [row for row in rows if row["ratio"] in Q_RATIOS]
    misses = [q_difference(parameters, row["i1"], row["i2"], row["ip"], row["in"], vt)
              - row["vq_difference"] for row in check]
    worst = max(misses, key=abs)
    _bound("Q model against the free-running V(vcq1) - V(vcq2)", abs(worst), Q_CHECK_BOUND, " V")
    figures = {"diode_miss": diode.miss, "tracking_miss": tracking.miss, "tail_miss": tail.miss,
               "split_miss": tail.split_miss, "q_feed_miss": feed.miss, "q_check_miss": worst,
               "qoff": float(np.mean([row["qoff"] for row in rows]))}
    return Result(parameters, figures)


# GM_CMFB
def cmfb_body(context):
    return "\n".join([surroundings(context),
                      "Xcmfb xp xn vcm vcmfb vpb vdd 0 gm_cmfb",
                      differential_drive("xp", "xn", "m"),
                      bench.control("op", sweep(), "write %RAW% i(vdm) i(edm)")])


def cmfb(context):
    """Per-side differential input admittance of gm_cmfb, both inputs at the vcm DC level, as
    y = gs + j w cs + series(cs1, rs1) + series(cs2, rs2) from 5 MHz to 1 GHz."""
    plots, _ = context.run("blocks_cmfb", "gm_cmfb input admittance", cmfb_body(context))
    plot = _plots(plots, 1, "gm_cmfb bench")[0]
    frequency = plot.scale.real
    admittance = drive_admittance(plot, "m")
    load = fit_sense_load(frequency, admittance)
    (cs1, rs1), (cs2, rs2) = load.branches
    return Result({"cs": load.capacitance, "gs": load.conductance, "cs1": cs1, "rs1": rs1,
                   "cs2": cs2, "rs2": rs2},
                  {"admittance": (frequency, admittance), "load_miss": load.miss})


# OFFSET LOOP
OFFSET_LOOPS = {"Xofs1": {"x1p": "ap", "x1n": "an", "vof2p": "aop", "vof2n": "aon"},
                "Xofs2": {"x2n": "bn", "x2p": "bp", "vof1p": "bop", "vof1n": "bon"}}


def offset_loop_body(context):
    """Both offset loops as the top sizes them, sense inputs driven around vcm. Each output stays
    on its own diode, which is what holds it in the biquad too (the cells add only gates)."""
    lines = [surroundings(context)]
    for (name, renames), tag in zip(OFFSET_LOOPS.items(), ("a", "b")):
        lines += [top_instance(context, name, renames),
                  differential_drive(f"{tag}p", f"{tag}n", tag)]
    lines.append(bench.control("op", sweep(), "write %RAW% i(vda) i(eda) i(vdb) i(edb)"))
    return "\n".join(lines)


def offset_loop(context):
    """Per-side input admittance of the offset loop's sense inputs at the vcm DC level, the mean
    of the top's two instances, as y = g_ofs + j w c_ofs + series(c_ofs1, r_ofs1) +
    series(c_ofs2, r_ofs2) from 5 MHz to 1 GHz."""
    plots, _ = context.run("blocks_offset_loop", "offset loop input admittance",
                           offset_loop_body(context))
    plot = _plots(plots, 1, "offset loop bench")[0]
    frequency = plot.scale.real
    admittances = [drive_admittance(plot, tag) for tag in ("a", "b")]
    found = [shunt(frequency, admittance) for admittance in admittances]
    capacitances = [capacitance for _, capacitance in found]
    spread = abs(capacitances[0] - capacitances[1]) / max(capacitances)
    _bound("offset loop instances against each other", spread, INSTANCE_AGREEMENT)
    load = fit_sense_load(frequency, sum(admittances) / 2)
    (c1, r1), (c2, r2) = load.branches
    parameters = {"c_ofs": load.capacitance, "g_ofs": load.conductance, "c_ofs1": c1,
                  "r_ofs1": r1, "c_ofs2": c2, "r_ofs2": r2}
    return Result(parameters, {"instances": found, "load_miss": load.miss})


# BUFFER
def buffer_body(context):
    return "\n".join([
        surroundings(context),
        "Xbuf bip bin bop bon vpb vdd 0 buffer",
        f"Clop bop 0 {LOAD:.6g}",
        f"Clon bon 0 {LOAD:.6g}",
        differential_drive("bip", "bin", "b"),
        "Iop 0 bop dc 0 ac 0",
        "Ion 0 bon dc 0 ac 0 180",
        bench.control(
            "op", "write %RAW% v(bip) v(bin) v(bop) v(bon)", "set appendwrite",
            sweep(BUFFER_STOP), "write %RAW% v(bip) v(bin) v(bop) v(bon) i(vdb) i(edb)",
            "alter @vdb[acmag]=0", "alter @iop[acmag]=0.5", "alter @ion[acmag]=0.5",
            sweep(BUFFER_STOP), "write %RAW% v(bop) v(bon)")])


def buffer(context):
    """Output buffer with 200 fF on each output, inputs around vcm.

    av = Re of the differential gain at 1 MHz; rout = 1 / Re y(1 MHz) and cout_b = Im y(100 MHz) / w
    of each output with the inputs held, the 200 fF load taken off; vshift = output common mode
    minus input common mode; gin_b = Re y(100 MHz) and cin_b = Im y(100 MHz) / w of each input.
    fb, the -3 dB frequency of the gain with the load, must agree with the one-pole estimate
    1 / (2 pi rout (cout_b + 200 fF)), a check of rout and cout_b.
    """
    plots, _ = context.run("blocks_buffer", "buffer block bench", buffer_body(context))
    op, driven, injected = _plots(plots, 3, "buffer bench")
    vshift = ((_op(op, "v(bop)") + _op(op, "v(bon)")) - (_op(op, "v(bip)") + _op(op, "v(bin)"))) / 2
    frequency = driven.scale.real
    gain = (driven["v(bop)"] - driven["v(bon)"]) / (driven["v(bip)"] - driven["v(bin)"])
    av = at_frequency(frequency, gain, LOW_FREQUENCY).real
    fb = corner_frequency(frequency, gain)
    input_admittance = at_frequency(frequency, drive_admittance(driven, "b"), HIGH_FREQUENCY)
    w = 2 * np.pi * injected.scale.real
    output = (0.5 / injected["v(bop)"] + -0.5 / injected["v(bon)"]) / 2 - 1j * w * LOAD
    conductance, cout_b = shunt(injected.scale.real, output)
    rout = 1 / conductance
    estimate = 1 / (2 * math.pi * rout * (cout_b + LOAD))
    _bound("buffer -3 dB frequency against its one-pole estimate", abs(fb / estimate - 1),
           BUFFER_AGREEMENT)
    parameters = {"av": av, "rout": rout, "cout_b": cout_b, "vshift": vshift,
                  "cin_b": input_admittance.imag / (2 * math.pi * HIGH_FREQUENCY),
                  "gin_b": input_admittance.real}
    return Result(parameters, {"fb": fb, "fb_estimate": estimate})


# CAPACITOR BANKS
CAPBANKS = {"cb1": "Xcb1", "cb2": "Xcb2"}


def capbank_body(context, vdd):
    lines = [surroundings(context)]
    for tag, name in CAPBANKS.items():
        lines += [top_instance(context, name, {"x1p": f"{tag}p", "x1n": f"{tag}n",
                                               "x2p": f"{tag}p", "x2n": f"{tag}n"}),
                  differential_drive(f"{tag}p", f"{tag}n", tag)]
    vectors = " ".join(f"i(vd{tag}) i(ed{tag})" for tag in CAPBANKS)
    lines.append(bench.control("op", sweep(), f"write %RAW% {vectors}", "set appendwrite",
                               f"alter vrange dc = {vdd:.6g}", sweep(), f"write %RAW% {vectors}"))
    return "\n".join(lines)


def capbank(context):
    """Both capacitor banks as the top sizes them, per side, ranges high then low.

    high range y = series(cfix, rlead) + j w coff, low range y = series(cfix, rlead) +
    series(csw, rsw), series(c, r) = j w c / (1 + j w c r), from 1 MHz to 2 GHz; names cb1_*
    for Xcb1 (X1) and cb2_* for Xcb2 (X2).
    """
    plots, _ = context.run("blocks_capbank", "capacitor bank admittance",
                           capbank_body(context, context.vdd))
    high, low = _plots(plots, 2, "capacitor bank bench")
    parameters, figures = {}, {}
    for tag in CAPBANKS:
        fit = fit_capbank(high.scale.real, drive_admittance(high, tag), drive_admittance(low, tag))
        for name in ("cfix", "rlead", "coff", "csw", "rsw"):
            parameters[f"{tag}_{name}"] = getattr(fit, name)
        figures[tag] = fit
    return Result(parameters, figures)


# ALL BLOCKS
PARAMETERS = ("gm_max nq fp go cout gin cin c3 ibase cm_ratio_db n_pd vos_pd vbe0 veref x_zero "
              "share t_same t_cross g_tail i_hold vos_q cs gs cs1 rs1 cs2 rs2 c_ofs g_ofs c_ofs1 "
              "r_ofs1 c_ofs2 r_ofs2 av rout cout_b vshift "
              "cin_b gin_b cb1_cfix cb1_rlead cb1_coff cb1_csw cb1_rsw cb2_cfix cb2_rlead cb2_coff "
              "cb2_csw cb2_rsw vref vc_cm").split()


def measure(context):
    """Every parameter of the behavioural model at the context's corner, SI units."""
    found = {}
    common = cmfb(context)
    for result in (common, cell(context, common), predist(context), offset_loop(context),
                   buffer(context), capbank(context)):
        found.update(result.parameters)
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise bench.BenchError("no value for " + ", ".join(missing))
    return {name: float(found[name]) for name in PARAMETERS}
