import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana import bench, qsearch, reading, response  # noqa: E402

# The search aims at half the +-0.1 that a row allows on q_at_f0.
Q_TOLERANCE = 0.05


def main():
    context = bench.Context()
    biquad = response.SettledBiquad(context)
    controls = []
    for band, low_range in (("low", True), ("high", False)):
        for label, ratio in (("r01", 0.1), ("r09", 0.9)):
            setting = bench.Setting(ratio=ratio, low_range=low_range)
            point, reached = qsearch.q_for(biquad, setting, tolerance=Q_TOLERANCE, runs=9)
            tag = f"{band}_{label}"
            controls.append(abs(point.setting.q_control))

            # Q = 2 is the condition of every f0 row, so it is printed under one name for a row
            # of its own as well as under the point's name.
            print(f"q_at_f0 = {point.q:.4g}")
            print(f"q_at_f0_{tag} = {point.q:.4g}")
            print(f"u_at_f0_{tag} = {point.setting.q_control:.4g}")
            if not reached:
                print(f"note: Q = 2 +- {Q_TOLERANCE:g} not reached at {tag}, "
                      f"f0 taken at Q = {point.q:.3g}")
            for line in reading.describe(point.reading, f"f0_{tag}"):
                print(line)
            print(f"f0_{tag}_mhz = {point.f0 / 1e6:.5g}")
    print(f"u_q2_abs_max = {max(controls):.4g}")
    print(f"retries = {biquad.retries}")
    print(f"runs = {biquad.runs}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, qsearch.SearchError, ValueError) as error:
        print(f"f0 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
