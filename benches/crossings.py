import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from iguana import bench, qsearch, response, stress  # noqa: E402

# CROSSING CORNERS
# process, supply, temperature and the resistor, capacitor and HBT sections, as bench.CORNERS
CROSSINGS = {
    "ss_cold_high_supply": ("ss", 3.63, -20, "wcs", "wcs", "wcs"),
    "ff_hot_low_supply": ("ff", 2.97, 85, "bcs", "bcs", "bcs"),
    "ss_passives_fast": ("ss", 3.3, 27, "bcs", "bcs", "bcs"),
    "ff_passives_slow": ("ff", 3.3, 27, "wcs", "wcs", "wcs"),
}
LIMITS = {"vce": 1.5, "vlv": 1.32}
RECORD = ROOT / "doc" / "crossings.md"


def swing_bench():
    spec = importlib.util.spec_from_file_location("swing_bench", ROOT / "benches" / "swing.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_corner(name, swing):
    bench.CORNERS[name] = CROSSINGS[name]
    context = bench.Context(folder=ROOT / "build" / "crossings" / name, corner=name)
    devices = stress.flatten([bench.TOP, context.netlist], swing.INSTANCE)
    found, rerun = swing.power_up(context, devices, "order_all_on", *swing.ORDERS["order_all_on"])
    if rerun:
        raise bench.BenchError(f"{name}: the power-up stalled and was run again")
    biquad = response.SettledBiquad(context)
    row = {"vce": found["vce"].value, "vlv": found["vlv"].value}
    for band, low in (("low", True), ("high", False)):
        for label, ratio in (("r01", 0.1), ("r09", 0.9)):
            point, reached = qsearch.q_for(biquad, bench.Setting(ratio=ratio, low_range=low))
            row[f"f0_{band}_{label}"] = point.f0 / 1e6
            row[f"q_{band}_{label}"] = point.q if reached else -abs(point.q)
    return row


def main():
    swing = swing_bench()
    names = sys.argv[1:] or list(CROSSINGS)
    lines = ["# Crossing corners", "",
             "Written by `make crossings` (benches/crossings.py) from the schematic. Each corner gets "
             "one supply-ramp run with every pin current present (peak VCE of any npn13G2 and peak "
             "voltage across any two terminals of any sg13_lv device), and f0 at both tuning ends "
             "of both ranges with Q searched to 2. A negative Q marks a point where Q = 2 was not "
             "reached. Limits: f0 at most 25 and 90 MHz at ratio 0.1, at least 100 and 400 MHz at "
             "0.9, VCE 1.5 V, lv 1.32 V.", "",
             "| corner | process, supply, temperature, passives | VCE (V) | lv (V) | f0 low 0.1 | "
             "f0 low 0.9 | f0 high 0.1 | f0 high 0.9 | Q at the four points | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    failures = 0
    for name in names:
        process, vdd, temp, res, *_ = CROSSINGS[name]
        row = run_corner(name, swing)
        misses = [key for key, limit in LIMITS.items() if row[key] > limit]
        misses += [key for key, limit in (("f0_low_r01", 25), ("f0_high_r01", 90)) if row[key] > limit]
        misses += [key for key, limit in (("f0_low_r09", 100), ("f0_high_r09", 400)) if row[key] < limit]
        misses += [key for key in row if key.startswith("q_") and row[key] < 0]
        failures += bool(misses)
        qs = ", ".join(f"{row[key]:.2f}" for key in row if key.startswith("q_"))
        lines.append(f"| {name} | {process}, {vdd} V, {temp} C, {res} | {row['vce']:.3f} | "
                     f"{row['vlv']:.3f} | {row['f0_low_r01']:.1f} | {row['f0_low_r09']:.1f} | "
                     f"{row['f0_high_r01']:.1f} | {row['f0_high_r09']:.1f} | {qs} | "
                     f"{'missed: ' + ', '.join(misses) if misses else 'met'} |")
        print(lines[-1], flush=True)
    RECORD.write_text("\n".join(lines) + "\n")
    return failures


if __name__ == "__main__":
    try:
        sys.exit(1 if main() else 0)
    except (bench.BenchError, qsearch.SearchError, stress.StressError, ValueError) as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(1)
