import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana.rawfile import RawFileError, read_plot  # noqa: E402
from iguana.spectrum import SpectrumError, tone_amplitudes  # noqa: E402

GRID = 9.55e6                  # as in bandpass_tran.cir
LINES = {"low": 11, "f0": 32, "high": 97}


def main():
    plot = read_plot(Path(os.environ["SIGNOFF_DIR"]) / "bandpass_tran.raw")
    time = plot.scale.real
    output = (plot["v(outp)"] - plot["v(outn)"]).real
    source = (plot["v(inp)"] - plot["v(inn)"]).real
    frequencies = [line * GRID for line in LINES.values()]
    window = 1 / GRID
    gains = tone_amplitudes(time, output, frequencies, window) / \
        tone_amplitudes(time, source, frequencies, window)
    decibels = dict(zip(LINES, (20 * math.log10(gain) for gain in gains)))
    for name, level in decibels.items():
        print(f"gain_{name}_db = {level:.4g}")
    print(f"sel_db = {decibels['f0'] - max(decibels['low'], decibels['high']):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RawFileError, SpectrumError, KeyError, ValueError) as error:
        print(f"bandpass_tran post failed: {error}", file=sys.stderr)
        sys.exit(1)
