import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana import bench, qsearch, reading  # noqa: E402
from iguana.response import SettledBiquad  # noqa: E402
from iguana.selectivity import selectivity_db  # noqa: E402

# Ratio 0.1 comes last, because under mismatch its response can lose the bandpass shape and
# end the run before the other points are printed.
RATIOS = (0.5, 0.9, 0.1)
RANGES = (("low", True), ("high", False))


def main():
    context = bench.Context()

    # One power-up a range, at mid tuning, steers every operating point of the range.
    biquads = {band: SettledBiquad(context) for band, _ in RANGES}
    for ratio in RATIOS:
        for band, low_range in RANGES:
            biquad = biquads[band]
            label = f"{band}_r{round(ratio * 10):02d}"
            setting = bench.Setting(ratio=ratio, low_range=low_range)
            point, reached = qsearch.q_for(biquad, setting)
            if not reached:
                print(f"note: Q = 2 +- 0.1 not reached at {label}, closest Q = {point.q:.3g}")
            frequency, response, fit = biquad.sweep(point.setting)
            selectivity = selectivity_db(frequency, response, fit.f0)
            control = point.setting.q_control
            print(f"f0_{label}_mhz = {fit.f0 / 1e6:.5g}")
            print(f"q_{label} = {fit.q:.4g}")
            print(f"q_at_sel = {fit.q:.4g}")
            for line in reading.describe(point.reading, label):
                print(line)
            print(f"u_{label} = {control:.4g}")
            print(f"sel_{label}_db = {selectivity:.4g}")
            print(f"sel_db = {selectivity:.4g}")
            print(f"u_q2_abs = {abs(control):.4g}")
            sys.stdout.flush()
    print(f"retries = {context.retries}")
    print(f"runs = {context.runs}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, qsearch.SearchError, ValueError, KeyError) as error:
        print(f"bandpass bench failed: {error}", file=sys.stderr)
        sys.exit(1)
