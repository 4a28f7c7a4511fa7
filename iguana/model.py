import math
import os
import re
from dataclasses import astuple
from pathlib import Path

from . import bench, blocks
from .qsearch import Point
from .reading import read_biquad

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "model" / "iguana_biquad.spice"
MODULES = ["gm_cell", "predist", "capbank", "buffer", "cmfb", "offset_loop"]
OSDI = ROOT / "build" / "model"
SUBCKT = "iguana_biquad_model"

# The top's wire estimates on X, by element name.
WIRES = {"cw_x1": ("CWX1P", "CWX1N"), "cw_x2": ("CWX2P", "CWX2N")}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ModelError(RuntimeError):
    pass


def value(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ModelError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * UNITS.get(match.group(2) or "", 1.0)


def wire_loads(top):
    """cw_x1 and cw_x2, the wire capacitance of one side of X1 and X2 in the transistor top."""
    found = {}
    for line in top.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].upper().startswith("CW"):
            found[words[0].upper()] = value(words[3])
    loads = {}
    for name, (positive, negative) in WIRES.items():
        if positive not in found or negative not in found:
            raise ModelError(f"the top has no {positive} and {negative}")
        if found[positive] != found[negative]:
            raise ModelError(f"{positive} and {negative} differ")
        loads[name] = found[positive]
    return loads


def corner_parameters(context):
    """Every parameter of the model at the context's corner: the block benches, then the wire
    estimates on X from the context's copy of the top."""
    parameters = blocks.measure(context)
    parameters.update(wire_loads(context.top.read_text()))
    return parameters


def required(netlist=NETLIST):
    """Names of every parameter the model netlist takes from the .param file."""
    return sorted(set(re.findall(r"\{(\w+)\}", Path(netlist).read_text())))


def parameter_lines(parameters, netlist=NETLIST):
    missing = [name for name in required(netlist) if name not in parameters]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    lines = []
    for name in required(netlist):
        number = float(parameters[name])
        if not math.isfinite(number):
            raise ModelError(f"{name} is {number}")
        lines.append(f".param {name}={number:.9g}")
    return "\n".join(lines) + "\n"


def osdi_files(folder=OSDI):
    files = [Path(folder) / f"{module}.osdi" for module in MODULES]
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise ModelError(f"compiled model missing ({', '.join(missing)}); run make model")
    return files


class ModelBiquad:
    """AC runs of the model biquad, with the block parameters of one corner.

    It answers measure() like the transistor biquad, so the same searches and readings serve both.
    """

    def __init__(self, folder, parameters, temp, vdd, start=1e5, stop=3e9, points=200,
                 osdi=OSDI):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.parameters = self.folder / "parameters.spice"
        self.parameters.write_text(parameter_lines(parameters))
        self.temp, self.vdd = temp, vdd
        self.start, self.stop, self.points = start, stop, points
        self.osdi = osdi_files(osdi)
        self.runs = 0
        self.retries = 0
        self.sweeps = {}

    def deck(self, title, body):
        loads = "\n".join(f"pre_osdi {path}" for path in self.osdi)
        return "\n".join([
            title, f".include {self.parameters}", f".include {NETLIST}", f".temp {self.temp}",
            ".option reltol=1e-4", f".param vdd={self.vdd}",
            body.replace(".control", ".control\n" + loads, 1), ".end", ""])

    def run(self, name, title, body, timeout=300):
        self.runs += 1
        return bench.run_deck(self.folder, name,
                              lambda raw: self.deck(title, body.replace("%RAW%", raw)),
                              dict(os.environ), timeout, ModelError)

    def sweep(self, setting):
        key = astuple(setting)
        if key not in self.sweeps:
            body = "\n".join([
                bench.pins(setting), bench.dut(subckt=SUBCKT),
                bench.input_source("dc 0 ac 0.5", "dc 0 ac 0.5 180"),
                bench.control(f"ac dec {self.points} {self.start:.6g} {self.stop:.6g}",
                              "write %RAW% v(outp) v(outn)")])
            plots, _ = self.run(f"model_{self.runs}", f"model response {setting.label}", body)
            plot = plots[0]
            frequency = plot.scale.real
            response = plot["v(outp)"] - plot["v(outn)"]
            self.sweeps[key] = (frequency, response, read_biquad(frequency, response))
        return self.sweeps[key]

    def measure(self, setting):
        _, _, reading = self.sweep(setting)
        return Point(setting, reading.f0, reading.q, reading.gain, reading.error, reading)
