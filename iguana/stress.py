import itertools
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class StressError(ValueError):
    pass


# KIT DEVICES
# The first three terminals of every npn13G2 flavour are c, b, e. npn13G2v is the high-voltage
# transistor and is left out on purpose.
NPN = {"npn13g2": 4, "npn13g2_5t": 5, "npn13g2l": 4, "npn13g2l_5t": 5}
LV_MOS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4}
OTHER_KIT = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap", "npn13g2v", "npn13g2v_5t",
             "pnpmpa", "rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim", "dantenna",
             "dpantenna", "ddnwpsub", "dpwdnw", "isolbox", "ntap1", "ptap1", "schottky_nbl1",
             "bondpad", "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
             "nmoscl_2", "nmoscl_4", "rparasitic", "cparasitic"}
GROUND = {"0", "gnd"}
LV_TERMINALS = ("d", "g", "s", "b")


@dataclass(frozen=True)
class Device:
    name: str             # hierarchical instance, xdut.xgm12.xq1
    model: str
    nets: tuple           # c, b, e for an npn; d, g, s, b for an lv MOS

    @property
    def is_npn(self):
        return self.model in NPN


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    lines: tuple          # (line number, source, text) of each card


@dataclass(frozen=True)
class Peak:
    value: float          # V
    device: str
    terminals: str        # "ce", "eb" or a pair of d, g, s, b
    time: float           # s
    run: str = ""


