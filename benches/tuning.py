import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana import bench  # noqa: E402
from iguana.response import SettledBiquad  # noqa: E402

RATIOS = (0.1, 0.3, 0.5, 0.7, 0.9)
MID_RATIO = 0.5


def main():
    context = bench.Context()
    biquad = SettledBiquad(context)
    levels = []
    for band, low_range in (("low", True), ("high", False)):
        biquad.settle(bench.Setting(ratio=MID_RATIO, low_range=low_range))
        band_levels = []
        for ratio in RATIOS:
            values = biquad.operating_point(bench.Setting(ratio=ratio, low_range=low_range))
            level = (values["v(outp)"] + values["v(outn)"]) / 2
            print(f"vocm_{band}_r{round(ratio * 10):02d}_v = {level:.5g}")
            band_levels.append(level)
        print(f"vocm_shift_{band}_mv = {1e3 * (max(band_levels) - min(band_levels)):.4g}")
        levels += band_levels
    print(f"vocm_shift_mv = {1e3 * (max(levels) - min(levels)):.4g}")
    print(f"retries = {biquad.retries}")
    print(f"runs = {biquad.runs}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ValueError, KeyError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
