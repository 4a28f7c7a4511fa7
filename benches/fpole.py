import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana import bench, qsearch, response  # noqa: E402
from iguana.pole import lag_pole  # noqa: E402
from iguana.reading import read_peak  # noqa: E402

# The input cell's fold nodes lie outside the biquad loop, so a current into them sees the F
# node alone. Every cell has the same F.
CELL = "xgmi"
SETTING = bench.Setting(ratio=0.9, low_range=False)


def response_peak(biquad, setting, f0):
    body = bench.ac_body(setting, f0 / 2, f0 * 2, 400)
    plots, _ = biquad.run(f"peak_{biquad.runs}", "response around the peak", setting, body)
    plot = plots[0]
    return read_peak(plot.scale.real, plot["v(outp)"] - plot["v(outn)"]).f0


def fold_impedance(biquad, setting):
    fp, fn = f"xdut.{CELL}.fp", f"xdut.{CELL}.fn"
    body = "\n".join([
        bench.pins(setting), bench.dut(), bench.input_source(),
        f"Ifp 0 {fp} dc 0 ac 0.5",
        f"Ifn 0 {fn} dc 0 ac 0.5 180",
        bench.control("ac dec 100 1e6 3e10", f"write %RAW% v({fp}) v({fn})")])
    plots, _ = biquad.run(f"fold_{biquad.runs}", "differential impedance of F", setting, body)
    plot = plots[0]
    return plot.scale.real, plot[f"v({fp})"] - plot[f"v({fn})"]


def main():
    context = bench.Context()
    biquad = response.SettledBiquad(context)
    point, reached = qsearch.q_for(biquad, SETTING)
    if not reached:
        print(f"note: Q = 2 +- 0.1 not reached, the peak is read at Q = {point.q:.3g}")
    setting = replace(SETTING, q_control=point.setting.q_control)
    f0_peak = response_peak(biquad, setting, point.f0)
    frequency, impedance = fold_impedance(biquad, setting)
    f_pole = lag_pole(frequency, impedance)
    phase = np.unwrap(np.angle(impedance))
    lag = np.degrees(phase[0] - np.interp(np.log(f0_peak), np.log(frequency), phase))
    print(f"q_fit = {point.q:.4g}")
    print(f"u_used = {point.setting.q_control:.4g}")
    print(f"f0_peak_mhz = {f0_peak / 1e6:.5g}")
    print(f"fpole_ghz = {f_pole / 1e9:.4g}")
    print(f"f_lag_at_f0_deg = {lag:.3g}")
    print(f"fpole_ratio = {f_pole / f0_peak:.4g}")
    print(f"retries = {biquad.retries}")
    print(f"runs = {biquad.runs}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, qsearch.SearchError, ValueError) as error:
        print(f"fpole bench failed: {error}", file=sys.stderr)
        sys.exit(1)
