import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana import bench  # noqa: E402
from iguana.response import SettledBiquad  # noqa: E402

SETTING = bench.Setting(ratio=0.5, q_control=0.0, low_range=False)


def settled_level(nodesets, net):
    match = re.search(rf"v\({re.escape(net)}\)=(\S+)", nodesets)
    if not match:
        raise bench.BenchError(f"the power-up state holds no v({net})")
    return float(match.group(1))


def main():
    context = bench.Context()
    biquad = SettledBiquad(context)
    nodesets = biquad.settle(SETTING)
    values = biquad.operating_point(SETTING)

    # The power-up end state comes from a deck of its own, so agreement with the operating
    # point shows that both decks drew the same mismatch.
    power_up = settled_level(nodesets, "outp") - settled_level(nodesets, "outn")
    print(f"vos_power_up_mv = {1e3 * power_up:.4g}")
    print(f"vos_mv = {1e3 * (values['v(outp)'] - values['v(outn)']):.4g}")
    print(f"runs = {biquad.runs}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ValueError, KeyError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
