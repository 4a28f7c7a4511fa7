import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from iguana import bench, qsearch, response  # noqa: E402

RATIOS = (0.1, 0.5, 0.9)


def main():
    context = bench.Context(corner="tt", folder=bench.ROOT / "build" / "plots" / "tt")
    biquad = response.SettledBiquad(context)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, (band, low_range) in zip(axes, (("low range", True), ("high range", False))):
        for ratio in RATIOS:
            point, _ = qsearch.q_for(biquad, bench.Setting(ratio=ratio, low_range=low_range))
            frequency, values, _ = biquad.sweep(point.setting)
            axis.semilogx(frequency / 1e6, 20 * np.log10(np.abs(values)),
                          label=f"x = {ratio:g}, f0 {point.f0 / 1e6:.0f} MHz, Q {point.q:.2f}")
        axis.set_title(f"{band}, tt, Q searched to 2")
        axis.set_xlabel("frequency (MHz)")
        axis.set_xlim(1, 3000)
        axis.set_ylim(-40, 10)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7, loc="lower center")
    axes[0].set_ylabel("v(outp, outn) / v(source) (dB)")
    figure.tight_layout()
    output = Path(__file__).with_name("response.png")
    figure.savefig(output, dpi=90)
    print(f"{output} from {biquad.runs} ngspice runs (schematic, tt)")


if __name__ == "__main__":
    main()
