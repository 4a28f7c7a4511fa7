import argparse
import dataclasses
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana import bench, reading, spectrum, stress, swing  # noqa: E402
from iguana.response import SettledBiquad  # noqa: E402
from iguana.selectivity import SelectivityError, magnitude_at  # noqa: E402

# HD3 POINTS
POINTS = {"low_r01": (True, 0.1), "low_r09": (True, 0.9),
          "high_r01": (False, 0.1), "high_r09": (False, 0.9)}
TARGET_Q = 2.0
Q_TOLERANCE = 0.1
OUTPUT_PEAK = 0.1             # V differential, 200 mVpp
GRID = (-1.0, -0.95, -0.85, -0.65, -0.35, 0.0, 0.5, 1.0)     # dense where Q is steep
REFINE_STEPS = 4
POINTS_PER_PERIOD = 200
HD3_PERIODS = 5

# POWER-UP RUNS
# The high range at x = 0.9 with the Q control at its low-Q end unbalances the steering quads
# and the damping cells the most. The low range is powered up once more because its range pin
# rises with the supply. The late orders run again at x = 0.1, where gm12 and gm21 are weakest
# and pull X1 back slowest.
STRESS_SETTING = bench.Setting(ratio=0.9, q_control=1.0, low_range=False)
WEAK_SETTING = bench.Setting(ratio=0.1, q_control=0.0, low_range=False)
RAMP = 1e-6
STEP = 2e-9
RERUN_STEP = 0.5e-9
LATE_AT = 3e-6
# Every current pin carries the capacitance of a real source and its pad, and every sink its
# output resistance. An open pin charges through its diode for microseconds after the ramp.
PIN_CAPACITANCE = 0.5e-12
SINK_RESISTANCE = 10e6
# With the tuning pins open the f0 predistortion diodes carry only their 3.3 uA hold current. At
# ff_cold both common modes then rise 0.4 V in about 15 ns at 0.51 us of the ramp, the default
# trtol of 7 lets the 2 ns steps jump that edge, and Newton fails at xpf.xd1. trtol = 1 makes
# the step follow the edge. The other orders run at trtol = 3: with the default the late bias
# orders stalled at the same diode in the bias edge at tt and ss_cold (3.03 and 3.18 us), and at
# trtol = 1 they spend 0.1 ps steps on that edge (47 s against 19 s at trtol = 3, ss_cold).
TUNE = ("Itp", "Itn")
BIAS = ("Iib",)
ORDERS = {                    # setting, late sources, their edge, stop time, trtol
    "order_all_on": (STRESS_SETTING, (), 0, 3e-6, 3),
    "order_all_on_low": (dataclasses.replace(STRESS_SETTING, low_range=True), (), 0, 3e-6, 3),
    "order_late_tune": (STRESS_SETTING, TUNE, 10e-9, 5e-6, 1),
    "order_late_tune_slow": (STRESS_SETTING, TUNE, 1e-6, 5.5e-6, 1),
    "order_late_bias": (STRESS_SETTING, BIAS, 10e-9, 5e-6, 3),
    "order_late_bias_slow": (STRESS_SETTING, BIAS, 1e-6, 5.5e-6, 3),
    "order_late_tune_r01": (WEAK_SETTING, TUNE, 10e-9, 5e-6, 1),
    "order_late_tune_slow_r01": (WEAK_SETTING, TUNE, 1e-6, 5.5e-6, 1),
    "order_late_bias_r01": (WEAK_SETTING, BIAS, 10e-9, 5e-6, 3),
    "order_late_bias_slow_r01": (WEAK_SETTING, BIAS, 1e-6, 5.5e-6, 3),
}

INSTANCE = bench.dut().splitlines()[0]


# POWER-UP
def power_up(context, devices, label, setting, late, edge, stop, trtol):
    """Peaks of one power-up order, and whether it had to be run again at the finer step."""
    pins = bench.pins(setting, ramp=RAMP)
    if late:
        pins = swing.switch_late(pins, late, LATE_AT, edge)
    pins += "\n" + swing.source_loads(pins, late, LATE_AT, edge, PIN_CAPACITANCE, SINK_RESISTANCE)
    for step, name in ((STEP, label), (RERUN_STEP, f"{label}_rerun")):
        body = "\n".join([pins, bench.dut(), bench.input_source(), f".option trtol={trtol}",
                          stress.save_cards(devices),
                          bench.control(f"tran {step:.6g} {stop:.6g}", "write %RAW%")])
        try:
            plots, _ = context.run(name, f"swing {label}", body)
        except bench.BenchError:
            log = context.folder / f"{name}.log"
            stalled = log.exists() and "timestep too small" in log.read_text().lower()
            if not stalled or step == RERUN_STEP:
                raise
            print(f"note: {label} stalled with timestep too small and is run again "
                  f"with a {RERUN_STEP * 1e9:g} ns step")
            continue
        return stress.peaks(devices, plots[0], label), step != STEP


