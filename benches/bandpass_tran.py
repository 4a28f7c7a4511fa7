import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana import bench, qsearch, reading  # noqa: E402
from iguana.rawfile import RawFileError  # noqa: E402
from iguana.response import SettledBiquad  # noqa: E402
from iguana.spectrum import SpectrumError, tone_amplitudes  # noqa: E402

MID_RATIO = 0.5
Q_TOLERANCE = 0.05            # half what a row allows on q_at_tran

# TONES
# The f0 tone is the 32nd line of a grid and its neighbours the 11th and 97th, so all three fit
# one window exactly and none is a low harmonic or third-order product of another. The grid
# follows the f0 measured in this run.
LINES = {"low": 11, "f0": 32, "high": 97}
TONE = 10e-3                  # V peak on each input half
TONES_ON = 2.7e-6
WINDOW_START = 2.79e-6
STEP = 0.05e-9

# POWER-UP
# The range pin comes up with the supply in the low range and a 1 ns edge selects the high range,
# and the pin references ramp with the supply as in the startup bench.
RAMP = 1e-6
RANGE_EDGE = 1.5e-6


def transient(setting, grid):
    x, u = setting.ratio, setting.q_control
    currents = {"Iib ibias": bench.IBIAS, "Itp itp": bench.ITUNE * (1 + x),
                "Itn itn": bench.ITUNE * (1 - x), "Iqp iqp": bench.IQ * (1 + u),
                "Iqn iqn": bench.IQ * (1 - u)}
    lines = [f"{name} 0 pwl(0 0 {RAMP:.6g} {value:.6g})" for name, value in currents.items()]
    lines += [f"Vdd vdd 0 pwl(0 0 {RAMP:.6g} {{vdd}})",
              f"Vrange range 0 pwl(0 0 {RAMP:.6g} {{vdd}} {RANGE_EDGE:.6g} {{vdd}} "
              f"{RANGE_EDGE + 1e-9:.6g} 0)",
              bench.dut(), "Ecmi cmi 0 vcm 0 1"]

    # one source per tone on each half, stacked
    previous = {"p": "cmi", "n": "cmi"}
    for index, line in enumerate(LINES.values()):
        for half, sign in (("p", 1), ("n", -1)):
            node = "inp_s" if half == "p" else "inn_s"
            node = node if index == len(LINES) - 1 else f"s{index}{half}"
            lines.append(f"V{half}{index} {node} {previous[half]} "
                         f"sin(0 {sign * TONE:.6g} {line * grid:.9g} {TONES_ON:.6g})")
            previous[half] = node

    # saving starts a few steps early, because the first saved point lands after tstart
    stop = WINDOW_START + 1 / grid
    lines.append(bench.control(f"tran {STEP:.6g} {stop:.9g} {WINDOW_START - 10 * STEP:.6g}",
                               "write %RAW% v(outp) v(outn) v(inp) v(inn)"))
    return "\n".join(lines)


def main():
    context = bench.Context()
    biquad = SettledBiquad(context)

    # Q = 2 AT MID TUNING
    point, reached = qsearch.q_for(biquad, bench.Setting(ratio=MID_RATIO, low_range=False),
                                   tolerance=Q_TOLERANCE, runs=9)
    print(f"q_at_tran = {point.q:.4g}")
    print(f"u_at_tran = {point.setting.q_control:.4g}")
    if not reached:
        print(f"note: Q = 2 +- {Q_TOLERANCE:g} not reached, closest Q = {point.q:.3g}")
    for line in reading.describe(point.reading, "tran"):
        print(line)
    print(f"f0_mhz = {point.f0 / 1e6:.5g}")

    # TONES FROM POWER-UP
    grid = point.f0 / LINES["f0"]
    plots, _ = context.run("bandpass_tran", "bandpass from power-up, tones at f0, f0/3 and 3 f0",
                           transient(point.setting, grid))
    plot = plots[0]
    time = plot.scale.real
    output = (plot["v(outp)"] - plot["v(outn)"]).real
    source = (plot["v(inp)"] - plot["v(inn)"]).real
    frequencies = [line * grid for line in LINES.values()]
    gains = tone_amplitudes(time, output, frequencies, 1 / grid) / \
        tone_amplitudes(time, source, frequencies, 1 / grid)
    decibels = dict(zip(LINES, (20 * math.log10(gain) for gain in gains)))
    for name, level in decibels.items():
        print(f"gain_{name}_db = {level:.4g}")
    print(f"tone_f0_mhz = {frequencies[1] / 1e6:.5g}")
    print(f"sel_db = {decibels['f0'] - max(decibels['low'], decibels['high']):.4g}")
    print(f"retries = {biquad.retries}")
    print(f"runs = {biquad.runs}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, qsearch.SearchError, RawFileError, SpectrumError, KeyError,
            ValueError) as error:
        print(f"bandpass_tran bench failed: {error}", file=sys.stderr)
        sys.exit(1)
