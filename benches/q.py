import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana import bench, qsearch, reading, response  # noqa: E402

# f0 targets and the range that holds each near mid tuning
TARGETS = (("q50", 50e6, True), ("q200", 200e6, False))
# The search aims at half the 1 % that a row allows on f0_miss_pct.
F0_TOLERANCE = 0.005          # relative


def main():
    context = bench.Context()
    biquad = response.SettledBiquad(context)
    for name, target, low_range in TARGETS:
        for end, control in (("min", 1.0), ("max", -1.0)):
            setting = bench.Setting(q_control=control, low_range=low_range)
            point, reached = qsearch.ratio_for(biquad, setting, target, tolerance=F0_TOLERANCE,
                                               runs=9, low=0.1, high=0.9)
            miss = 100 * abs(point.f0 / target - 1)

            # the f0 target is the condition of every Q row, held by a row on f0_miss_pct
            print(f"f0_miss_pct = {miss:.3g}")
            if not reached:
                print(f"note: f0 = {target / 1e6:g} MHz not reached at Q control {control:+g}, "
                      f"closest {point.f0 / 1e6:.4g} MHz")
            print(f"ratio_{name}_{end} = {point.setting.ratio:.4g}")
            for line in reading.describe(point.reading, f"{name}_{end}"):
                print(line)
            print(f"f0_{name}_{end}_mhz = {point.f0 / 1e6:.5g}")
            print(f"{name}_{end} = {point.q:.4g}")
    print(f"retries = {biquad.retries}")
    print(f"runs = {biquad.runs}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, qsearch.SearchError, ValueError) as error:
        print(f"q bench failed: {error}", file=sys.stderr)
        sys.exit(1)
