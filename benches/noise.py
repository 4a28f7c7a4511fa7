import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana import bench, qsearch, reading  # noqa: E402
from iguana.noise import remove_source, resistor_noise_ratio, thermal_density  # noqa: E402
from iguana.response import SettledBiquad  # noqa: E402
from iguana.selectivity import magnitude_at  # noqa: E402

TARGET_HZ = 200e6
F0_TOLERANCE = 0.02           # relative
Q_TOLERANCE = 0.05
START_RATIO = 0.3
MID_RATIO = 0.5
ROUNDS = 3
SOURCE_OHMS = 100
FREQUENCIES = "lin 3 100e6 300e6"
RESISTOR_LIMITS = (0.9, 1.1)  # simulated over expected noise power

# KIT RESISTORS
RESISTORS = {
    "rppd": "XRrppd rrppd 0 0 rppd w=1u l=10u",
    "rhigh": "XRrhigh rrhigh 0 0 rhigh w=0.5u l=44u",
}


def control(*lines):
    return bench.control("set appendwrite", *lines)


def pick(plot, name, frequency=TARGET_HZ):
    scale = plot.scale.real
    index = int(np.argmin(np.abs(scale - frequency)))
    if abs(scale[index] / frequency - 1) > 1e-6:
        raise bench.BenchError(f"plot {plot.name!r} has no point at {frequency:g} Hz")
    return plot[name][index]


def check_resistors(context):
    """Noise of each kit resistor alone against 4kT Re(Z), so a silent model is caught."""
    lines, analyses = [], ["ac " + FREQUENCIES, "write %RAW% "
                           + " ".join(f"v(r{name})" for name in RESISTORS)]
    for name, card in RESISTORS.items():
        lines += [f"I{name} r{name} 0 dc 0 ac 1", card]
        analyses += [f"noise v(r{name}) I{name} {FREQUENCIES}", "setplot previous",
                     "write %RAW% onoise_spectrum"]
    plots, _ = context.run("resistors", "kit resistor noise", "\n".join(lines) + "\n"
                           + control(*analyses))
    if len(plots) != 1 + len(RESISTORS):
        raise bench.BenchError(f"resistor check wrote {len(plots)} plots")
    ratios = {}
    for (name, _), plot in zip(RESISTORS.items(), plots[1:]):
        # The test current leaves the node, so the node voltage is -Z.
        impedance = -pick(plots[0], f"v(r{name})")
        ratios[name] = resistor_noise_ratio(float(pick(plot, "onoise_spectrum").real),
                                            impedance, context.temp)
    return ratios


def tune(biquad):
    """High range near f0 = 200 MHz with Q near 2, alternating ratio and Q control searches."""
    setting = bench.Setting(ratio=START_RATIO, low_range=False)
    point, q_reached = qsearch.q_for(biquad, setting, tolerance=Q_TOLERANCE, runs=9)
    for _ in range(ROUNDS):
        if abs(point.f0 / TARGET_HZ - 1) <= F0_TOLERANCE:
            break
        found, _ = qsearch.ratio_for(biquad, point.setting, TARGET_HZ, tolerance=F0_TOLERANCE,
                                     low=0.1, high=0.9)
        point, q_reached = qsearch.q_for(biquad, found.setting, tolerance=Q_TOLERANCE, runs=9)
    return point, q_reached, abs(point.f0 / TARGET_HZ - 1) <= F0_TOLERANCE


def input_noise(biquad, setting):
    """Noise at 200 MHz referred to the open-circuit differential source, its 100 ohms included."""
    body = "\n".join([
        bench.pins(setting), bench.dut(),
        "Ecmi cmi 0 vcm 0 1",
        "Vin vin 0 dc 0 ac 1",
        "Esp inp_s cmi vin 0 0.5",
        "Esn inn_s cmi vin 0 -0.5",
        control("ac " + FREQUENCIES, "write %RAW% v(outp) v(outn)",
                f"noise v(outp, outn) Vin {FREQUENCIES}", "setplot previous",
                "write %RAW% onoise_spectrum inoise_spectrum")])
    plots, _ = biquad.run(f"noise_{biquad.runs}", f"input noise {setting.label}", setting, body)
    if len(plots) != 2:
        raise bench.BenchError(f"noise run wrote {len(plots)} plots")
    gain = abs(pick(plots[0], "v(outp)") - pick(plots[0], "v(outn)"))
    output = float(pick(plots[1], "onoise_spectrum").real)
    referred = float(pick(plots[1], "inoise_spectrum").real)

    # The gain that .noise used must be that of the differential source and of the AC sweep.
    frequency, response, _ = biquad.sweep(setting)
    swept = float(magnitude_at(frequency, response, TARGET_HZ)[0])
    if not (math.isclose(output / gain, referred, rel_tol=0.01)
            and math.isclose(gain, swept, rel_tol=0.02)):
        raise bench.BenchError(f"noise gain {output / referred:.4g}, AC gain {gain:.4g} and "
                               f"swept gain {swept:.4g} disagree")
    return referred, gain


def main():
    context = bench.Context()
    ratios = check_resistors(context)
    for name, ratio in ratios.items():
        print(f"{name}_noise_ratio = {ratio:.4g}")
    silent = [name for name, ratio in ratios.items()
              if not RESISTOR_LIMITS[0] <= ratio <= RESISTOR_LIMITS[1]]
    if silent:
        raise bench.BenchError(f"{', '.join(silent)} noise is off 4kTR in .noise")

    biquad = SettledBiquad(context)
    biquad.settle(bench.Setting(ratio=MID_RATIO, low_range=False))
    point, q_reached, f0_reached = tune(biquad)
    if not q_reached:
        print(f"note: Q = 2 +- {Q_TOLERANCE:g} not reached, closest Q = {point.q:.3g}")
    if not f0_reached:
        print(f"note: f0 = 200 MHz +- 2 % not reached, closest f0 = {point.f0 / 1e6:.4g} MHz")
    for line in reading.describe(point.reading, "noise"):
        print(line)
    print(f"f0_mhz = {point.f0 / 1e6:.5g}")
    print(f"f0_miss_pct = {100 * abs(point.f0 / TARGET_HZ - 1):.3g}")
    print(f"q = {point.q:.4g}")
    print(f"x = {point.setting.ratio:.4g}")
    print(f"u = {point.setting.q_control:.4g}")

    referred, gain = input_noise(biquad, point.setting)
    source = thermal_density(SOURCE_OHMS, context.temp)
    print(f"gain_200mhz = {gain:.4g}")
    print(f"vn_in_nv = {referred * 1e9:.4g}")
    print(f"vn_dut_nv = {remove_source(referred, source) * 1e9:.4g}")
    print(f"retries = {context.retries}")
    print(f"runs = {context.runs}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, qsearch.SearchError, ValueError, KeyError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
