import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana.bench import FAILURES
from iguana.loopgain import LoopGainError, margins, probe_loop_gain
from iguana.rawfile import RawFileError, read_raw

RAW = "core_cmfb.raw"
LOG = "run.log"
RANGES = ["high", "low"]      # in the order the deck runs them
CM_TOLERANCE = 0.03           # V between the X1 common mode and vcm, as the startup rows allow
SPLIT_TOLERANCE = 1e-3        # V between x1p and x1n


class CoreBenchError(RuntimeError):
    pass


def check_operating_point(plot, band):
    level = {name: float(plot[f"v({name})"][0].real) for name in ("x1p", "x1n", "vcm")}
    common = (level["x1p"] + level["x1n"]) / 2
    if abs(common - level["vcm"]) > CM_TOLERANCE:
        raise CoreBenchError(f"{band} range: X1 sits at {common:.4f} V, vcm at {level['vcm']:.4f} V, "
                             f"so the CM loop is not holding X1")
    if abs(level["x1p"] - level["x1n"]) > SPLIT_TOLERANCE:
        raise CoreBenchError(f"{band} range: x1p {level['x1p']:.4f} V and x1n {level['x1n']:.4f} V, "
                             f"so the operating point is not the balanced one")
    return common, level["vcm"]


def range_margins(plots):
    """Operating point level and loop margins of each range, from the deck's six plots."""
    if len(plots) != 3 * len(RANGES):
        raise CoreBenchError(f"{len(plots)} plots in the raw file, {3 * len(RANGES)} expected")

    results = []
    for index, band in enumerate(RANGES):
        point, voltage_run, current_run = plots[3 * index:3 * index + 3]
        kinds = [plot.name.lower() for plot in (point, voltage_run, current_run)]
        if kinds != ["operating point", "ac analysis", "ac analysis"]:
            raise CoreBenchError(f"{band} range: plots {kinds}, expected an operating point and two AC runs")
        common, reference = check_operating_point(point, band)

        # Voltage run first, then current run, as probe_loop_gain takes them.
        frequency = voltage_run.scale.real
        if not (current_run.scale.real.shape == frequency.shape
                and (current_run.scale.real == frequency).all()):
            raise CoreBenchError(f"{band} range: the two injection runs differ in frequency")
        gain = probe_loop_gain(voltage_run["v(vcm1_drive)"], voltage_run["v(vcm1)"],
                               current_run["i(vprobe)"])
        results.append((band, common, reference, margins(frequency, gain)))
    return results


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = folder / LOG
    if not log.exists():
        raise CoreBenchError(f"no {LOG} in {folder}")
    failure = FAILURES.search(log.read_text(errors="replace"))
    if failure:
        raise CoreBenchError(f"ngspice printed '{failure.group(0)}', see {log}")

    for band, common, reference, result in range_margins(read_raw(folder / RAW)):
        for note in result.notes():
            print(f"note: {band} range: {note}")
        print(f"pm_deg = {result.phase_margin:.3f}")
        print(f"{band}_pm_deg = {result.phase_margin:.3f}")
        print(f"{band}_dc_db = {result.dc_db:.2f}")
        print(f"{band}_x1_v = {common:.4f}")
        print(f"{band}_vcm_v = {reference:.4f}")
        if result.decided:
            print(f"{band}_ugf_mhz = {result.unity_gain_frequency / 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (CoreBenchError, LoopGainError, RawFileError, KeyError) as error:
        print(f"core_cmfb bench failed: {error}", file=sys.stderr)
        sys.exit(1)
