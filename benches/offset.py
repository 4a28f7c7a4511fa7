import re
import statistics
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana import bench, stress  # noqa: E402
from iguana.response import SettledBiquad  # noqa: E402

# STATES
# High range, Q control 0. The DC offsets do not depend on the range, whose switches only add
# capacitance, so the low range is left out.
RATIOS = (0.5, 0.1, 0.9)
LOCKED_RATIO = 0.5
INSTANCE = bench.dut().splitlines()[0]
OFFSET_NETS = ("outp", "outn", "xdut.x1p", "xdut.x1n", "xdut.x2p", "xdut.x2n")
X_NETS = ("xdut.x1p", "xdut.x1n", "xdut.x2p", "xdut.x2n")
SETTLED = 0.01                # V between a power-up end state and the operating point


def settled_level(nodesets, net):
    match = re.search(rf"v\({re.escape(net)}\)=(\S+)", nodesets)
    if not match:
        raise bench.BenchError(f"the power-up state holds no v({net})")
    return float(match.group(1))


def held_state(biquad, setting, devices):
    """Voltages of the operating point, held for 2 ns so that the stress code reads a transient."""
    extra = [f"v({net})" for net in OFFSET_NETS]
    body = "\n".join([bench.pins(setting), bench.dut(), bench.input_source(),
                      stress.save_cards(devices, extra),
                      bench.control("tran 0.1n 2n", "write %RAW%")])
    plots, _ = biquad.run(f"held_{biquad.runs}", f"operating point held {setting.label}",
                          setting, body)
    plot = plots[0]
    levels = {net: float(plot[f"v({net})"][-1].real) for net in OFFSET_NETS}
    return levels, stress.peaks(devices, plot, setting.label)["vlv"]


def powered_up_at_ratio(context, setting, levels):
    """1 when a power-up at the setting itself ends on the operating point, else 0."""
    try:
        nodesets = bench.settle(context, setting, name=f"settle_own_{context.runs}")
    except bench.BenchError as error:
        print(f"note: the power-up at {setting.label} failed ({error}), read as not settled")
        return 0, float("nan")
    miss = max(abs(settled_level(nodesets, net) - levels[net]) for net in X_NETS)
    return int(miss <= SETTLED), miss


def main():
    context = bench.Context()
    devices = stress.flatten([bench.TOP, context.netlist], INSTANCE)

    # Every operating point starts from the power-up at mid tuning. The offset loops settle to
    # nearly the same correction at every ratio, because the offset currents do not depend on it.
    biquad = SettledBiquad(context)
    outputs = {}
    worst = None
    for ratio in RATIOS:
        setting = bench.Setting(ratio=ratio, q_control=0.0, low_range=False)
        label = f"r{round(ratio * 10):02d}"
        levels, peak = held_state(biquad, setting, devices)
        x1 = levels["xdut.x1p"] - levels["xdut.x1n"]
        x2 = levels["xdut.x2p"] - levels["xdut.x2n"]
        outputs[ratio] = levels["outp"] - levels["outn"]
        print(f"x1_{label}_mv = {1e3 * x1:.4g}")
        print(f"x2_{label}_mv = {1e3 * x2:.4g}")
        print(f"vos_{label}_mv = {1e3 * outputs[ratio]:.4g}")
        print(f"vlv_{label}_v = {peak.value:.4g}")
        print(f"vlv_max_v = {peak.value:.4g}")
        print(f"note: {label} largest lv voltage {peak.value:.4g} V at {peak.device} ({peak.terminals})")
        worst = peak if worst is None or peak.value > worst.value else worst
        if ratio == LOCKED_RATIO:
            # The power-up end state comes from a deck of its own, at the low-Q end of the Q
            # control. It differs from the operating point by what the Q control moves and by
            # what the X2 loop has not settled by its end.
            nodesets = biquad.nodesets[biquad.key(replace(setting, q_control=1.0))]
            power_up = settled_level(nodesets, "outp") - settled_level(nodesets, "outn")
            print(f"vos_power_up_mv = {1e3 * power_up:.4g}")
        else:
            settled, miss = powered_up_at_ratio(context, setting, levels)
            print(f"powerup_{label}_miss_mv = {1e3 * miss:.4g}")
            print(f"powerup_settled = {settled}")
        sys.stdout.flush()

    print(f"vos_mv = {1e3 * outputs[LOCKED_RATIO]:.4g}")
    print(f"vos_median_mv = {1e3 * statistics.median(outputs.values()):.4g}")
    print(f"vos_max_abs_mv = {1e3 * max(abs(value) for value in outputs.values()):.4g}")
    print(f"note: largest lv voltage {worst.value:.4g} V at {worst.device} ({worst.terminals}) "
          f"in {worst.run}")
    print(f"retries = {context.retries}")
    print(f"runs = {context.runs}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, stress.StressError, ValueError, KeyError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
