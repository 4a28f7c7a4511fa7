import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana import bench, blocks, model, qsearch, reading, response  # noqa: E402

RATIOS = (0.1, 0.3, 0.5, 0.7, 0.9)
Q_TOLERANCE = 0.1


def tag(band, ratio):
    return f"{band}_x{round(ratio * 10):02d}"


def main():
    context = bench.Context()

    # BLOCK PARAMETERS
    parameters = model.corner_parameters(context)
    for name in sorted(parameters):
        print(f"parameter_{name} = {parameters[name]:.6g}")

    transistors = response.SettledBiquad(context)
    behaviour = model.ModelBiquad(context.folder / "model", parameters, context.temp, context.vdd)

    # TUNING SWEEPS
    # Both biquads are read at Q near 2, each with its own Q control, so that a model whose Q
    # control is off by a little is still compared on f0.
    errors = []
    for band, low_range in (("low", True), ("high", False)):
        for ratio in RATIOS:
            label = tag(band, ratio)
            setting = bench.Setting(ratio=ratio, low_range=low_range)
            point, reached = qsearch.q_for(transistors, setting, tolerance=Q_TOLERANCE, runs=9)
            if not reached:
                print(f"note: transistors missed Q = 2 at {label}, read at Q = {point.q:.3g}")
            twin = behaviour.measure(point.setting)
            if abs(twin.q - 2) > Q_TOLERANCE:
                twin, found = qsearch.q_for(behaviour, setting, tolerance=Q_TOLERANCE, runs=15)
                if not found:
                    print(f"note: model missed Q = 2 at {label}, read at Q = {twin.q:.3g}")
            error = twin.f0 / point.f0 - 1
            errors.append(abs(error))
            for line in reading.describe(point.reading, f"{label}_transistors"):
                print(line)
            for line in reading.describe(twin.reading, f"{label}_model"):
                print(line)
            print(f"f0_{label}_mhz = {point.f0 / 1e6:.5g}")
            print(f"q_{label} = {point.q:.4g}")
            print(f"u_{label} = {point.setting.q_control:.4g}")
            print(f"f0_model_{label}_mhz = {twin.f0 / 1e6:.5g}")
            print(f"q_model_{label} = {twin.q:.4g}")
            print(f"u_model_{label} = {twin.setting.q_control:.4g}")
            print(f"f0_err_{label}_pct = {100 * error:.3g}")

    print(f"f0_err_pct = {100 * max(errors):.3g}")
    print(f"retries = {transistors.retries}")
    print(f"runs = {transistors.runs}")
    print(f"model_runs = {behaviour.runs}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, model.ModelError, blocks.FitError, qsearch.SearchError,
            ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
