import argparse
import dataclasses
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana import bench, fit, spectrum, stress, swing  # noqa: E402

# HD3 POINTS
POINTS = {"low_r01": (True, 0.1), "low_r09": (True, 0.9),
          "high_r01": (False, 0.1), "high_r09": (False, 0.9)}
TARGET_Q = 2.0
Q_TOLERANCE = 0.1
OUTPUT_PEAK = 0.1             # V differential, 200 mVpp
GRID = (-1.0, -0.98, -0.95, -0.9, -0.8, -0.6, -0.3, 0.0, 0.5, 1.0)     # dense where Q is steep
REFINE_STEPS = 5
AC_SWEEP = "ac dec 40 1e6 3e9"
POINTS_PER_PERIOD = 200
HD3_PERIODS = 5

# POWER-UP RUNS
# The high range at x = 0.9 with the Q control at its low-Q end unbalances the steering quads
# and the damping cells the most. The low range is powered up once more because its range pin
# rises with the supply.
STRESS_SETTING = bench.Setting(ratio=0.9, q_control=1.0, low_range=False)
RAMP = 1e-6
# The VBIC npn can stall with "timestep too small" where ibias comes on late and X2 jumps
# (ss_hot and ss_cold). A failed run is repeated down this ladder of step and gmin, and the
# bench fails only when every rung fails. 1e-10 S across each junction is far below any bias.
RUNGS = ((2e-9, 1e-12), (2e-9, 1e-10), (0.5e-9, 1e-10))
LATE_AT = 3e-6
ORDERS = {                    # low range, late sources, their edge, stop time
    "order_all_on": (False, (), 0, 5e-6),
    "order_all_on_low": (True, (), 0, 5e-6),
    "order_late_tune": (False, ("Itp", "Itn"), 10e-9, 6e-6),
    "order_late_tune_slow": (False, ("Itp", "Itn"), 1e-6, 6e-6),
    "order_late_bias": (False, ("Iib",), 10e-9, 6e-6),
    "order_late_bias_slow": (False, ("Iib",), 1e-6, 6e-6),
}

INSTANCE = bench.dut().splitlines()[0]


# POWER-UP
def power_up(context, devices, label, low_range, late, edge, stop):
    setting = dataclasses.replace(STRESS_SETTING, low_range=low_range)
    pins = bench.pins(setting, ramp=RAMP)
    if late:
        pins = swing.switch_late(pins, late, LATE_AT, edge)
    for rung, (step, gmin) in enumerate(RUNGS):
        name = label if rung == 0 else f"{label}_rung{rung}"
        body = "\n".join([pins, bench.dut(), bench.input_source(),
                          f".option gmin={gmin:g}", stress.save_cards(devices),
                          bench.control(f"tran {step:.6g} {stop:.6g}", "write %RAW%")])
        try:
            plots, _ = context.run(name, f"swing {label}", body)
        except bench.BenchError:
            log = context.folder / f"{name}.log"
            stalled = log.exists() and "timestep too small" in log.read_text().lower()
            if not stalled or rung == len(RUNGS) - 1:
                raise
            continue
        if rung:
            print(f"note: {label} stalled with timestep too small and was run again "
                  f"with a {step * 1e9:g} ns step and gmin {gmin:g} S")
        return stress.peaks(devices, plots[0], label)


# Q SEARCH
def ac_trials(context, setting, nodesets, controls, name):
    analysis = ["set appendwrite"]
    for control in controls:
        analysis += [f"alter iqp dc = {bench.IQ * (1 + control):.6g}",
                     f"alter iqn dc = {bench.IQ * (1 - control):.6g}",
                     AC_SWEEP, "write %RAW% v(outp) v(outn)"]
    body = "\n".join([nodesets, bench.pins(setting), bench.dut(),
                      bench.input_source("dc 0 ac 0.5", "dc 0 ac 0.5 180"),
                      bench.control(*analysis)])
    plots, _ = context.run(name, "swing Q search", body)
    if len(plots) != len(controls):
        raise bench.BenchError(f"{name}: {len(plots)} AC plots for {len(controls)} settings")
    found = {}
    for control, plot in zip(controls, plots):
        frequency = np.asarray(plot.scale.real, dtype=float)
        response = plot["v(outp)"] - plot["v(outn)"]
        # A heavily damped response may not fit a biquad, and its setting is left out.
        try:
            result = fit.fit_bandpass(frequency, response, leakage=True)
        except fit.FitError:
            result = None
        found[control] = (result, frequency, response)
    return found


