import argparse
import csv
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana import bench, blocks, model, qsearch, spectrum, swing  # noqa: E402
from iguana.selectivity import magnitude_at  # noqa: E402

RECORDS = bench.ROOT / "doc" / "records"
RATIOS = np.round(np.arange(0.05, 0.951, 0.05), 3)
MAP_RATIOS = (0.1, 0.5, 0.9)
CONTROLS = np.round(np.arange(-1.0, 1.001, 0.1), 3)
LEVELS_MVPP = (50, 100, 200, 400, 600, 800, 1000)
HD3_POINTS = {"low_r01": (True, 0.1), "low_r09": (True, 0.9),
              "high_r01": (False, 0.1), "high_r09": (False, 0.9)}


def commit():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=bench.ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()


def corner_model(corner):
    context = bench.Context(folder=bench.ROOT / "build" / "records" / corner, corner=corner,
                            extracted=True)
    return context, model.ModelBiquad(context.folder / "model", model.corner_parameters(context),
                                      context.temp, context.vdd)


def at_q2(biquad, setting):
    return qsearch.q_for(biquad, setting, tolerance=0.05, runs=15)


def write_csv(name, header, rows):
    path = RECORDS / f"{name}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    return path


# F0 AGAINST X
def tuning(models):
    rows = []
    for corner, (_, biquad) in models.items():
        for band, low_range in (("low", True), ("high", False)):
            for ratio in RATIOS:
                try:
                    point, reached = at_q2(biquad, bench.Setting(ratio=float(ratio),
                                                                 low_range=low_range))
                except (model.ModelError, qsearch.SearchError, ValueError) as error:
                    rows.append([corner, band, ratio, "", "", "", f"failed: {error}"])
                    continue
                rows.append([corner, band, ratio, f"{point.setting.q_control:.4g}",
                             f"{point.f0 / 1e6:.5g}", f"{point.q:.4g}",
                             "" if reached else "Q = 2 +- 0.05 not reached"])
    return write_csv("f0_tuning", ["corner", "range", "x", "u", "f0_mhz", "q", "note"], rows)


# Q MAP
def q_map(biquad, corner):
    rows = []
    for band, low_range in (("low", True), ("high", False)):
        for ratio in MAP_RATIOS:
            for control in CONTROLS:
                setting = bench.Setting(ratio=ratio, q_control=float(control), low_range=low_range)
                try:
                    point = biquad.measure(setting)
                except (model.ModelError, ValueError) as error:
                    rows.append([corner, band, ratio, control, "", "", f"failed: {error}"])
                    continue
                rows.append([corner, band, ratio, control, f"{point.f0 / 1e6:.5g}",
                             f"{point.q:.4g}", ""])
    return write_csv("q_map", ["corner", "range", "x", "u", "f0_mhz", "q", "note"], rows)


# HD3 AGAINST LEVEL
def hd3_level(biquad, corner):
    rows = []
    for label, (low_range, ratio) in HD3_POINTS.items():
        point, _ = at_q2(biquad, bench.Setting(ratio=ratio, low_range=low_range))
        frequency, response, _ = biquad.sweep(point.setting)
        gain = float(magnitude_at(frequency, response, point.f0)[0])
        plan = swing.tone_plan(point.f0, abs(point.q), 5, points=200)
        for level in LEVELS_MVPP:
            amplitude = level / 2e3 / gain / 2
            body = "\n".join([
                bench.pins(point.setting), bench.dut(subckt=model.SUBCKT),
                bench.input_source(f"sin(0 {amplitude:.6g} {plan.frequency:.9g})",
                                   f"sin(0 {amplitude:.6g} {plan.frequency:.9g} 0 0 180)"),
                bench.control(f"tran {plan.step:.6g} {plan.stop:.6g} 0 {plan.step:.6g}",
                              "write %RAW% v(outp) v(outn)")])
            plots, _ = biquad.run(f"hd3_{label}_{level}", f"model HD3 {label} {level} mVpp", body)
            plot = plots[0]
            time = plot.scale.real
            output = (plot["v(outp)"] - plot["v(outn)"]).real
            first = spectrum.harmonic_amplitudes(time, output, plan.frequency, plan.periods)[0]
            hd3 = spectrum.hd3_dbc(time, output, plan.frequency, plan.periods)
            rows.append([corner, label, f"{point.f0 / 1e6:.5g}", f"{point.q:.4g}",
                         f"{2e3 * first:.4g}", f"{hd3:.4g}"])
    return write_csv("hd3_level", ["corner", "point", "f0_mhz", "q", "vout_mvpp", "hd3_dbc"],
                     rows)


