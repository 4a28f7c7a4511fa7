import math
import re

import numpy as np
import pytest

from iguana import bench, qsearch
from iguana.fit import bandpass
from iguana.rawfile import Plot
from iguana.response import SettledBiquad
from iguana.selectivity import selectivity_db


def q_of(control):
    return 1 / (0.32 + 1.4 * (control + 1))


def f0_of(ratio):
    return 600e6 * ratio


class FakeContext:
    """Stands in for ngspice with an ideal biquad whose f0 follows the ratio and Q the Q control."""

    def __init__(self, failures=0, drop=None, pole=None, sharp=1.0, delay=0.0, short=False):
        self.short = short    # the power-up ends before its stop time
        self.runs = 0
        self.retries = 0
        self.failures = failures
        self.drop = drop
        self.pole = pole      # Hz of an extra real pole after the biquad
        self.sharp = sharp    # factor on Q
        self.delay = delay    # s, excess phase that no biquad fit can follow
        self.settled = []
        self.bodies = []

    def run(self, name, title, body):
        self.runs += 1
        self.bodies.append(body)
        ratio = self.current(body, "Itp itp") / bench.ITUNE - 1
        control = self.current(body, "Iqp iqp") / bench.IQ - 1
        if re.search(r"^tran ", body, re.M):
            self.settled.append(control)
            return [self.power_up()], ""
        if self.failures:
            self.failures -= 1
            raise bench.BenchError(f"{name}: timestep too small")
        if re.search(r"^op$", body, re.M):
            return [self.operating_point(ratio, control)], ""
        altered = [float(value) / bench.IQ - 1
                   for value in re.findall(r"^alter iqp dc = (\S+)$", body, re.M)]
        points, start, stop = (float(value) for value in
                               re.search(r"^ac dec (\S+) (\S+) (\S+)$", body, re.M).groups())
        frequency = np.logspace(math.log10(start), math.log10(stop),
                                int(round(points * math.log10(stop / start))) + 1)
        return [self.response(frequency, ratio, item) for item in altered or [control]], ""

    def response(self, frequency, ratio, control):
        q = self.sharp * q_of(control)
        response = bandpass(frequency, f0_of(ratio), q, q)
        if self.pole:
            response = response / (1 + 1j * frequency / self.pole)
        response = response * np.exp(-2j * np.pi * frequency * self.delay)
        plot = Plot("fake", "", "AC Analysis", "complex")
        plot.vectors = {"frequency": frequency.astype(complex),
                        "v(outp)": response / 2, "v(outn)": -response / 2}
        plot.units = {"frequency": "frequency", "v(outp)": "voltage", "v(outn)": "voltage"}
        if self.drop:
            del plot.vectors[self.drop]
        return plot

    @staticmethod
    def current(body, source):
        """Final value of a pin current, plain or at the end of its power-up ramp."""
        pattern = rf"^{source} 0 (?:pwl\(0 0 \S+ )?([-+0-9.eE]+)"
        return float(re.search(pattern, body, re.M).group(1))

    @staticmethod
    def operating_point(ratio, control):
        plot = Plot("fake", "", "Operating Point", "real")
        plot.vectors = {"v(outp)": np.array([2.1 + 0.01 * ratio]),
                        "v(outn)": np.array([2.1 - 0.002 * control])}
        plot.units = {"v(outp)": "voltage", "v(outn)": "voltage"}
        return plot

    def power_up(self):
        """The last 0.55 us of a power-up, whose Q pins move at 4.5 us."""
        plot = Plot("fake", "", "Transient Analysis", "real")
        time = np.array([4.45e-6, 4.5e-6, 4.6e-6, 5e-6]) * (0.9 if self.short else 1.0)
        plot.vectors = {"time": time, "v(outp)": np.array([2.1, 2.1, 2.1, 2.1]),
                        "v(xdut.x1p)": np.array([0.87, 0.87, 0.85, 0.86])}
        plot.units = {"time": "time", "v(outp)": "voltage", "v(xdut.x1p)": "voltage"}
        return plot


