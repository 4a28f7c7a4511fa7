import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana.bench import TOP, BenchError, Context, Setting, dut, input_source, pins, settle
from iguana.loopgain import LoopGainError, margins, probe_loop_gain
from iguana.rawfile import RawFileError

# LOOPS
# name, CMFB instance, the net it drives
LOOPS = [("x1", "Xcmfb1", "vcm1"), ("x2", "Xcmfb2", "vcm2")]
RATIOS = [0.5, 0.1, 0.9]
PROBED = "iguana_biquad_probed"
SWEEP = "ac dec 20 1 20e9"
CM_TOLERANCE = 0.01           # V between the power-up end state and the operating point


def probed_top(folder):
    """Copy of the top cell with a probe between each CMFB output and the sources it controls."""
    text = TOP.read_text()
    text, count = re.subn(r"(?im)^\.subckt\s+iguana_biquad(?=\s)", f".subckt {PROBED}", text)
    if count != 1:
        raise BenchError(f"{TOP} holds no single iguana_biquad subcircuit")

    probes = []
    for name, instance, net in LOOPS:
        pattern = rf"(?im)^({instance}(?:\s+\S+){{3}}\s+){net}(?=\s)"
        text, count = re.subn(pattern, rf"\g<1>{net}_drive", text)
        if count != 1:
            raise BenchError(f"{TOP}: {instance} does not drive {net} on its fourth port")
        probes += [f"Vprobe_{name} {net} {net}_drive dc 0 ac 0",
                   f"Iprobe_{name} 0 {net}_drive dc 0 ac 0"]

    text, count = re.subn(r"(?im)^\.ends\b", "\n".join(probes) + "\n.ends", text, count=1)
    if count != 1:
        raise BenchError(f"{TOP} has no .ends")
    path = Path(folder) / "probed_top.spice"
    path.write_text(text)
    return path


def drive_nodesets(nodesets):
    """Nodesets for the driving side of each probe, equal to the net it was cut from."""
    lines = []
    for _, _, net in LOOPS:
        found = re.search(rf"v\(xdut\.{net}\)=(\S+)", nodesets)
        if not found:
            raise BenchError(f"the power-up run gave no voltage of xdut.{net}")
        lines.append(f".nodeset v(xdut.{net}_drive)={found.group(1)}")
    return "\n".join(lines)


def settled_levels(nodesets):
    levels = {}
    for node in ("x1p", "x1n", "x2p", "x2n"):
        found = re.search(rf"v\(xdut\.{node}\)=(\S+)", nodesets)
        if not found:
            raise BenchError(f"the power-up run gave no voltage of xdut.{node}")
        levels[node] = float(found.group(1))
    return levels


def loop_body(setting, nodesets, probed):
    device = dut()
    if " 0 iguana_biquad\n" not in device:
        raise BenchError("the bench harness no longer instantiates iguana_biquad as expected")
    lines = [pins(setting), device.replace(" 0 iguana_biquad\n", f" 0 {PROBED}\n", 1),
             input_source(),
             f".include {probed}", nodesets, drive_nodesets(nodesets),
             ".control", "set num_threads=1", "set filetype=binary",
             "op", "write %RAW% v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)", "set appendwrite"]

    # INJECTION RUNS
    # voltage run then current run for each loop, the other probe left as a plain wire
    for name, _, net in LOOPS:
        source, current = f"@v.xdut.vprobe_{name}[acmag]", f"@i.xdut.iprobe_{name}[acmag]"
        vectors = f"v(xdut.{net}) v(xdut.{net}_drive) i(v.xdut.vprobe_{name})"
        lines += [f"alter {source}=1", f"alter {current}=0", SWEEP, f"write %RAW% {vectors}",
                  f"alter {source}=0", f"alter {current}=1", SWEEP, f"write %RAW% {vectors}",
                  f"alter {current}=0"]
    lines.append(".endc")
    return "\n".join(lines)


def check_operating_point(plot, levels, label):
    for node, level in levels.items():
        value = float(plot[f"v(xdut.{node})"][0].real)
        if abs(value - level) > CM_TOLERANCE:
            raise BenchError(f"{label}: the operating point has {node} at {value:.4f} V, "
                             f"the power-up run ended at {level:.4f} V")


def measure(context, setting, nodesets, probed):
    plots, log = context.run(f"loop_{setting.label}", "CM loop gain by double injection",
                             loop_body(setting, nodesets, probed))
    if "transient op" in log.lower():
        raise BenchError(f"{setting.label}: the operating point converged only as a transient")
    if len(plots) != 1 + 2 * len(LOOPS):
        raise BenchError(f"{setting.label}: {len(plots)} plots written, "
                         f"{1 + 2 * len(LOOPS)} expected")
    check_operating_point(plots[0], settled_levels(nodesets), setting.label)

    results = {}
    for index, (name, _, net) in enumerate(LOOPS):
        voltage_run, current_run = plots[1 + 2 * index], plots[2 + 2 * index]
        frequency = voltage_run.scale.real
        gain = probe_loop_gain(voltage_run[f"v(xdut.{net}_drive)"], voltage_run[f"v(xdut.{net})"],
                               current_run[f"i(v.xdut.vprobe_{name})"])
        results[name] = margins(frequency, gain)
    return results


def main():
    context = Context()
    probed = probed_top(context.folder)
    for low_range in (False, True):
        band = "low" if low_range else "high"

        # One power-up at mid tuning steers every operating point of the range, because the
        # CM loops hold X at vref_x whatever the ratio. The operating point check catches a miss.
        # trtol = 1, because with the default the high-range power-up stalled at ff_cold.
        nodesets = settle(context, Setting(ratio=RATIOS[0], low_range=low_range),
                          name=f"settle_{band}", trtol=1)
        for ratio in RATIOS:
            setting = Setting(ratio=ratio, low_range=low_range)
            tag = f"r{round(ratio * 10):02d}"
            for name, result in measure(context, setting, nodesets, probed).items():
                label = f"{name}_{band}_{tag}"
                for note in result.notes():
                    print(f"note: loop {label}: {note}")
                print(f"pm_deg = {result.phase_margin:.3f}")
                print(f"{label}_pm_deg = {result.phase_margin:.3f}")
                print(f"{label}_dc_db = {result.dc_db:.2f}")
                if result.decided:
                    print(f"{label}_ugf_mhz = {result.unity_gain_frequency / 1e6:.4g}")
            sys.stdout.flush()
    print(f"retries = {context.retries}")
    print(f"runs = {context.runs}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, LoopGainError, RawFileError, KeyError) as error:
        print(f"cmfb bench failed: {error}", file=sys.stderr)
        sys.exit(1)
