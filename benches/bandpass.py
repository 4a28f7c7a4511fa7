import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana import bench, qsearch  # noqa: E402
from iguana.response import SettledBiquad  # noqa: E402
from iguana.selectivity import selectivity_db  # noqa: E402

MID_RATIO = 0.5


def main():
    context = bench.Context()
    biquad = SettledBiquad(context)
    for band, low_range in (("low", True), ("high", False)):
        setting = bench.Setting(ratio=MID_RATIO, low_range=low_range)
        point, reached = qsearch.q_for(biquad, setting)
        if not reached:
            print(f"note: Q = 2 +- 0.1 not reached in the {band} range, closest Q = {point.q:.3g}")
        frequency, response, fit = biquad.sweep(point.setting)
        print(f"f0_{band}_mhz = {fit.f0 / 1e6:.5g}")
        print(f"q_{band} = {fit.q:.4g}")
        print(f"u_{band} = {point.setting.q_control:.4g}")
        print(f"sel_db = {selectivity_db(frequency, response, fit.f0):.4g}")
    print(f"runs = {biquad.runs}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, qsearch.SearchError, ValueError, KeyError) as error:
        print(f"bandpass bench failed: {error}", file=sys.stderr)
        sys.exit(1)
