import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, THICKOX  # noqa: E402

TOP = gdstk.Cell("gm_cell")
SHAPES = []  # (net, layer, x0, y0, x1, y1) of every strap drawn here

QX = 32.0  # quad centre; the quad is mirrored about y = 0 like the two halves
PITCH_X = 3.15
ROW_Y = 3.13
TIE_Y = (1.2, 1.56)  # substrate ties beside the input row, kept 0.54 um off the input bars
VPB_X = 9.15  # cross-chip Metal3 lines on the gate pads of the boost diode and the mirror
M34_X = 14.55

# DEVICES
DEVICES = {
    "input_row": ("nmos", {"w": "4.2u", "l": "0.13u", "ng": 14}),
    "bleed": ("nmos", {"w": "0.3u", "l": "3u", "ng": 1}),
    "boost_pair": ("nmos", {"w": "2u", "l": "1u", "ng": 2}),
    "sink": ("nmos", {"w": "12u", "l": "1u", "ng": 6}),
    "cascode_34": ("nmosHV", {"w": "4u", "l": "0.45u", "ng": 4}),
    "boost_cascode": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}),
    "mirror_diode": ("pmos", {"w": "12u", "l": "0.18u", "ng": 4}),
    "mirror_out": ("pmos", {"w": "13.8u", "l": "0.18u", "ng": 4}),
    "fold_fixed": ("pmos", {"w": "2.3u", "l": "0.18u", "ng": 1}),
    "fold_cmfb": ("pmos", {"w": "4u", "l": "0.18u", "ng": 1}),
    "fold_boost": ("pmos", {"w": "3.5u", "l": "0.18u", "ng": 1}),
    "boost_diode": ("pmos", {"w": "1u", "l": "0.18u", "ng": 1}),
    "fold_cascode": ("pmosHV", {"w": "16u", "l": "0.45u", "ng": 4}),
    "out_cascode": ("pmosHV", {"w": "10u", "l": "0.45u", "ng": 2}),
}