# KNOWN ANSWERS
def test_q_of_two_at_mid_tuning():
    context = FakeContext()
    biquad = SettledBiquad(context)
    point, reached = qsearch.q_for(biquad, bench.Setting(ratio=0.5))
    assert reached
    assert point.q == pytest.approx(2.0, abs=0.1)
    assert point.setting.q_control == pytest.approx(-1 + (0.5 - 0.32) / 1.4, abs=0.05)
    assert point.f0 == pytest.approx(300e6, rel=1e-3)

    runs = biquad.runs
    frequency, response, fit = biquad.sweep(point.setting)
    assert biquad.runs == runs
    assert fit.q == pytest.approx(point.q)
    expected = 10 * math.log10(1 + fit.q**2 * (3 - 1 / 3) ** 2)
    assert selectivity_db(frequency, response, fit.f0) == pytest.approx(expected, abs=0.01)


def test_power_up_runs_at_the_low_q_end_once_per_range():
    context = FakeContext()
    biquad = SettledBiquad(context)
    for low_range in (True, False):
        biquad.measure(bench.Setting(ratio=0.5, q_control=-1.0, low_range=low_range))
        biquad.measure(bench.Setting(ratio=0.5, q_control=0.5, low_range=low_range))
    # a power-up and two AC runs a range
    assert context.settled == [1.0, 1.0]
    assert biquad.runs == 6


def test_one_power_up_steers_both_the_low_q_end_and_mid_control():
    context = FakeContext()
    biquad = SettledBiquad(context)
    biquad.measure(bench.Setting(ratio=0.5, q_control=1.0))
    biquad.measure(bench.Setting(ratio=0.2, q_control=1.0))
    biquad.measure(bench.Setting(ratio=0.5, q_control=0.99))
    assert context.settled == [1.0]
    assert biquad.runs == 4
    assert biquad.retries == 0
    low_q, middle = (SettledBiquad.key(bench.Setting(q_control=control)) for control in (1.0, 0.0))
    assert biquad.nodesets[low_q] != biquad.nodesets[middle]


def test_power_up_moves_the_q_pins_to_mid_control_before_its_end():
    context = FakeContext()
    SettledBiquad(context).settle(bench.Setting(ratio=0.5))
    deck = context.bodies[0]
    assert re.search(r"^Iqp iqp 0 pwl\(0 0 1e-06 0\.0001 4\.5e-06 0\.0001 4\.55e-06 5e-05\)$",
                     deck, re.M)
    assert re.search(r"^Iqn iqn 0 pwl\(0 0 1e-06 0 4\.5e-06 0 4\.55e-06 5e-05\)$", deck, re.M)
    assert re.search(r"^tran 10n 5e-06 4\.45e-06$", deck, re.M)


def test_power_up_that_ends_early_fails():
    with pytest.raises(bench.BenchError, match="ends early"):
        SettledBiquad(FakeContext(short=True)).settle(bench.Setting(ratio=0.5))


def test_failed_run_powers_up_at_its_own_setting():
    context = FakeContext(failures=1)
    biquad = SettledBiquad(context)
    assert biquad.retries == 0
    point = biquad.measure(bench.Setting(ratio=0.25, q_control=-1.0))
    assert context.settled == [1.0, -1.0]
    assert biquad.retries == 1
    assert point.f0 == pytest.approx(150e6, rel=1e-3)
    assert point.q == pytest.approx(q_of(-1.0), rel=1e-3)


def test_extra_pole_is_read_from_the_peak():
    biquad = SettledBiquad(FakeContext(pole=1.2e9))
    point = biquad.measure(bench.Setting(ratio=0.9, q_control=-0.5))
    assert point.error > 0.02
    assert point.reading.source == "peak"
    assert point.f0 == pytest.approx(point.reading.peak.f0)
    assert point.q == pytest.approx(point.reading.peak.q)

    # the fit alone would read f0 several per cent under the peak
    assert point.reading.fit.f0 < 0.98 * point.f0


def test_narrow_peak_gets_a_finer_sweep():
    biquad = SettledBiquad(FakeContext(pole=1.2e9, sharp=8.0, delay=0.3e-9))
    setting = bench.Setting(ratio=0.9, q_control=-0.95)
    point = biquad.measure(setting)
    assert point.reading.source == "peak"
    # power-up, coarse sweep and fine sweep
    assert biquad.runs == 3

    # the pair's own Q is near 20, and the reading must match the response itself
    frequency = np.logspace(8, 9.3, 200001)
    response = bandpass(frequency, f0_of(0.9), 8.0 * q_of(-0.95), 1.0) / (1 + 1j * frequency / 1.2e9)
    response = response * np.exp(-2j * np.pi * frequency * 0.3e-9)
    magnitude = np.abs(response)
    top = int(np.argmax(magnitude))
    inside = frequency[magnitude >= magnitude[top] / math.sqrt(2)]
    assert point.f0 == pytest.approx(frequency[top], rel=1e-3)
    assert point.q == pytest.approx(frequency[top] / (inside[-1] - inside[0]), rel=5e-3)

    frequency, response, _ = biquad.sweep(setting)
    assert np.all(np.diff(frequency) > 0)
    assert biquad.runs == 3


