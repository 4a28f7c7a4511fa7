import math
from dataclasses import dataclass

import numpy as np


class LoopGainError(ValueError):
    pass


def _array(name, values, kind=complex):
    values = np.asarray(values, dtype=kind)
    if values.ndim != 1 or values.size == 0:
        raise LoopGainError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(values)):
        raise LoopGainError(f"{name} holds NaN or infinite values")
    return values


def double_injection(voltage_ratio, current_ratio):
    """Middlebrook's loop gain from the voltage and current injection ratios Tv and Ti."""
    tv = _array("voltage ratio", voltage_ratio)
    ti = _array("current ratio", current_ratio)
    if tv.shape != ti.shape:
        raise LoopGainError(f"{tv.size} voltage ratios but {ti.size} current ratios")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise LoopGainError("Tv + Ti + 2 is zero, the injection runs do not describe one loop")
    return (tv * ti - 1) / denominator


def probe_loop_gain(drive, sense, probe_current, injected=1.0):
    """Loop gain T (closed loop 1/(1+T)) from the two AC runs of one probe.

    The probe is a series source from the driving side (minus) to the loaded side (plus) and a
    current source into the driving side. drive and sense are the two side voltages of the run
    with the series source at 1 V, and probe_current is the series source current (into its plus
    terminal) of the run with the current source at `injected`.
    """
    drive = _array("drive voltage", drive)
    sense = _array("sense voltage", sense)
    probe_current = _array("probe current", probe_current)
    if not drive.shape == sense.shape == probe_current.shape:
        raise LoopGainError("the probe vectors differ in length")
    if np.any(sense == 0) or np.any(probe_current == 0):
        raise LoopGainError("a probe vector is zero, so the probe is not in the loop")

    # Ti is the current into the driving side over the current into the loaded side.
    voltage_ratio = -drive / sense
    current_ratio = -(injected + probe_current) / probe_current
    return double_injection(voltage_ratio, current_ratio)


@dataclass(frozen=True)
class Crossing:
    frequency: float      # Hz
    margin: float         # degrees between the loop gain and -1 on the unit circle
    falling: bool


@dataclass(frozen=True)
class LoopMargins:
    dc_db: float          # at the lowest frequency of the sweep
    dc_phase: float       # degrees
    crossings: tuple
    encirclements: int    # of -1 by the loop gain, counterclockwise, over the whole Nyquist contour
    problem: str = ""     # why no margin is decided, empty when one is

    @property
    def decided(self):
        return not self.problem

    @property
    def worst(self):
        """The crossing of the lowest margin, or None."""
        return min(self.crossings, key=lambda crossing: crossing.margin, default=None)

    @property
    def phase_margin(self):
        """The lowest margin of all crossings. An undecided loop reads 0 so that it never passes."""
        if not self.decided:
            return 0.0
        return self.worst.margin

    @property
    def unity_gain_frequency(self):
        if not self.decided:
            return math.nan
        return self.worst.frequency

    def notes(self):
        places = ", ".join(f"{crossing.margin:.1f} deg at {crossing.frequency / 1e6:.4g} MHz"
                           for crossing in self.crossings)
        if self.problem:
            found = f", crossings {places}" if places else ""
            return [f"{self.problem} (encirclements {self.encirclements}{found}), printed as 0"]
        if len(self.crossings) > 1:
            return [f"the loop gain crosses 0 dB {len(self.crossings)} times ({places}), "
                    f"the lowest margin is printed"]
        return []


def _wrap(degrees):
    return (np.asarray(degrees) + 180) % 360 - 180


def margins(frequency, gain):
    """Phase margin of a loop gain T swept from below its lowest pole to above its last crossing.

    The closed loop 1/(1+T) is taken as stable when T is positive at DC and 1+T does not encircle
    the origin, which holds for an opened loop with no right-half-plane pole. Every other case is
    left undecided, because T alone cannot tell a wrong feedback sign from an unstable opened loop.
    """
    frequency = _array("frequency", frequency, float)
    gain = _array("loop gain", gain)
    if frequency.shape != gain.shape:
        raise LoopGainError(f"{frequency.size} frequencies but {gain.size} loop-gain points")
    if frequency.size < 3:
        raise LoopGainError(f"{frequency.size} points are too few for a margin")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopGainError("frequencies must be positive and rising")
    if np.any(gain == 0):
        raise LoopGainError("the loop gain is zero at some frequency")

    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.angle(gain))
    logf = np.log(frequency)
    above = magnitude >= 0

    # CROSSINGS
    crossings = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        step = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        turn = _wrap(phase[index + 1] - phase[index])
        crossing_phase = _wrap(phase[index] + step * turn)
        place = math.exp(logf[index] + step * (logf[index + 1] - logf[index]))
        crossings.append(Crossing(place, 180 - abs(float(crossing_phase)), bool(above[index])))

    # NYQUIST COUNT
    # The sweep is half of the contour and the negative frequencies mirror it.
    turning = np.unwrap(np.angle(1 + gain))
    encirclements = int(round((turning[-1] - turning[0]) / math.pi))

    # UNDECIDED CASES
    lowest = f"{frequency[0]:.3g} Hz"
    problem = ""
    if min(abs(phase[0]), 180 - abs(phase[0])) > 20:
        problem = f"the loop gain has phase {phase[0]:.0f} deg at {lowest}, so the sweep misses DC"
    elif not above[0]:
        problem = f"the loop gain is {magnitude[0]:.1f} dB at {lowest}, so the loop holds nothing"
    elif above[-1]:
        problem = f"the loop gain is still {magnitude[-1]:.1f} dB at {frequency[-1]:.3g} Hz"
    elif abs(phase[0]) > 90:
        problem = (f"the loop gain is negative at {lowest}, so either its sign is wrong "
                   f"or the opened loop is unstable")
    elif encirclements != 0:
        problem = "the loop gain encircles -1, so the closed loop is unstable"
    return LoopMargins(float(magnitude[0]), float(phase[0]), tuple(crossings), encirclements, problem)