# PLOTS
def plots(run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import NullFormatter, ScalarFormatter

    def read(name):
        with open(RECORDS / f"{name}.csv", newline="") as handle:
            return list(csv.DictReader(handle))

    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in bench.CORNERS:
        for band, style in (("low", "--"), ("high", "-")):
            points = [(float(r["x"]), float(r["f0_mhz"])) for r in read("f0_tuning")
                      if r["corner"] == corner and r["range"] == band and r["f0_mhz"]]
            if points:
                axis.plot(*zip(*points), style, label=f"{corner} {band}")
    for limit in (25, 100, 90, 400):
        axis.axhline(limit, color="grey", linewidth=0.5)
    axis.set(xlabel="tuning ratio x", ylabel="f0 (MHz)", yscale="log",
             title=f"f0 at Q = 2, model, commit {run}")
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(RECORDS / "f0_tuning.png", dpi=90)

    figure, axis = plt.subplots(figsize=(6, 4))
    for band, style in (("low", "--"), ("high", "-")):
        for ratio in MAP_RATIOS:
            points = [(float(r["u"]), float(r["q"])) for r in read("q_map")
                      if r["range"] == band and float(r["x"]) == ratio and r["q"]]
            if points:
                axis.plot(*zip(*points), style, label=f"{band} x = {ratio:g}")
    axis.axhline(2, color="grey", linewidth=0.5)
    axis.set(xlabel="Q control u", ylabel="Q", yscale="log",
             title=f"Q map at tt, model, commit {run}")
    axis.set_yticks([0.3, 0.5, 1, 1.5, 2, 3, 5])
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(RECORDS / "q_map.png", dpi=90)

    figure, axis = plt.subplots(figsize=(6, 4))
    for label in HD3_POINTS:
        points = [(float(r["vout_mvpp"]), float(r["hd3_dbc"])) for r in read("hd3_level")
                  if r["point"] == label]
        if points:
            axis.plot(*zip(*points), "o-", label=label)
    axis.axhline(-40, color="grey", linewidth=0.5)
    axis.set(xlabel="output (mVpp differential)", ylabel="HD3 (dBc)", xscale="log",
             title=f"HD3 at f0, Q = 2, tt, model, commit {run}")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(RECORDS / "hd3_level.png", dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=list(bench.CORNERS))
    parser.add_argument("--plots", action="store_true", help="redraw the plots from the CSV files")
    arguments = parser.parse_args()
    RECORDS.mkdir(parents=True, exist_ok=True)
    run = commit()
    if arguments.plots:
        plots((RECORDS / "run.txt").read_text().split("commit ")[1].split(":")[0])
        return
    models = {corner: corner_model(corner) for corner in arguments.corners}
    print(tuning(models))
    _, typical = models.get("tt") or corner_model("tt")
    print(q_map(typical, "tt"))
    print(hd3_level(typical, "tt"))
    (RECORDS / "run.txt").write_text(
        f"Written by benches/records.py (make records) on commit {run}: block benches of the "
        f"extracted core at each corner, then the Verilog-A model.\n")
    plots(run)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, model.ModelError, blocks.FitError, qsearch.SearchError,
            spectrum.SpectrumError, swing.SwingError, ValueError) as error:
        print(f"records failed: {error}", file=sys.stderr)
        sys.exit(1)
