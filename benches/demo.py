import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana import bench, qsearch, response  # noqa: E402


def main():
    context = bench.Context(corner="tt")
    biquad = response.SettledBiquad(context)
    print("iguana-biquad, schematic, typical corner (3.3 V, 27 C), mid tuning, Q searched to 2")
    print(f"{'range':6} {'ratio':>6} {'Q control':>10} {'f0 (MHz)':>9} {'Q':>6} {'gain (dB)':>9}")
    for band, low_range in (("high", False), ("low", True)):
        point, reached = qsearch.q_for(biquad, bench.Setting(ratio=0.5, low_range=low_range))
        gain_db = 20 * math.log10(point.gain)
        print(f"{band:6} {0.5:6.2f} {point.setting.q_control:10.3f} {point.f0 / 1e6:9.1f} "
              f"{point.q:6.2f} {gain_db:9.2f}" + ("" if reached else "  (Q = 2 not reached)"))
    print(f"{biquad.runs} ngspice runs in {context.folder}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, qsearch.SearchError, ValueError) as error:
        print(f"demo failed: {error}", file=sys.stderr)
        sys.exit(1)
