from dataclasses import astuple, replace

import numpy as np

from . import bench
from .qsearch import Point
from .reading import NarrowBandError, ReadingError, merge, read_biquad


DETAIL_POINTS = 1000           # a decade, so a band of Q = 100 holds four points


class SettledBiquad:
    """AC runs of the whole biquad, each from the state of the same range at Q control 0.

    Each range powers up once at the low-Q end of the Q control (control +1, the Q pin iqn
    open), the most damped state, and 0.5 us before the end of the run the Q pins move to
    control 0. A mismatch sample whose biquad is unstable at mid control oscillated through a
    whole power-up there (tt sample 10 swung X1 by 1.9 V at 107 MHz, and its 5 us power-up took
    18 minutes), and at the high-Q end one ends latched with X1 at a rail. The end state steers
    every control under +1, and the state just before the move steers the low-Q end: at ss_hot
    the low-Q end was not found from the nodesets of mid control.
    """

    # The sweep starts at 100 kHz, because at ratio 0.1 in the low range the low-Q end of the Q
    # control gives Q near 0.07 and a lower -3 dB edge near 0.6 MHz.
    def __init__(self, context, start=1e5, stop=3e9, points=40):
        self.context = context
        self.start, self.stop, self.points = start, stop, points
        self.nodesets = {}
        self.sweeps = {}
        self.unread = {}      # settings whose response gave no reading, with the reason

    @property
    def runs(self):
        return self.context.runs

    @property
    def retries(self):
        return self.context.retries

    @staticmethod
    def settled_control(setting):
        return 1.0 if setting.q_control >= 1.0 else 0.0

    @classmethod
    def key(cls, setting):
        return astuple(replace(setting, ratio=0.0, q_control=cls.settled_control(setting)))

    def settle(self, setting):
        """Nodesets of the state that steers setting's runs: its range's low-Q end or control 0."""
        end, middle = replace(setting, q_control=1.0), replace(setting, q_control=0.0)
        if self.key(setting) not in self.nodesets:
            held, moved = bench.settle_and_step(self.context, end, 0.0,
                                                name=f"settle_{self.context.runs}")
            self.nodesets[self.key(end)] = held
            self.nodesets[self.key(middle)] = moved
        return self.nodesets[self.key(setting)]

    def run(self, name, title, setting, body):
        """Runs body with the nodesets of its range, and once more from its own power-up if that fails.

        Every second try is counted in retries, which each bench prints and a row holds to 0.
        """
        key = self.key(setting)
        if key not in self.nodesets:
            self.settle(setting)
        try:
            return self.context.run(name, title, self.nodesets[key] + "\n" + body)
        except bench.BenchError:
            # The far end of the Q control can miss the operating point from the mid-control
            # state, so the second try powers up at the setting itself.
            self.context.retries += 1
            exact = bench.settle(self.context, setting, name=f"settle_{self.context.runs}")
            return self.context.run(f"{name}_again", title, exact + "\n" + body)

    def sweep(self, setting):
        """Frequency, v(outp) - v(outn) and its reading (biquad fit or peak), one AC run per setting."""
        key = astuple(setting)
        if key in self.unread:
            raise self.unread[key]
        if key not in self.sweeps:
            body = bench.ac_body(setting, self.start, self.stop, self.points)
            plots, _ = self.run(f"ac_{self.context.runs}", f"biquad response {setting.label}",
                                setting, body)
            self._keep(setting, plots[0])
        return self.sweeps[key]

    def sweep_controls(self, setting, controls):
        """Sweeps of setting at each Q control, all in one ngspice run.

        Returns the readable settings. The others are kept with their reason in unread, and
        sweep() raises it for them. A narrow peak gets no finer sweep here, because a grid point
        with a narrow band lies far from a Q of a few.
        """
        wanted = [float(control) for control in controls
                  if astuple(replace(setting, q_control=float(control))) not in self.sweeps]
        if wanted:
            analysis = ["set appendwrite"]
            for control in wanted:
                analysis += [f"alter iqp dc = {bench.IQ * (1 + control):.6g}",
                             f"alter iqn dc = {bench.IQ * (1 - control):.6g}",
                             f"ac dec {self.points} {self.start:.6g} {self.stop:.6g}",
                             "write %RAW% v(outp) v(outn)"]
            first = replace(setting, q_control=wanted[0])
            body = "\n".join([bench.pins(first), bench.dut(),
                              bench.input_source("dc 0 ac 0.5", "dc 0 ac 0.5 180"),
                              bench.control(*analysis)])
            plots, _ = self.run(f"ac_{self.context.runs}", f"biquad responses {setting.label}",
                                first, body)
            if len(plots) != len(wanted):
                raise bench.BenchError(f"{len(plots)} AC plots for {len(wanted)} Q controls")
            for control, plot in zip(wanted, plots):
                try:
                    self._keep(replace(setting, q_control=control), plot, refine=False)
                except ReadingError:
                    pass
        found = [replace(setting, q_control=float(control)) for control in controls]
        return [item for item in found if astuple(item) in self.sweeps]

    def _keep(self, setting, plot, refine=True):
        frequency = plot.scale.real
        response = plot["v(outp)"] - plot["v(outn)"]
        try:
            try:
                reading = read_biquad(frequency, response)
            except NarrowBandError:
                if not refine:
                    raise
                detail = self._detail(setting, frequency, response)
                reading = read_biquad(frequency, response, detail=detail)
                frequency, response = merge(frequency, response, detail)
        except ReadingError as error:
            self.unread[astuple(setting)] = error
            raise
        self.sweeps[astuple(setting)] = (frequency, response, reading)

    def _detail(self, setting, frequency, response):
        """A fine sweep over 20 % either side of the magnitude peak, for a narrow -3 dB band."""
        peak = float(frequency[int(np.argmax(np.abs(response)))])
        body = bench.ac_body(setting, peak / 1.2, peak * 1.2, DETAIL_POINTS)
        plots, _ = self.run(f"ac_{self.context.runs}", f"peak detail {setting.label}", setting, body)
        plot = plots[0]
        return plot.scale.real, plot["v(outp)"] - plot["v(outn)"]

    def measure(self, setting):
        _, _, reading = self.sweep(setting)
        return Point(setting, reading.f0, reading.q, reading.gain, reading.error, reading)

    def operating_point(self, setting, vectors=("v(outp)", "v(outn)")):
        """DC values of vectors with both inputs at the input common mode."""
        body = "\n".join([bench.pins(setting), bench.dut(), bench.input_source(),
                          bench.control("op", "write %RAW% " + " ".join(vectors))])
        plots, _ = self.run(f"op_{self.context.runs}", f"operating point {setting.label}",
                            setting, body)
        return {name: float(plots[0][name][0].real) for name in vectors}