def search_q(context, setting, nodesets, label):
    found = ac_trials(context, setting, nodesets, GRID, f"q_{label}_grid")

    def trials():
        return [swing.Trial(control, result.q if result else math.nan)
                for control, (result, _, _) in found.items()]

    for step in range(REFINE_STEPS):
        best = swing.closest(trials(), TARGET_Q)
        if abs(best.q - TARGET_Q) <= Q_TOLERANCE / 2:
            break
        control = swing.next_control(trials(), TARGET_Q)
        if control is None or control in found:
            break
        found.update(ac_trials(context, setting, nodesets, (control,), f"q_{label}_{step + 1}"))
    best = swing.closest(trials(), TARGET_Q)
    result, frequency, response = found[best.control]
    gain = float(np.interp(math.log(result.f0), np.log(frequency), np.abs(response)))
    return best.control, result, gain


# HD3
def hd3_run(context, devices, setting, nodesets, result, gain, label):
    plan = swing.tone_plan(result.f0, result.q, HD3_PERIODS, points=POINTS_PER_PERIOD)
    amplitude = OUTPUT_PEAK / gain / 2
    body = "\n".join([
        nodesets, bench.pins(setting), bench.dut(),
        bench.input_source(f"sin(0 {amplitude:.6g} {plan.frequency:.9g})",
                           f"sin(0 {amplitude:.6g} {plan.frequency:.9g} 0 0 180)"),
        stress.save_cards(devices, ["v(outp)", "v(outn)"]),
        bench.control(f"tran {plan.step:.6g} {plan.stop:.6g} 0 {plan.step:.6g}", "write %RAW%")])
    plots, _ = context.run(f"hd3_{label}", f"swing HD3 {label}", body)
    plot = plots[0]
    time_axis = np.asarray(plot.scale, dtype=float)
    output = np.asarray(plot["v(outp)"] - plot["v(outn)"], dtype=float)
    first = spectrum.harmonic_amplitudes(time_axis, output, plan.frequency, plan.periods)[0]
    hd3 = spectrum.hd3_dbc(time_axis, output, plan.frequency, plan.periods)
    return hd3, 2 * first, stress.peaks(devices, plot, f"hd3_{label}")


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
    collected = {}
    for label, order in ORDERS.items():
        collected[label] = power_up(context, devices, label, *order)

    # HD3 AT THE TUNING ENDS
    hd3_peaks = []
    for label, (low_range, ratio) in POINTS.items():
        setting = bench.Setting(ratio=ratio, q_control=-0.9, low_range=low_range)
        nodesets = bench.settle(context, setting, name=f"settle_{label}")
        control, result, gain = search_q(context, setting, nodesets, label)
        setting = dataclasses.replace(setting, q_control=control)
        hd3, swing_peak, found = hd3_run(context, devices, setting, nodesets, result, gain, label)
        hd3_peaks.append(found)
        print(f"hd3_{label}_dbc = {hd3:.4g}")
        print(f"q_at_hd3_{label} = {result.q:.4g}")
        print(f"u_at_hd3_{label} = {control:.5g}")
        print(f"f0_at_hd3_{label}_mhz = {result.f0 / 1e6:.5g}")
        print(f"fit_error_at_hd3_{label} = {result.error:.3g}")
        print(f"vout_at_hd3_{label}_mvpp = {swing_peak * 1e3:.4g}")
        if abs(result.q - TARGET_Q) > Q_TOLERANCE:
            print(f"note: Q = {TARGET_Q:g} +- {Q_TOLERANCE:g} not reached at {label}, "
                  f"HD3 taken at the closest Q {result.q:.3g}")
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
    print(f"ngspice_runs = {context.runs}")
    print(f"wall time {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, fit.FitError, spectrum.SpectrumError, stress.StressError,
            swing.SwingError, KeyError) as error:
        print(f"swing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