# Q SEARCH
def search_q(biquad, setting, label):
    """Q control for Q = 2 from one AC run over the grid and a few single runs between."""
    def trials():
        found = []
        for control in sorted(tried):
            point = biquad.measure(dataclasses.replace(setting, q_control=control))
            found.append(swing.Trial(control, point.q))
        return found

    tried = {item.q_control for item in biquad.sweep_controls(setting, GRID)}
    for control in GRID:
        if control not in tried:
            unread = biquad.unread[dataclasses.astuple(
                dataclasses.replace(setting, q_control=control))]
            print(f"note: {label} Q control {control:+g} left out of the search, {unread}")
    for _ in range(REFINE_STEPS):
        best = swing.closest(trials(), TARGET_Q)
        if abs(best.q - TARGET_Q) <= Q_TOLERANCE / 2:
            break
        control = swing.next_control(trials(), TARGET_Q)
        if control is None or control in tried:
            break
        biquad.measure(dataclasses.replace(setting, q_control=control))
        tried.add(control)
    best = swing.closest(trials(), TARGET_Q)
    return dataclasses.replace(setting, q_control=best.control)


# HD3
def hd3_run(biquad, devices, setting, label):
    frequency, response, found = biquad.sweep(setting)
    gain = float(magnitude_at(frequency, response, found.f0)[0])
    plan = swing.tone_plan(found.f0, abs(found.q), HD3_PERIODS, points=POINTS_PER_PERIOD)
    amplitude = OUTPUT_PEAK / gain / 2
    body = "\n".join([
        bench.pins(setting), bench.dut(),
        bench.input_source(f"sin(0 {amplitude:.6g} {plan.frequency:.9g})",
                           f"sin(0 {amplitude:.6g} {plan.frequency:.9g} 0 0 180)"),
        stress.save_cards(devices, ["v(outp)", "v(outn)"]),
        bench.control(f"tran {plan.step:.6g} {plan.stop:.6g} 0 {plan.step:.6g}", "write %RAW%")])
    plots, _ = biquad.run(f"hd3_{label}", f"swing HD3 {label}", setting, body)
    plot = plots[0]
    time_axis = plot.scale.real
    output = (plot["v(outp)"] - plot["v(outn)"]).real
    first = spectrum.harmonic_amplitudes(time_axis, output, plan.frequency, plan.periods)[0]
    hd3 = spectrum.hd3_dbc(time_axis, output, plan.frequency, plan.periods)
    return found, hd3, 2 * first, stress.peaks(devices, plot, f"hd3_{label}")


def describe(name, peak):
    return (f"{name} {peak.value:.4g} V at {peak.device} ({peak.terminals}) "
            f"in {peak.run} at {peak.time * 1e6:.4g} us")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="corner of a run outside the sign-off")
    parser.add_argument("--folder", help="run folder outside the sign-off")
    arguments = parser.parse_args()
    started = time.monotonic()
    if os.environ.get("SIGNOFF_DIR"):
        context = bench.Context()
    else:
        folder = arguments.folder or bench.ROOT / "build" / "swing" / arguments.corner
        context = bench.Context(folder=folder, corner=arguments.corner)
    devices = stress.flatten([bench.TOP, context.netlist], INSTANCE)
    print(f"stress over {sum(d.is_npn for d in devices)} npn13G2 and "
          f"{sum(not d.is_npn for d in devices)} sg13_lv devices")

    # POWER-UP
    collected, reruns = {}, 0
    for label, order in ORDERS.items():
        collected[label], rerun = power_up(context, devices, label, *order)
        reruns += rerun

    # HD3 AT THE TUNING ENDS
    # One power-up a range at mid tuning steers every run of that range (SettledBiquad: at the
    # low-Q end of the Q control, moved to control 0 for its last 0.5 us).
    biquad = SettledBiquad(context)
    for low_range in (True, False):
        biquad.settle(bench.Setting(ratio=0.5, low_range=low_range))
    hd3_peaks = []
    for label, (low_range, ratio) in POINTS.items():
        setting = search_q(biquad, bench.Setting(ratio=ratio, low_range=low_range), label)
        found, hd3, swing_peak, peaks = hd3_run(biquad, devices, setting, label)
        hd3_peaks.append(peaks)
        print(f"hd3_{label}_dbc = {hd3:.4g}")
        print(f"q_at_hd3 = {found.q:.4g}")
        print(f"q_at_hd3_{label} = {found.q:.4g}")
        print(f"u_at_hd3_{label} = {setting.q_control:.5g}")
        for line in reading.describe(found, f"hd3_{label}"):
            print(line)
        print(f"f0_at_hd3_{label}_mhz = {found.f0 / 1e6:.5g}")
        print(f"vout_at_hd3_{label}_mvpp = {swing_peak * 1e3:.4g}")
    collected["hd3"] = stress.highest(hd3_peaks)

    # STRESS
    for label, found in collected.items():
        print(f"vce_max_{label}_v = {found['vce'].value:.4g}")
        print(f"vlv_max_{label}_v = {found['vlv'].value:.4g}")
        print(f"vbe_reverse_max_{label}_v = {found['vbe_reverse'].value:.4g}")
    overall = stress.highest(collected.values())
    print(f"vce_max_v = {overall['vce'].value:.4g}")
    print(f"vlv_max_v = {overall['vlv'].value:.4g}")
    print(f"vbe_reverse_max_v = {overall['vbe_reverse'].value:.4g}")
    for label, found in [*collected.items(), ("overall", overall)]:
        for kind, peak in found.items():
            print(describe(f"{label} peak {kind}", peak))
    print(f"reruns = {reruns}")
    print(f"retries = {context.retries}")
    print(f"runs = {context.runs}")
    print(f"note: wall time {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, reading.ReadingError, spectrum.SpectrumError, stress.StressError,
            swing.SwingError, SelectivityError, KeyError, ValueError) as error:
        print(f"swing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
