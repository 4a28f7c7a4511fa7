import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana import bench, qsearch, reading, response  # noqa: E402

# Q CONTROL CASES
# both ends of the control, and each Q pin left open with the other at its mid-scale 50 uA
CASES = {
    "end_high_q": dict(q_control=-1.0),
    "end_low_q": dict(q_control=1.0),
    "iqp_open": dict(q_control=0.0, iqp_on=False),
    "iqn_open": dict(q_control=0.0, iqn_on=False),
}


def main():
    context = bench.Context()
    biquad = response.SettledBiquad(context)
    damping = []
    for band, low_range in (("low", True), ("high", False)):
        for label, ratio in (("r01", 0.1), ("r09", 0.9)):
            for case, fields in CASES.items():
                setting = bench.Setting(ratio=ratio, low_range=low_range, **fields)
                point = biquad.measure(setting)
                tag = f"q_{band}_{label}_{case}"
                for line in reading.describe(point.reading, tag):
                    print(line)
                print(f"{tag} = {point.q:.4g}")
                damping.append(1 / point.q)

                # Where the response is read from its peak, the fit's pole pair is held too,
                # because the -3 dB Q of a pair near the F pole lies under the pair's own Q.
                fit = point.reading.fit
                if point.reading.from_peak and fit is not None:
                    print(f"{tag}_fit = {fit.q:.4g}")
                    damping.append(1 / fit.q)
    print(f"inv_q_min = {min(damping):.4g}")
    print(f"retries = {biquad.retries}")
    print(f"runs = {biquad.runs}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, qsearch.SearchError, ValueError) as error:
        print(f"qends bench failed: {error}", file=sys.stderr)
        sys.exit(1)
