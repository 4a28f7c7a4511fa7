import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iguana.bench import TOP, BenchError, Context, Setting, dut, input_source, pins, settle
from iguana.fit import FitError, fit_bandpass
from iguana.loopgain import LoopGainError, margins, probe_loop_gain
from iguana.rawfile import RawFileError

RATIOS = [0.1, 0.9]
PROBED_TOP = "iguana_biquad_offset_probed"
PROBED_BLOCK = "offset_loop_probed"
# LOOPS
# name, instance: the X1 loop trims X2's fold sources, the X2 loop those of gm12
LOOPS = [("x1", "Xofs1"), ("x2", "Xofs2")]
LOOP_SWEEP = "ac dec 20 1 10e9"
RESPONSE_SWEEP = "ac dec 40 1e6 3e9"


def probed_block(netlist):
    """Copy of offset_loop with a probe between the integrator node and the level shift it drives."""
    text = Path(netlist).read_text()
    found = re.search(r"(?ims)^\.subckt\s+offset_loop\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise BenchError(f"{netlist} holds no offset_loop subcircuit")
    block = re.sub(r"(?im)^\.subckt\s+offset_loop(?=\s)", f".subckt {PROBED_BLOCK}", found.group(0))
    block, count = re.subn(r"(?im)^(XFA\s+\S+\s+)ci(?=\s)", r"\1ci_load", block)
    if count != 1:
        raise BenchError("offset_loop: XFA does not take ci on its gate")
    probes = ["Vprobe ci_load ci dc 0 ac 0", "Iprobe 0 ci dc 0 ac 0"]
    return re.sub(r"(?im)^\.ends\b", "\n".join(probes) + "\n.ends", block, count=1)


def probed_top(context):
    text = TOP.read_text()
    text, count = re.subn(r"(?im)^\.subckt\s+iguana_biquad(?=\s)", f".subckt {PROBED_TOP}", text)
    if count != 1:
        raise BenchError(f"{TOP} holds no single iguana_biquad subcircuit")
    for _, instance in LOOPS:
        text, count = re.subn(rf"(?im)^({instance}\s.*?\s)offset_loop(?=\s|$)", rf"\g<1>{PROBED_BLOCK}",
                              text)
        if count != 1:
            raise BenchError(f"{TOP}: no single {instance} instance of offset_loop")
    path = context.folder / "offset_probed.spice"
    path.write_text(probed_block(context.netlist) + "\n" + text)
    return path


def loop_body(setting, nodesets, probed):
    device = dut()
    if " 0 iguana_biquad\n" not in device:
        raise BenchError("the bench harness no longer instantiates iguana_biquad as expected")
    lines = [pins(setting), device.replace(" 0 iguana_biquad\n", f" 0 {PROBED_TOP}\n", 1),
             input_source("dc 0 ac 0", "dc 0 ac 0"), f".include {probed}", nodesets]
    for _, instance in LOOPS:
        node = f"xdut.{instance.lower()}.ci"
        found = re.search(rf"v\({re.escape(node)}\)=(\S+)", nodesets)
        if not found:
            raise BenchError(f"the power-up run gave no voltage of {node}")
        lines.append(f".nodeset v({node}_load)={found.group(1)}")
    lines += [".control", "set num_threads=1", "set filetype=binary",
              "op", "write %RAW% v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)", "set appendwrite"]

    # INJECTION RUNS
    # voltage run then current run for each loop, the other probe left as a plain wire
    for _, instance in LOOPS:
        where = f"xdut.{instance.lower()}"
        source, current = f"@v.{where}.vprobe[acmag]", f"@i.{where}.iprobe[acmag]"
        vectors = f"v({where}.ci) v({where}.ci_load) i(v.{where}.vprobe)"
        lines += [f"alter {source}=1", f"alter {current}=0", LOOP_SWEEP, f"write %RAW% {vectors}",
                  f"alter {source}=0", f"alter {current}=1", LOOP_SWEEP, f"write %RAW% {vectors}",
                  f"alter {current}=0"]

    # BIQUAD RESPONSE
    lines += ["alter @vsp[acmag]=0.5", "alter @vsn[acmag]=0.5", "alter @vsn[acphase]=180",
              RESPONSE_SWEEP, "write %RAW% v(outp) v(outn)", ".endc"]
    return "\n".join(lines)


def measure(context, setting, probed):
    nodesets = settle(context, setting, name=f"settle_{setting.label}")
    plots, _ = context.run(f"loop_{setting.label}", "offset loop gain by double injection",
                           loop_body(setting, nodesets, probed))
    expected = 2 + 2 * len(LOOPS)
    if len(plots) != expected:
        raise BenchError(f"{setting.label}: {len(plots)} plots written, {expected} expected")
    results = {}
    for index, (name, instance) in enumerate(LOOPS):
        where = f"xdut.{instance.lower()}"
        voltage_run, current_run = plots[1 + 2 * index], plots[2 + 2 * index]
        gain = probe_loop_gain(voltage_run[f"v({where}.ci)"], voltage_run[f"v({where}.ci_load)"],
                               current_run[f"i(v.{where}.vprobe)"])
        results[name] = margins(voltage_run.scale.real, gain)
    response_run = plots[-1]
    response = response_run["v(outp)"] - response_run["v(outn)"]
    fit = fit_bandpass(response_run.scale.real, response, leakage=True)
    levels = {node: float(plots[0][f"v(xdut.{node})"][0].real) for node in ("x1p", "x1n", "x2p", "x2n")}
    return results, fit, levels


def main():
    context = Context()
    probed = probed_top(context)
    for low_range in (False, True):
        band = "low" if low_range else "high"
        for ratio in RATIOS:
            setting = Setting(ratio=ratio, low_range=low_range)
            point = f"{band}_r{round(ratio * 10):02d}"
            results, fit, levels = measure(context, setting, probed)
            print(f"{point}_f0_mhz = {fit.f0 / 1e6:.4g}")
            print(f"{point}_x1_mv = {1e3 * (levels['x1p'] - levels['x1n']):.3g}")
            print(f"{point}_x2_mv = {1e3 * (levels['x2p'] - levels['x2n']):.3g}")
            for name, result in results.items():
                label = f"{name}_{point}"
                for note in result.notes():
                    print(f"note: offset loop {label}: {note}")
                print(f"pm_deg = {result.phase_margin:.3f}")
                print(f"{label}_pm_deg = {result.phase_margin:.3f}")
                print(f"{label}_dc_db = {result.dc_db:.2f}")
                if result.decided:
                    crossover = result.unity_gain_frequency
                    print(f"{label}_ugf_khz = {crossover / 1e3:.4g}")
                    print(f"f0_over_ugf = {fit.f0 / crossover:.4g}")
                else:
                    print("f0_over_ugf = 0")
            sys.stdout.flush()
    print(f"retries = {context.retries}")
    print(f"runs = {context.runs}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, LoopGainError, RawFileError, FitError, KeyError) as error:
        print(f"offset loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