def test_batch_sweeps_match_single_runs():
    single = SettledBiquad(FakeContext())
    batch = SettledBiquad(FakeContext())
    setting = bench.Setting(ratio=0.5)
    controls = (-1.0, -0.6, 0.0, 1.0)
    found = batch.sweep_controls(setting, controls)
    assert [item.q_control for item in found] == list(controls)
    # power-up and one batched AC run
    assert batch.runs == 2
    for control in controls:
        alone = single.measure(bench.Setting(ratio=0.5, q_control=control))
        together = batch.measure(bench.Setting(ratio=0.5, q_control=control))
        assert together.q == pytest.approx(alone.q, rel=1e-9)
        assert together.q == pytest.approx(q_of(control), rel=1e-3)
    assert batch.runs == 2


def test_unreadable_sweep_is_kept_out_of_the_batch():
    biquad = SettledBiquad(FakeContext(pole=1.2e9))
    setting = bench.Setting(ratio=4.5)
    found = biquad.sweep_controls(setting, (-0.5, 1.0))
    assert [item.q_control for item in found] == [1.0]
    runs = biquad.runs
    with pytest.raises(ValueError, match="no upper -3 dB edge"):
        biquad.measure(bench.Setting(ratio=4.5, q_control=-0.5))
    assert biquad.runs == runs


def test_operating_point_reads_its_own_setting():
    biquad = SettledBiquad(FakeContext())
    values = biquad.operating_point(bench.Setting(ratio=0.9, q_control=0.5))
    assert values["v(outp)"] == pytest.approx(2.109)
    assert values["v(outn)"] == pytest.approx(2.099)
    values = biquad.operating_point(bench.Setting(ratio=0.1, q_control=-1.0))
    assert values["v(outp)"] - values["v(outn)"] == pytest.approx(-0.001)


# BAD INPUTS
def test_second_failure_is_raised():
    biquad = SettledBiquad(FakeContext(failures=2))
    with pytest.raises(bench.BenchError):
        biquad.measure(bench.Setting())
    assert biquad.retries == 1


def test_clean_runs_count_no_retry():
    biquad = SettledBiquad(FakeContext())
    for control in (-1.0, 0.0, 1.0):
        biquad.measure(bench.Setting(ratio=0.5, q_control=control))
    assert biquad.retries == 0


def test_missing_output_fails():
    biquad = SettledBiquad(FakeContext(drop="v(outn)"))
    with pytest.raises(KeyError):
        biquad.measure(bench.Setting())
    with pytest.raises(KeyError):
        biquad.operating_point(bench.Setting(), vectors=("v(outp)", "v(xdut.x1p)"))


# SEARCH
def test_search_on_a_curved_response_reaches_its_target():
    calls = []

    def curved(control):
        calls.append(control)
        return math.exp(4 * control)

    control, value, reached = qsearch.secant(curved, 0.0, 1.0, 20.0, 0.05, runs=9)
    assert reached
    assert value == pytest.approx(20.0, abs=0.05)
    assert control == pytest.approx(math.log(20.0) / 4, abs=1e-3)
    assert len(calls) <= 9


def test_search_in_both_directions():
    for slope in (1.0, -1.0):
        control, value, reached = qsearch.secant(lambda x: 3 + slope * x ** 3, -1.0, 1.0,
                                                 3.5, 0.01, runs=12)
        assert reached
        assert control == pytest.approx(slope * 0.5 ** (1 / 3), abs=0.01)


def test_target_out_of_reach_returns_the_closer_end():
    control, value, reached = qsearch.secant(lambda x: 2 * x, 0.0, 1.0, 5.0, 0.01, runs=7)
    assert not reached
    assert (control, value) == (1.0, 2.0)
    control, value, reached = qsearch.secant(lambda x: 2 * x, 0.0, 1.0, -5.0, 0.01, runs=7)
    assert not reached
    assert (control, value) == (0.0, 0.0)