class Device:
    """Strip and gate positions of one PCell, read from its own geometry."""

    def __init__(self, cell):
        self.cell = cell
        strips = sorted({round(p.bounding_box()[0][0], 3)
                         for p in cell.get_polygons(layer=METAL1[0], datatype=METAL1[1])})
        self.strips = [x + 0.08 for x in strips]
        gates = sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
                        for p in cell.get_polygons(layer=GATPOLY[0], datatype=GATPOLY[1])})
        self.gates = gates
        boxes = [p.bounding_box() for p in cell.get_polygons(layer=ACTIV[0], datatype=ACTIV[1])]
        (x0, y0), (x1, y1) = max(boxes, key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        self.width, self.height = x1 - x0, y1 - y0


class Half:
    """Draws with y mirrored for side -1, so one routine draws both signal halves."""

    def __init__(self, side):
        self.side = side

    def rect(self, net, layer, x0, y0, x1, y1):
        y0, y1 = self.side * y0, self.side * y1
        kit.rect(TOP, layer, x0, y0, x1, y1)
        if layer in kit.METALS:
            SHAPES.append((net, layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def wire(self, net, layer, points, width=0.3):
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.rect(net, layer, min(x0, x1) - half, min(y0, y1) - half,
                      max(x0, x1) + half, max(y0, y1) + half)

    def via(self, net, lower, x, y):
        """One cut from metal `lower` to the next, with 0.29 um pads."""
        s, e = kit.VIA_SIZE / 2, kit.VIA_SIZE / 2 + kit.VIA_ENCLOSURE
        kit.rect(TOP, kit.VIAS[lower - 1], x - s, self.side * y - s, x + s, self.side * y + s)
        for metal in (kit.METALS[lower - 1], kit.METALS[lower]):
            self.rect(net, metal, x - e, y - e, x + e, y + e)

    def stack(self, net, x, y, top, bottom=1):
        """Vias from `bottom` to `top`; the metals in between get pads large enough for M2.d."""
        for lower in range(bottom, top):
            self.via(net, lower, x, y)
        for metal in range(bottom + 1, top):
            self.rect(net, kit.METALS[metal - 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def contact(self, x, y):
        kit.rect(TOP, CONT, x - 0.08, self.side * y - 0.08, x + 0.08, self.side * y + 0.08)

    def poly(self, x0, y0, x1, y1):
        kit.rect(TOP, GATPOLY, x0, self.side * y0, x1, self.side * y1)

    def place(self, name, x, y):
        if self.side > 0:
            kit.place(TOP, CELLS[name].cell, x, y)
        else:
            kit.place(TOP, CELLS[name].cell, x, -y, x_reflection=True)

    # PRIMITIVES
    def gate_contact(self, net, x, y):
        """Poly head, contact and a Metal1 pad large enough for M1.d."""
        self.poly(x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.contact(x, y)
        self.rect(net, METAL1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def tap(self, net, x0, y0, x1, y1, p_type):
        """A tie strip with one row or column of contacts along its length."""
        kit.rect(TOP, ACTIV, x0, self.side * y0, x1, self.side * y1)
        if p_type:
            kit.rect(TOP, PSD, x0 - 0.03, self.side * (y0 - 0.03), x1 + 0.03, self.side * (y1 + 0.03))
        along_x = (x1 - x0) >= (y1 - y0)
        length = (x1 - x0) if along_x else (y1 - y0)
        count = int((length - 0.46) // 0.36) + 1
        start = ((x0 if along_x else y0) + (x1 if along_x else y1)) / 2 - (count - 1) * 0.18
        for i in range(count):
            if along_x:
                self.contact(start + 0.36 * i, (y0 + y1) / 2)
            else:
                self.contact((x0 + x1) / 2, start + 0.36 * i)
        self.rect(net, METAL1, x0, y0, x1, y1)


class Placed:
    """A device placed at (x, y) in one half, with its strips and gates in absolute x."""

    def __init__(self, half, name, x, y):
        self.half, self.device = half, CELLS[name]
        self.x, self.y = x, y
        half.place(name, x, y)
        self.strips = [x + s for s in self.device.strips]
        self.gates = [(x + g0, x + g1) for g0, g1 in self.device.gates]
        self.top = y + self.device.height
        self.left, self.right = x, x + self.device.width

    def gate_bar(self, net, below=True, pad_left=True, extend=0.35):
        """Poly bar joining every gate beyond the end caps, contacted past one end."""
        h = self.half
        y0 = self.y - 0.48 if below else self.top + 0.18
        y1 = y0 + 0.3
        pad_x = self.left - extend if pad_left else self.right + extend
        x0 = min(self.gates[0][0], pad_x - 0.15)
        x1 = max(self.gates[-1][1], pad_x + 0.15)
        h.poly(x0, y0, x1, y1)
        h.gate_contact(net, pad_x, (y0 + y1) / 2)
        return pad_x, (y0 + y1) / 2

    def strap(self, net, index, y_to):
        """Metal1 on a strip from the diffusion out to y_to."""
        x = self.strips[index]
        y_from = self.y if y_to < self.y else self.top
        self.half.rect(net, METAL1, x - 0.08, min(y_from, y_to), x + 0.08, max(y_from, y_to))

    def via_on(self, net, index, y, top=2):
        self.half.stack(net, self.strips[index], y, top)
        return self.strips[index]


# OUTER HALVES
def draw_half(side, nets):
    """One signal half, with the fold devices in the vdd well, the output cascode in its own well
    and the sinks."""
    h = Half(side)
    f, t, out, mid, fixed_gate = nets["f"], nets["t"], nets["out"], nets["mid"], nets["fixed"]
    base = 9.5
    pad_y = base - 0.33

    # VDD WELL
    positions = {"boost_diode": 9.5, "mirror_diode": 11.36, "mirror_out": 14.9, "fold_boost": 18.44,
                 "fold_cmfb": 20.3, "fold_fixed": 22.16}
    if side < 0:
        positions.pop("boost_diode")
        positions.pop("mirror_diode")
    lv = {name: Placed(h, name, x, base) for name, x in positions.items()}
    cascode = Placed(h, "fold_cascode", QX - 4.96, base)
    tap_y0, tap_y1 = 14.4, 14.76
    h.tap("vdd", 9.3, tap_y0, cascode.right, tap_y1, p_type=False)
    kit.rect(TOP, NWELL, 9.0, side * 8.88, cascode.right + 0.62, side * (tap_y1 + 0.24))

    for name, device in lv.items():
        count = len(device.strips)
        for i in range(0, count, 2):
            device.strap("vdd", i, tap_y0)
    gate_nets = {"boost_diode": "vpb", "mirror_diode": "m34", "mirror_out": "m34",
                 "fold_boost": "vpb", "fold_cmfb": "vcmfb", "fold_fixed": fixed_gate}
    pads = {name: device.gate_bar(gate_nets[name]) for name, device in lv.items()}
    pads["fold_cascode"] = cascode.gate_bar("vpc")

    # FOLD NODE
    tap_x = QX + 1.95
    first = lv["mirror_out"].strips[1]
    h.rect(t, METAL2, first - 0.15, 11.35, tap_x + 0.15, 11.65)
    for name in ("mirror_out", "fold_boost", "fold_cmfb", "fold_fixed"):
        for i in range(1, len(lv[name].strips), 2):
            lv[name].via_on(t, i, 11.5)
    for i in (0, 2, 4):
        cascode.via_on(t, i, 11.5)

    # mirror and boost diodes
    if side > 0:
        diode = lv["mirror_diode"]
        for i in (1, 3):
            diode.via_on("m34", i, 10.0)
        h.rect("m34", METAL2, diode.strips[1] - 0.15, 9.85, diode.strips[3] + 0.15, 10.15)
        h.wire("m34", METAL2, [(diode.strips[1], 10.0), (diode.strips[1], pad_y)])
        boost = lv["boost_diode"]
        boost.via_on("vpb", 1, 10.0)
        h.wire("vpb", METAL2, [(boost.strips[1], 10.0), (boost.strips[1], pad_y), (pads["boost_diode"][0], pad_y)])
        h.via("vpb", 1, *pads["boost_diode"])
        h.via("m34", 1, *pads["mirror_diode"])
        h.wire("m34", METAL2, [(pads["mirror_diode"][0], pad_y), (pads["mirror_out"][0], pad_y)])
    h.stack("m34", *pads["mirror_out"], 3)
    h.stack("vpb", *pads["fold_boost"], 4)
    h.stack("vpb", VPB_X, pad_y, 4, bottom=2 if side > 0 else 3)
    h.wire("vpb", METAL4, [(VPB_X, pad_y), (pads["fold_boost"][0], pad_y)])

    # BIAS TRACKS
    for name, net in (("fold_cmfb", "vcmfb"), ("fold_fixed", fixed_gate), ("fold_cascode", "vpc")):
        x = pads[name][0]
        h.stack(net, x, pad_y, 3)
        h.wire(net, METAL3, [(x, pad_y), (x, TRACKS[net])])
        h.via(net, 3, x, TRACKS[net])

    # F NODE
    strap_y = ROW_Y + 1.24
    for i in (1, 3):
        x = cascode.via_on(f, i, base + 0.25)
        h.wire(f, METAL2, [(x, base + 0.25), (x, strap_y)])

    # OUTPUT CASCODE WELL
    out_x = QX + 2.5
    cascode_out = Placed(h, "out_cascode", out_x, base)
    h.tap(t, tap_x - 0.18, base, tap_x + 0.18, base + 5.0, p_type=False)
    h.via(t, 1, tap_x, 11.5)
    well = (tap_x - 0.18 - 0.62, base - 0.62, cascode_out.right + 0.62, base + 5.62)
    kit.rect(TOP, NWELL, well[0], side * well[1], well[2], side * well[3])
    kit.rect(TOP, THICKOX, well[0], side * well[1], well[2], side * well[3])
    x = cascode_out.via_on(f, 1, base + 0.25)
    h.wire(f, METAL2, [(x, base + 0.25), (x, strap_y)])
    for i in (0, 2):
        cascode_out.via_on(out, i, 10.5)
    pad = cascode_out.gate_bar("vcasp", pad_left=False)
    h.stack("vcasp", pad[0], pad[1], 3)
    h.wire("vcasp", METAL3, [pad, (pad[0], TRACKS["vcasp"])])
    h.via("vcasp", 3, pad[0], TRACKS["vcasp"])

    # SINKS
    sink_x = QX + 6.9
    sink = Placed(h, "sink", sink_x, 6.6)
    sink_cascode = Placed(h, "sink", sink_x, 9.5)
    right = sink.right
    h.rect(out, METAL2, cascode_out.strips[0] - 0.15, 10.35, TRUNKS[TRUNK_NETS[-1]] + 0.6, 10.65)
    for i in (1, 3, 5):
        sink_cascode.via_on(out, i, 10.5)
    for i in (0, 2, 4, 6):
        h.rect(mid, METAL1, sink.strips[i] - 0.08, sink.top, sink.strips[i] + 0.08, sink_cascode.y)
        h.via(mid, 1, sink.strips[i], 9.05)
    h.rect(mid, METAL2, sink.strips[0] - 0.15, 8.9, sink.strips[6] + 0.15, 9.2)
    h.tap("vss", sink_x, 5.3, right, 5.66, p_type=True)
    for i in (1, 3, 5):
        sink.strap("vss", i, 5.66)
    pad = sink_cascode.gate_bar("vnc", below=False, pad_left=False)
    h.stack("vnc", pad[0], pad[1], 3)
    h.wire("vnc", METAL3, [pad, (pad[0], TRACKS["vnc"])])
    h.via("vnc", 3, pad[0], TRACKS["vnc"])
    pad = sink.gate_bar("vnb", pad_left=False, extend=1.0)
    h.stack("vnb", pad[0], pad[1], 3)
    h.wire("vnb", METAL3, [pad, (pad[0], TRACKS["vnb"])])
    h.via("vnb", 3, pad[0], TRACKS["vnb"])
    h.stack("vss", sink_x + 0.3, 5.48, 3)
    h.wire("vss", METAL3, [(sink_x + 0.3, 5.48), (sink_x + 0.3, 3.0)])
    h.via("vss", 3, sink_x + 0.3, 3.0)

    # E BLEED
    bleed = Placed(h, "bleed", 21.0, 2.4)
    pad = bleed.gate_bar("vnb", below=False)
    h.stack("vnb", pad[0], pad[1], 3)
    h.wire("vnb", METAL3, [pad, (pad[0], TRACKS["vnb"])])
    h.via("vnb", 3, pad[0], TRACKS["vnb"])
    bleed.strap("vss", 0, TIE_Y[0])
    h.rect(nets["e"], METAL1, bleed.strips[1] - 0.145, 2.33, bleed.strips[1] + 0.145, 2.77)
    x = bleed.via_on(nets["e"], 1, 2.55, top=3)
    h.wire(nets["e"], METAL3, [(x, 2.55), (x, 1.2)])

    # QUAD HALF
    for x in (QX - PITCH_X, QX + PITCH_X):
        h.rect(f, METAL1, x - 0.925, ROW_Y + 1.01, x + 0.925, ROW_Y + 1.39)
        for dx in (-0.6, 0.0, 0.6):
            h.via(f, 1, x + dx, strap_y)
    h.rect(f, METAL2, QX - 4.13, strap_y - 0.15, cascode_out.strips[1] + 0.15, strap_y + 0.15)

    # BIAS TRACKS TO THE TRUNKS
    for net, y in TRACKS.items():
        if net in ("vplp", "vpln") and net != fixed_gate:
            continue
        h.wire(net, METAL4, [(TRUNKS[net], y), (TRACK_END[net], y)])
        h.via(net, 3, TRUNKS[net], y)
    h.wire("vss", METAL4, [(23.9, 3.0), (TRUNKS["vss"], 3.0)])
    h.via("vss", 3, TRUNKS["vss"], 3.0)
    h.stack("vdd", 9.6, (tap_y0 + tap_y1) / 2, 4)
    h.wire("vdd", METAL4, [(TRUNKS["vdd"], (tap_y0 + tap_y1) / 2), (9.6, (tap_y0 + tap_y1) / 2)])
    h.via("vdd", 3, TRUNKS["vdd"], (tap_y0 + tap_y1) / 2)
    return h


TRACKS = {"vpc": 8.5, "vcasp": 7.9, "vcmfb": 7.3, "vplp": 6.7, "vpln": 6.7, "vnc": 6.1, "vcasn": 5.5,
          "vnb": 10.4}
TRACK_END = {"vpc": QX - 5.31, "vcasp": QX + 4.81, "vcmfb": 19.95, "vplp": 21.81, "vpln": 21.81,
             "vnc": 18.52, "vcasn": 10.85, "vnb": 10.85}
# The tuning lines sit between the supply trunks, because coupling from the loop-driven gate lines
# onto vc1 and vc2 stalled the power-up at ff_cold in the predistortion diodes.
TRUNK_NETS = ["vc1", "vdd", "vc2", "vss", "vnb", "vnc", "vcasn", "vpc", "vcasp", "vcmfb", "vplp", "vpln",
              "vpl"]
TRUNKS = {net: QX + 17.3 + 0.6 * i for i, net in enumerate(TRUNK_NETS)}  # right of the sinks
LEFT = 8.9


# CENTRE
def draw_centre():
    h = Half(1)
    n = Half(-1)

    # INPUT ROW
    # Pairs of fingers share a drain: M1, M2, M3A/M3B, M4B/M4A, M2, M1 between two dummies, so
    # that inp and inn each have their six gates centred on the row.
    row = Placed(h, "input_row", 16.0, -0.15)
    drains = {2: "e1", 12: "e1", 4: "e2", 10: "e2", 6: "e34", 8: "e34"}
    gate_nets = ["vss", "inp", "inp", "inn", "inn", "inp", "inn", "inn", "inp", "inn", "inn", "inp", "inp",
                 "vss"]
    for i, (g0, g1) in enumerate(row.gates):
        x = (g0 + g1) / 2
        above = gate_nets[i] != "inn"
        y = 0.51 if above else -0.51
        h.poly(x - 0.15, 0.33 if above else -0.66, x + 0.15, 0.66 if above else -0.33)
        h.contact(x, y)
        h.rect(gate_nets[i], METAL1, x - 0.16, y - 0.15, x + 0.16, y + 0.15)
    first_inp = (row.gates[1][0] + row.gates[1][1]) / 2
    last_inp = (row.gates[12][0] + row.gates[12][1]) / 2
    h.rect("inp", METAL1, first_inp - 0.16, 0.36, last_inp + 0.16, 0.66)
    last_inn = (row.gates[10][0] + row.gates[10][1]) / 2
    h.rect("inn", METAL1, 15.35, -0.66, last_inn + 0.16, -0.36)

    # dummies tied to vss
    x0 = (row.gates[0][0] + row.gates[0][1]) / 2
    h.rect("vss", METAL1, row.strips[0] - 0.08, 0.36, x0 + 0.16, 0.66)
    h.rect("vss", METAL1, row.strips[0] - 0.08, 0.0, row.strips[0] + 0.08, TIE_Y[0])
    x13 = (row.gates[13][0] + row.gates[13][1]) / 2
    h.rect("vss", METAL1, x13 - 0.16, 0.36, row.strips[14] + 0.08, 0.66)
    h.rect("vss", METAL1, row.strips[14] - 0.08, 0.0, row.strips[14] + 0.08, TIE_Y[0])

    for i, x in enumerate(row.strips):
        net = drains.get(i, "vss")
        h.via(net, 1, x, 0.0)
        h.rect(net, METAL1, x - 0.145, -0.17, x + 0.145, 0.17)
        y = {"e1": 1.2, "e34": 1.8, "e2": -1.2, "vss": -1.8}[net]
        h.wire(net, METAL2, [(x, 0.0), (x, y)], width=0.29)
        h.via(net, 2, x, y)
    h.rect("e1", METAL3, row.strips[2] - 0.15, 1.05, QX - PITCH_X + 0.15, 1.35)
    h.rect("e34", METAL3, row.strips[6] - 0.15, 1.65, row.strips[8] + 0.15, 1.95)
    h.rect("e2", METAL3, row.strips[4] - 0.15, -1.35, QX - PITCH_X, -1.05)
    h.rect("vss", METAL3, row.strips[0] - 0.15, -1.95, row.strips[14] + 0.15, -1.65)
    h.via("e2", 2, QX - PITCH_X, -1.2)

    # substrate ties above and below the row
    h.tap("vss", 11.0, TIE_Y[0], 23.44, TIE_Y[1], p_type=True)
    h.tap("vss", 11.0, -TIE_Y[1], 23.44, -TIE_Y[0], p_type=True)
    for i in (1, 13):
        h.via("vss", 1, row.strips[i], -sum(TIE_Y) / 2)
    h.wire("vss", METAL3, [(row.strips[14], -1.8), (23.9, -1.8), (23.9, -3.0)])
    h.via("vss", 3, 23.9, -3.0)

    # inputs to the left edge
    # inp rises on Metal2 between two strips whose stubs run down, which keeps it 2.7 um from inn.
    x3 = (row.gates[3][0] + row.gates[3][1]) / 2
    h.via("inp", 1, x3, 0.51)
    h.wire("inp", METAL2, [(x3, 0.51), (x3, 2.2)])
    h.stack("inp", x3, 2.2, 4, bottom=2)
    h.wire("inp", METAL4, [(LEFT, 2.2), (x3, 2.2)], width=0.24)
    h.stack("inn", 15.5, -0.51, 4)
    h.wire("inn", METAL4, [(LEFT, -0.51), (15.5, -0.51)], width=0.24)

    # E34 CASCODE
    cascode = Placed(h, "cascode_34", 16.3, 3.0)
    kit.rect(TOP, THICKOX, 15.5, 2.48, cascode.right + 0.27, 4.52)
    h.rect("e34", METAL1, cascode.strips[0] - 0.08, 2.35, cascode.strips[4] + 0.08, 2.65)
    for i in (0, 2, 4):
        cascode.strap("e34", i, 2.5)
    h.stack("e34", cascode.strips[4], 2.5, 3)
    h.wire("e34", METAL3, [(cascode.strips[4], 2.5), (cascode.strips[4], 1.8)])
    for i in (1, 3):
        cascode.via_on("m34", i, 3.5)
    h.rect("m34", METAL2, M34_X - 0.15, 3.35, cascode.strips[3] + 0.15, 3.65)
    h.via("m34", 2, M34_X, 3.5)
    pad = cascode.gate_bar("vcasn", below=False)
    h.stack("vcasn", pad[0], pad[1], 3)
    h.wire("vcasn", METAL3, [pad, (pad[0], TRACKS["vcasn"])])
    h.via("vcasn", 3, pad[0], TRACKS["vcasn"])

    # E34 BLEED
    bleed = Placed(h, "bleed", 11.2, 3.0)
    bleed.strap("vss", 0, TIE_Y[0])
    h.rect("e34", METAL1, bleed.strips[1] - 0.08, 2.35, bleed.strips[1] + 0.08, 3.0)
    h.rect("e34", METAL1, bleed.strips[1] - 0.08, 2.35, cascode.strips[0], 2.65)
    pad = bleed.gate_bar("vnb", below=False)
    h.stack("vnb", pad[0], pad[1], 3)
    h.wire("vnb", METAL3, [pad, (pad[0], TRACKS["vnb"])])
    h.via("vnb", 3, pad[0], TRACKS["vnb"])

    # BOOST CHAIN
    pair = Placed(n, "boost_pair", 16.3, 3.0)
    pair.strap("vss", 0, TIE_Y[0])
    for i, net in ((0, "vnb"), (1, "vnc")):
        x = (pair.gates[i][0] + pair.gates[i][1]) / 2
        n.poly(pair.gates[i][0], pair.top, pair.gates[i][1], pair.top + 0.18)
        n.gate_contact(net, x, pair.top + 0.33)
        n.stack(net, x, pair.top + 0.33, 3)
        n.wire(net, METAL3, [(x, pair.top + 0.33), (x, TRACKS[net])])
        n.via(net, 3, x, TRACKS[net])
    boost = Placed(n, "boost_cascode", 11.2, 3.0)
    kit.rect(TOP, THICKOX, 10.5, -4.52, boost.right + 0.27, -2.48)
    boost.via_on("bd", 0, 3.15)
    pair.via_on("bd", 2, 3.15)
    n.wire("bd", METAL2, [(boost.strips[0], 3.15), (pair.strips[2], 3.15)])
    boost.via_on("vpb", 1, 3.7)
    n.wire("vpb", METAL2, [(boost.strips[1], 3.7), (VPB_X, 3.7)])
    n.via("vpb", 2, VPB_X, 3.7)
    pad = boost.gate_bar("vcasn", below=False)
    n.stack("vcasn", pad[0], pad[1], 3)
    n.wire("vcasn", METAL3, [pad, (pad[0], TRACKS["vcasn"])])
    n.via("vcasn", 3, pad[0], TRACKS["vcasn"])

    # CROSS-CHIP LINES
    h.wire("m34", METAL3, [(M34_X, 9.17), (M34_X, -9.17)])
    h.wire("vpb", METAL3, [(VPB_X, 9.17), (VPB_X, -9.17)])

    # QUAD
    for x, y, mirror in ((QX - PITCH_X, ROW_Y, False), (QX + PITCH_X, ROW_Y, False),
                         (QX - PITCH_X, -ROW_Y, True), (QX + PITCH_X, -ROW_Y, True)):
        kit.place(TOP, NPN, x, y, x_reflection=mirror)
    # bases by column
    for x, net, y in ((QX - PITCH_X - 0.7, "vc1", 1.85), (QX + PITCH_X + 0.7, "vc2", -1.85)):
        h.rect(net, METAL1, x - 0.15, -ROW_Y + 1.02, x + 0.15, ROW_Y - 1.02)
        h.stack(net, x, y, 4)
        h.wire(net, METAL4, [(TRUNKS[net], y), (x, y)])
        h.via(net, 3, TRUNKS[net], y)
    # The emitter straps cross on Metal3 (e1) and Metal2 (e2) and have equal lengths.
    left, right = QX - PITCH_X, QX + PITCH_X
    h.via("e1", 2, left, ROW_Y)
    h.via("e1", 2, right, -ROW_Y)
    h.wire("e1", METAL3, [(left, ROW_Y), (left, 0.7), (right, 0.7), (right, -ROW_Y)])
    h.wire("e2", METAL2, [(right, ROW_Y), (right, -0.7), (left, -0.7), (left, -ROW_Y)])

    # TRUNKS AND PORTS
    bottom = -15.6
    tops = {"vdd": 14.58, "vss": 3.0, "vnb": 10.4, "vnc": 6.1, "vcasn": 5.5, "vpc": 8.5, "vcasp": 7.9,
            "vcmfb": 7.3, "vplp": 6.7, "vpln": -6.7, "vc1": 1.85, "vc2": -1.85, "vpl": bottom + 1.0}
    for net in TRUNK_NETS:
        h.wire(net, METAL3, [(TRUNKS[net], bottom), (TRUNKS[net], tops[net])])


def ports():
    right = TRUNKS[TRUNK_NETS[-1]] + 0.6
    places = {"inp": (METAL4, LEFT + 0.1, 2.2), "inn": (METAL4, LEFT + 0.1, -0.51),
              "outp": (METAL2, right - 0.2, 10.5), "outn": (METAL2, right - 0.2, -10.5)}
    for net in TRUNK_NETS:
        places[net] = (METAL3, TRUNKS[net], -15.4)
    order = "inp inn outp outn vc1 vc2 vcmfb vplp vpln vpl vpc vcasp vcasn vnb vnc vdd vss".split()
    for net in order:
        metal, x, y = places[net]
        kit.label(TOP, metal, net, x, y)


# OWN CHECKS
def net_spacing(shapes):
    """Pairs of straps on different nets closer than the metal's space, of those drawn here."""
    spaces = {METAL1: 0.18, METAL2: 0.21, METAL3: 0.21, METAL4: 0.21}
    misses = []
    for layer, space in spaces.items():
        boxes = sorted((s for s in shapes if s[1] == layer), key=lambda s: s[2])
        for i, a in enumerate(boxes):
            for b in boxes[i + 1:]:
                if b[2] > a[4] + space:
                    break
                dx = max(b[2] - a[4], a[2] - b[4], 0.0)
                dy = max(b[3] - a[5], a[3] - b[5], 0.0)
                if a[0] != b[0] and (dx * dx + dy * dy) ** 0.5 < space - 1e-6:
                    misses.append((a, b))
    return misses


def well_space(entries):
    """Least space between two n-wells on different nets."""
    gaps = [a["shape"].distance(b["shape"]) for i, a in enumerate(entries) for b in entries[i + 1:]
            if a["net"] != b["net"]]
    return min(gaps) if gaps else float("inf")


def main():
    global CELLS, NPN
    CELLS = {name: Device(cell) for name, cell in kit.device_cells("gm_cell", DEVICES).items()}
    NPN = kit.kit_cell("npn13G2")
    draw_half(1, {"f": "fp", "t": "tp", "out": "outp", "mid": "np", "fixed": "vplp", "e": "e1"})
    draw_half(-1, {"f": "fn", "t": "tn", "out": "outn", "mid": "nn", "fixed": "vpln", "e": "e2"})
    draw_centre()
    ports()
    path = kit.write(TOP)
    probes = {"vdd": [(12.0, 12.0), (12.0, -12.0)], "tp": [(QX + 1.95, 12.0)], "tn": [(QX + 1.95, -12.0)]}
    entries = kit.wells(TOP, probes)
    kit.write_wells("gm_cell", entries)
    (x0, y0), (x1, y1) = TOP.bounding_box()
    print(f"gm_cell: {path}, {x1 - x0:.2f} x {y1 - y0:.2f} um, {len(entries)} n-wells")
    space = well_space(entries)
    print(f"gm_cell: n-well space between nets {space:.2f} um (at least 1.8) {'ok' if space >= 1.8 else 'MISS'}")

    misses = net_spacing(SHAPES)
    for a, b in misses:
        print(f"gm_cell: {a[0]} and {b[0]} too close on layer {a[1][0]} near ({a[2]:.2f}, {a[3]:.2f}) MISS")
    print(f"gm_cell: straps of different nets {'ok' if not misses else 'MISS'}")
    return kit.check_rules(TOP) + len(misses) + (space < 1.8)


if __name__ == "__main__":
    sys.exit(1 if main() else 0)
