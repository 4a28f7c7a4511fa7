import math
import re
from dataclasses import dataclass


class SwingError(ValueError):
    pass


@dataclass(frozen=True)
class TonePlan:
    frequency: float      # Hz
    step: float           # s, largest time step
    stop: float           # s, a whole number of periods
    periods: int          # whole periods analysed at the end of the run


def tone_plan(f0, q, periods=5, settle=7.0, points=200):
    """Transient of a tone at f0 that settles for `settle` envelope time constants first.

    The envelope of a bandpass biquad driven at f0 settles with tau = Q / (pi f0). The run
    lasts a whole number of periods, so the analysed periods end exactly on its last point.
    """
    if not (math.isfinite(f0) and f0 > 0):
        raise SwingError(f"tone frequency {f0!r} must be positive")
    if not (math.isfinite(q) and q != 0):
        raise SwingError(f"Q {q!r} must be finite and nonzero")
    if int(periods) != periods or periods < 1 or int(points) != points or points < 8:
        raise SwingError("periods must be a positive integer and points an integer of 8 or more")
    period = 1 / f0
    tau = abs(q) / (math.pi * f0)
    lead = math.ceil(settle * tau / period - 1e-9)
    return TonePlan(f0, period / points, (lead + periods) * period, int(periods))


@dataclass(frozen=True)
class Trial:
    control: float
    q: float              # NaN where the response would not fit a biquad


def next_control(trials, target, bounds=(-1.0, 1.0)):
    """Control to try next for Q = target, or None when no pair of trials brackets it.

    The interpolation runs on 1/Q, which stays smooth through the stability edge. Among
    several brackets the one holding the trial nearest the target is taken.
    """
    usable = sorted((trial for trial in trials if math.isfinite(trial.q) and trial.q != 0),
                    key=lambda trial: trial.control)
    if target == 0 or not math.isfinite(target):
        raise SwingError(f"target Q {target!r} must be finite and nonzero")
    offsets = [1 / trial.q - 1 / target for trial in usable]
    brackets = []
    for index in range(len(usable) - 1):
        low, high = offsets[index], offsets[index + 1]
        if low == 0 or high == 0 or low * high < 0:
            brackets.append(index)
    if not brackets:
        return None
    index = min(brackets, key=lambda position: min(abs(offsets[position]),
                                                   abs(offsets[position + 1])))
    low, high = offsets[index], offsets[index + 1]
    first, second = usable[index].control, usable[index + 1].control
    if low == high:
        return first
    control = first + low / (low - high) * (second - first)
    return min(max(control, min(bounds)), max(bounds))


def closest(trials, target):
    """Trial whose Q lies nearest the target."""
    usable = [trial for trial in trials if math.isfinite(trial.q)]
    if not usable:
        raise SwingError("no trial gave a Q")
    return min(usable, key=lambda trial: abs(trial.q - target))


def switch_late(lines, names, at, edge):
    """Pin current sources of `names` rewritten to be off until `at`, then ramp on over `edge`."""
    wanted = {name.lower() for name in names}
    result, found = [], set()
    for line in lines.splitlines():
        words = line.split()
        if words and words[0].lower() in wanted:
            if len(words) != 4 or not re.fullmatch(r"[-+0-9.eE]+", words[3]):
                raise SwingError(f"source {words[0]} is not a plain DC current: {line!r}")
            value = float(words[3])
            line = (f"{words[0]} {words[1]} {words[2]} "
                    f"pwl(0 0 {at:.6g} 0 {at + edge:.6g} {value:.6g})")
            found.add(words[0].lower())
        result.append(line)
    missing = wanted - found
    if missing:
        raise SwingError(f"no source {', '.join(sorted(missing))} among the pins")
    return "\n".join(result)


def source_loads(lines, late, at, edge, capacitance, resistance):
    """Pin capacitance and sink output resistance for every current source among `lines`.

    A sink in `late` leaves its pin open until `at`, so its output resistance comes on with its
    current, over `edge`; every other sink has it from the start.
    """
    wanted = {name.lower() for name in late}
    cards, found = [], set()
    for line in lines.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("i"):
            continue
        if len(words) < 4:
            raise SwingError(f"current source with no value: {line!r}")
        name, pin = words[0][1:], words[1]
        cards.append(f"C{name}_pin {pin} 0 {capacitance:.6g}")
        if words[0].lower() in wanted:
            found.add(words[0].lower())
            cards.append(f"V{name}_on {name}_on 0 pwl(0 0 {at:.6g} 0 {at + edge:.6g} 1)")
            cards.append(f"B{name}_out {pin} 0 i=v({pin})*v({name}_on)/{resistance:.6g}")
        else:
            cards.append(f"R{name}_out {pin} 0 {resistance:.6g}")
    missing = wanted - found
    if missing:
        raise SwingError(f"no source {', '.join(sorted(missing))} among the pins")
    return "\n".join(cards)