# PARSING
def _cards(text, source):
    """Joined cards with continuations and comments removed, as (line, source, text)."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$\s", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise StressError(f"{source}:{number}: continuation with no card before it")
            first, origin, previous = cards[-1]
            cards[-1] = (first, origin, previous + " " + stripped[1:].strip())
            continue
        cards.append((number, source, stripped))
    # Expressions in braces may hold blanks, which would split a parameter into several words.
    return [(number, source,
             re.sub(r"\s*=\s*", "=", re.sub(r"\{[^}]*\}", "{}", card)).lower())
            for number, source, card in cards]


def read_netlists(sources):
    """Subcircuits and global nets of SPICE texts, each given as a path or as (name, text)."""
    subcircuits, globals_ = {}, set()
    stack = []
    for source in sources:
        if isinstance(source, (str, Path)):
            path = Path(source)
            try:
                name, text = str(path), path.read_text()
            except OSError as error:
                raise StressError(f"{path}: cannot read ({error.strerror})") from error
        else:
            name, text = source
        for number, origin, card in _cards(text, name):
            words = card.split()
            if words[0] == ".subckt":
                if len(words) < 2:
                    raise StressError(f"{origin}:{number}: .subckt without a name")
                ports = tuple(word for word in words[2:] if "=" not in word and word != "params:")
                stack.append((words[1], ports, []))
            elif words[0] == ".ends":
                if not stack:
                    raise StressError(f"{origin}:{number}: .ends without .subckt")
                subname, ports, lines = stack.pop()
                if subname in subcircuits:
                    raise StressError(f"{origin}:{number}: subcircuit {subname} defined twice")
                subcircuits[subname] = Subcircuit(subname, ports, tuple(lines))
            elif words[0] == ".global":
                globals_.update(words[1:])
            elif stack and not words[0].startswith("."):
                stack[-1][2].append((number, origin, card))
        if stack:
            raise StressError(f"{name}: subcircuit {stack[-1][0]} has no .ends")
    return subcircuits, globals_


def _split_instance(card):
    words = [word for word in card.split() if "=" not in word and word != "params:"]
    if len(words) < 2:
        return words[0], (), None
    return words[0], tuple(words[1:-1]), words[-1]


# FLATTENING
def flatten(sources, instance):
    """Every npn13G2 and sg13_lv device below one instance card, with hierarchical nets.

    instance is the card that places the top cell in the bench, for example
    "Xdut inp inn outp outn vcm ibias itp itn iqp iqn range vdd 0 iguana_biquad".
    """
    subcircuits, globals_ = read_netlists(sources)
    fixed = GROUND | globals_
    devices = []

    def visit(card, where, scope, mapping, depth):
        if depth > 50:
            raise StressError(f"{where}: subcircuits nest more than 50 deep")
        name, nodes, model = _split_instance(card)
        if model is None:
            raise StressError(f"{where}: card {card!r} has no model or subcircuit")
        full = f"{scope}.{name}" if scope else name

        def net(node):
            if node in fixed:
                return node
            if node in mapping:
                return mapping[node]
            return f"{scope}.{node}" if scope else node

        if model in NPN or model in LV_MOS:
            count = NPN.get(model) or LV_MOS[model]
            if len(nodes) != count:
                raise StressError(f"{where}: {full} ({model}) has {len(nodes)} nets, "
                                  f"the kit device has {count}")
            kept = nodes[:3] if model in NPN else nodes
            devices.append(Device(full, model, tuple(net(node) for node in kept)))
            return
        if not name.startswith("x"):
            return
        if model in subcircuits:
            child = subcircuits[model]
            if len(nodes) != len(child.ports):
                raise StressError(f"{where}: {full} has {len(nodes)} nets, subcircuit "
                                  f"{model} has {len(child.ports)} ports")
            inner = dict(zip(child.ports, (net(node) for node in nodes)))
            for number, origin, line in child.lines:
                visit(line, f"{origin}:{number}", full, inner, depth + 1)
            return
        if model in OTHER_KIT:
            return
        raise StressError(f"{where}: {full} places {model}, which is neither a subcircuit "
                          f"of the netlists nor a known kit device")

    top = _cards(instance, "instance")
    if len(top) != 1:
        raise StressError("give exactly one instance card")
    visit(top[0][2], "instance", "", {}, 0)
    if not devices:
        raise StressError(f"no npn13G2 or sg13_lv device below {instance.split()[0]}")
    return devices


def stress_nets(devices):
    """Nets whose voltages the stress needs, ground left out, in a stable order."""
    return sorted({net for device in devices for net in device.nets} - GROUND)


def save_cards(devices, extra=()):
    nets = [f"v({net})" for net in stress_nets(devices)] + list(extra)
    return "\n".join(".save " + " ".join(nets[i:i + 8]) for i in range(0, len(nets), 8))


# PEAKS
def _voltage(plot, net, device):
    if net in GROUND:
        return None
    for key in (f"v({net})", net):
        if key in plot.vectors:
            values = np.asarray(plot.vectors[key])
            if np.iscomplexobj(values):
                raise StressError(f"net {net} of {device.name} is complex, not a transient")
            return values
    raise StressError(f"no voltage of net {net} (terminal of {device.name}) in plot {plot.name!r}")


def _peak(difference, time):
    index = int(np.argmax(difference))
    return float(difference[index]), float(time[index])


def peaks(devices, plot, run=""):
    """Peak VCE, peak reverse VBE and peak lv terminal voltage over one transient plot."""
    time = np.asarray(plot.scale, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise StressError(f"plot {plot.name!r} is not a transient with two points or more")
    zero = np.zeros_like(time)
    vce = vbe = vlv = None
    for device in devices:
        levels = []
        for net in device.nets:
            values = _voltage(plot, net, device)
            values = zero if values is None else values
            if values.shape != time.shape:
                raise StressError(f"net {net} of {device.name} has {values.size} points, "
                                  f"the time axis {time.size}")
            levels.append(values)
        if device.is_npn:
            collector, base, emitter = levels
            value, moment = _peak(collector - emitter, time)
            if vce is None or value > vce.value:
                vce = Peak(value, device.name, "ce", moment, run)
            value, moment = _peak(emitter - base, time)
            if vbe is None or value > vbe.value:
                vbe = Peak(value, device.name, "eb", moment, run)
            continue
        for (first, a), (second, b) in itertools.combinations(zip(LV_TERMINALS, levels), 2):
            value, moment = _peak(np.abs(a - b), time)
            if vlv is None or value > vlv.value:
                vlv = Peak(value, device.name, first + second, moment, run)
    return {"vce": vce, "vbe_reverse": vbe, "vlv": vlv}


def highest(collected):
    """Highest peak of each kind over several runs, ignoring kinds a run did not have."""
    result = {}
    for found in collected:
        for kind, peak in found.items():
            if peak is not None and (kind not in result or peak.value > result[kind].value):
                result[kind] = peak
    return result
