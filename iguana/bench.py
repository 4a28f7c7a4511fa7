import os
import re
import shutil
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .rawfile import read_raw

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "iguana_biquad.spice"
CELLS = ["bias", "gm_cell", "gm_cmfb", "offset_loop", "predist", "capbank", "buffer"]
KIT_MODELS = "libs.tech/ngspice/models"

# CORNERS
# Same process, supply, temperature and model sections as the locked corners, for runs outside the sign-off.
CORNERS = {
    "tt": ("tt", 3.3, 27, "typ", "typ", "typ"),
    "ss_hot": ("ss", 2.97, 85, "wcs", "wcs", "wcs"),
    "ss_cold": ("ss", 2.97, -20, "wcs", "wcs", "wcs"),
    "ff_cold": ("ff", 3.63, -20, "bcs", "bcs", "bcs"),
}

# PIN CURRENTS
IBIAS = 50e-6
ITUNE = 50e-6                 # each tuning pin at ratio 0
IQ = 50e-6                    # each Q pin at control 0
OPTIONS = os.environ.get("IGUANA_OPTIONS", "reltol=1e-4 method=gear rshunt=1e12")

# Ngspice prints these when a run is void even if it exits with 0.
FAILURES = re.compile(r"timestep too small|simulation interrupted|no such vector|transient op|doanalyses|"
                      r"unknown subckt|error on line|^error|measure .* failed|aborted",
                      re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


@dataclass
class Setting:
    ratio: float = 0.5        # (I1 - I2) / (I1 + I2) of the f0 tuning pins
    q_control: float = 0.0    # -1 gives the highest Q, +1 the lowest
    low_range: bool = False
    itune_on: bool = True     # False leaves both tuning pins open
    iq_on: bool = True
    iqp_on: bool = True       # False leaves iqp alone open
    iqn_on: bool = True

    @property
    def label(self):
        band = "low" if self.low_range else "high"
        missing = [name for name, present in (("itune", self.itune_on), ("iq", self.iq_on),
                                               ("iqp", self.iqp_on), ("iqn", self.iqn_on))
                   if not present]
        return f"{band}_x{self.ratio:+.3f}_u{self.q_control:+.3f}" + "".join(
            f"_{name}_open" for name in missing)


def kit_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "ihp-sg13g2"
    if not (path / KIT_MODELS).is_dir():
        raise BenchError(f"no ihp-sg13g2 models under {root}")
    return path


def header(corner):
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner!r}")
    process, vdd, temp, res, cap, hbt = CORNERS[corner]
    models = kit_root() / KIT_MODELS
    dio = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}[process]
    lines = [f"* {corner}",
             f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{res}",
             f".lib {models}/cornerCAP.lib cap_{cap}",
             f".lib {models}/cornerHBT.lib hbt_{hbt}",
             f".lib {models}/cornerDIO.lib {dio}",
             f".option {OPTIONS}",
             f".temp {temp}",
             f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


DRAWN = ("gm_cell", "gm_cmfb")
EXTRACTED = ROOT / "build" / "extracted" / "own"


def cells_netlist(extracted=False):
    """Every block's netlist; with extracted, the drawn cells from make layout's own extraction."""
    texts = []
    for cell in CELLS:
        path = ROOT / "spice" / f"{cell}.spice"
        if extracted and cell in DRAWN:
            path = EXTRACTED / f"{cell}.spice"
            if not path.exists():
                raise BenchError(f"{path} is missing; run make layout")
        texts.append(path.read_text())
    return "".join(texts)


class Context:
    """Where a bench runs: inside a sign-off command, or in a folder of its own."""

    def __init__(self, folder=None, corner=None, extracted=False):
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        if folder is None and signoff_dir:
            self.folder = Path(signoff_dir)
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        else:
            self.corner = corner or "tt"
            self.folder = Path(folder or ROOT / "build" / "bench" / self.corner).resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(header(self.corner))
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text(cells_netlist(extracted))
            _, self.vdd, self.temp, *_ = CORNERS[self.corner]
        # a copy of the top, so every deck of one bench run sees the same top as its cells
        self.top = self.folder / "iguana_biquad.spice"
        shutil.copy(TOP, self.top)
        init = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
        shutil.copy(init, self.folder / ".spiceinit")
        self.runs = 0
        self.retries = 0      # second tries after a failed run, printed by every bench

    def deck(self, title, body):
        return (f"{title}\n.include {self.header}\n.include {self.netlist}\n.include {self.top}\n"
                f"{body}\n.end\n")

    def run(self, name, title, body, timeout=1800):
        """Writes NAME.cir, runs it and returns the plots of NAME.raw with the log text."""
        self.runs += 1
        environment = dict(os.environ, PDK_ROOT=str(kit_root().parent), PDK="ihp-sg13g2")
        return run_deck(self.folder, name, lambda raw: self.deck(title, body.replace("%RAW%", raw)),
                        environment, timeout)


def run_deck(folder, name, write, environment, timeout, error=BenchError):
    """Runs folder/NAME.cir, whose text write(raw file name) gives, and reads NAME.raw.

    A run is void when ngspice exits non-zero, prints one of FAILURES or writes no raw file.
    """
    deck = folder / f"{name}.cir"
    raw = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    raw.unlink(missing_ok=True)
    deck.write_text(write(raw.name))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as timed_out:
        raise error(f"{deck}: ngspice took over {timeout} s") from timed_out
    text = result.stdout + result.stderr
    log.write_text(text)
    failure = FAILURES.search(text)
    if result.returncode != 0 or failure:
        reason = failure.group(0) if failure else f"exit {result.returncode}"
        raise error(f"{deck}: {reason}, see {log}")
    if not raw.exists():
        raise error(f"{deck}: no raw file written, see {log}")
    return read_raw(raw), text


def measures(text):
    """The `name = value` lines that .meas printed."""
    found = {}
    for match in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", text, re.MULTILINE):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def pin_currents(setting):
    """ibias, itp, itn, iqp and iqn of setting, in A."""
    x, u = setting.ratio, setting.q_control
    itp = ITUNE * (1 + x) if setting.itune_on else 0.0
    itn = ITUNE * (1 - x) if setting.itune_on else 0.0
    iqp = IQ * (1 + u) if setting.iq_on and setting.iqp_on else 0.0
    iqn = IQ * (1 - u) if setting.iq_on and setting.iqn_on else 0.0
    return IBIAS, itp, itn, iqp, iqn


def pins(setting, ramp=None, ramp_currents=False):
    """Bench sources of the bias, tuning and Q pins and the range pin, as SPICE lines.

    With ramp_currents the pin currents rise with the supply, as from a bias generator on the
    same supply. Fixed sinks pull the pins below ground early in the ramp, where the VBIC diodes
    can stall ngspice at ss_hot.
    """
    level = "{vdd}" if setting.low_range else "0"
    names = ("Iib ibias", "Itp itp", "Itn itn", "Iqp iqp", "Iqn iqn")
    currents = dict(zip(names, pin_currents(setting)))
    if ramp is not None and ramp_currents:
        lines = [f"{name} 0 pwl(0 0 {ramp:.6g} {value:.6g})" for name, value in currents.items()]
    else:
        lines = [f"{name} 0 {value:.6g}" for name, value in currents.items()]
    if ramp is None:
        lines += ["Vdd vdd 0 {vdd}", f"Vrange range 0 {level}"]
    else:
        lines += [f"Vdd vdd 0 pwl(0 0 {ramp:.6g} {{vdd}})",
                  f"Vrange range 0 pwl(0 0 {ramp:.6g} {level})"]
    return "\n".join(lines)


def dut(source="inp_s inn_s", outputs="outp outn", subckt="iguana_biquad"):
    """The biquad with its 100 ohm differential source and 200 fF output loads."""
    return "\n".join([
        f"Xdut inp inn {outputs} vcm ibias itp itn iqp iqn range vdd 0 {subckt}",
        "Rsp inp %s 50" % source.split()[0],
        "Rsn inn %s 50" % source.split()[1],
        f"Cop {outputs.split()[0]} 0 200f",
        f"Con {outputs.split()[1]} 0 200f"])


def input_source(positive="0", negative="0"):
    """The two halves of the 1 V differential source around the input common mode, from vcm."""
    return "\n".join(["Ecmi cmi 0 vcm 0 1", f"Vsp inp_s cmi {positive}",
                      f"Vsn inn_s cmi {negative}"])


def control(*analysis):
    return "\n".join([".control", "set num_threads=1", "set filetype=binary", *analysis, ".endc"])


def ac_body(setting, start=1e6, stop=3e9, points=40):
    """Small-signal response from inp_s/inn_s, a 1 V differential source around vcm."""
    return "\n".join([
        pins(setting), dut(), input_source("dc 0 ac 0.5", "dc 0 ac 0.5 180"),
        control(f"ac dec {points} {start:.6g} {stop:.6g}", "write %RAW% v(outp) v(outn)")])


def net_names(plot):
    """Voltage vectors of plain nets, leaving out device-internal nodes and branch currents."""
    names = []
    for name, unit in plot.units.items():
        if unit != "voltage" or "#" in name or name.startswith(("n.", "q.")):
            continue
        names.append(name)
    return names


def settle(context, setting, name="settle", ramp=1e-6, stop=5e-6, trtol=1):
    """Powers the biquad up in a transient and returns .nodeset lines of its end state.

    The DC solver of ngspice often fails on the whole biquad from its own first guess, while a
    supply ramp always lands on the working point; the nodesets then steer the operating point.
    With the default trtol of 7 the step can jump the CM edge near the end of the ramp (X rises
    0.25 V in 4 ns at 0.55 us at ff_cold), and Newton then fails at the predistortion diode.
    trtol = 3 followed that edge on the schematic, but with the drawn core it stalled there at
    ss_cold and ff_cold. trtol = 1 follows it at both (17 s a run, six at once).
    """
    pin_lines = pins(setting, ramp=ramp, ramp_currents=True)
    plot = power_up(context, name, "power-up to the working point", pin_lines, stop,
                    stop - 50e-9, trtol)
    return nodeset_lines(plot, name)


def power_up(context, name, title, pin_lines, stop, saved_from, trtol):
    """Runs the power-up transient with pin_lines to stop and returns its plot from saved_from."""
    body = "\n".join([
        pin_lines, dut(), input_source(), f".option trtol={trtol:g}",
        control(f"tran 10n {stop:.6g} {saved_from:.6g}", "write %RAW% all")])
    plots, _ = context.run(name, title, body)
    return plots[0]


def settle_and_step(context, setting, control_after, name="settle", ramp=1e-6, stop=5e-6,
                    step_at=4.5e-6, edge=50e-9, trtol=1):
    """Powers up at setting, then moves the Q pins to control_after; nodesets before and after.

    The Q pin currents rise with the supply to setting's values, hold there until step_at and
    then move in edge to those of control_after. Returns the .nodeset lines of the state just
    before the move and of the end state.
    """
    before = pin_currents(setting)
    after = pin_currents(replace(setting, q_control=control_after))
    lines = pins(setting, ramp=ramp, ramp_currents=True).splitlines()
    for source, index in (("Iqp iqp", 3), ("Iqn iqn", 4)):
        line = next(i for i, text in enumerate(lines) if text.startswith(source))
        lines[line] = (f"{source} 0 pwl(0 0 {ramp:.6g} {before[index]:.6g} {step_at:.6g} "
                       f"{before[index]:.6g} {step_at + edge:.6g} {after[index]:.6g})")
    plot = power_up(context, name, f"power-up, then the Q control to {control_after:+.2f}",
                    "\n".join(lines), stop, step_at - 50e-9, trtol)
    time = plot["time"].real
    held = int(np.searchsorted(time, step_at, side="right")) - 1
    if held < 0 or time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: the run holds no point at {step_at:g} s or ends early")
    return nodeset_lines(plot, name, held), nodeset_lines(plot, name)


def nodeset_lines(plot, name, index=-1):
    """.nodeset lines of every plain net at one point of plot, the last unless index is given."""
    values = []
    for net in net_names(plot):
        node = net[2:-1] if net.startswith("v(") else net
        if node in ("0", "gnd"):
            continue
        values.append(f"v({node})={float(plot[net][index].real):.6g}")
    if not values:
        raise BenchError(f"{name}: the run returned no node voltages")
    return "\n".join(".nodeset " + " ".join(values[i:i + 8]) for i in range(0, len(values), 8))
