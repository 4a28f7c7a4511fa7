import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, THICKOX, rect  # noqa: E402

VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# STACK LAYERS
# lower metal, cut and upper metal of each via level, counted from Metal1
LEVELS = [(METAL1, kit.VIA1, METAL2), (METAL2, kit.VIA2, METAL3), (METAL3, kit.VIA3, METAL4),
          (METAL4, VIA4, METAL5)]
CUT = 0.19
TOPCUT = 0.42

# RESISTOR ARRAY
# Pieces sit at the least poly space (Gat.b), so implants, EXTBlock and SalBlock merge across
# the array. The order is ABBA five times: every four pieces share one centroid.
PITCH = 0.68
BODY = 44.0
HEAD = 0.43
LEGS = "ABBA" * 5
PAD_BOTTOM = -0.28
PAD_TOP = BODY + 0.28

# DEVICE ROWS
RIGHT = 17.0                                     # left edge of the transistor block
NMOS_TOP = 5.4
PMOS_BOTTOM = 16.8
TRACK_TOP = PMOS_BOTTOM - 1.6
TRACK_PITCH = 0.6
TRACKS = ["vpb", "ta", "t3", None, "sense", None, "vref", "ci", "dd", "da", "db", "nl", "vcmfb", "sl"]
GAP = 0.8                                        # Activ to Activ between devices of a row


def via(cell, level, x, y, along_y=True):
    """One cut with 0.005 to 0.01 um of metal on two sides and 0.05 um endcaps on the others."""
    lower, cut, upper = LEVELS[level - 1]
    h = CUT / 2
    rect(cell, cut, x - h, y - h, x + h, y + h)
    for metal, side in ((lower, 0.01), (upper, 0.005)):
        if along_y:
            rect(cell, metal, x - h - side, y - h - 0.05, x + h + side, y + h + 0.05)
        else:
            rect(cell, metal, x - h - 0.05, y - h - side, x + h + 0.05, y + h + side)


def stack(cell, x, y, bottom, top, along_y=True):
    """Stacked vias; every metal gets a pad of the least area (M1.d, M2.d to M4.d)."""
    for level in range(bottom, top):
        via(cell, level, x, y, along_y)
    metals = [LEVELS[0][0]] + [upper for _, _, upper in LEVELS]
    for metal in metals[bottom - 1:top]:
        if along_y:
            rect(cell, metal, x - 0.105, y - 0.36, x + 0.105, y + 0.36)
        else:
            rect(cell, metal, x - 0.36, y - 0.105, x + 0.36, y + 0.105)


def line(cell, metal, x0, y0, x1, y1, width=0.2):
    kit.wire(cell, metal, [(x0, y0), (x1, y1)], width)


def contact(cell, x, y):
    rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# RESISTOR ARRAY
def resistors(top, piece):
    """Twenty rhigh pieces joined in series, leg A from xp and leg B from xn, both ending on sense.

    Joins between neighbours are Metal1 bridges, longer ones Metal2 over them. Returns the
    centre x of each piece and, for each leg, the centre x of its first and last piece.
    """
    centres = [i * PITCH + 0.25 for i in range(len(LEGS))]
    for i in range(len(LEGS)):
        kit.place(top, piece, i * PITCH, 0)
    positions = {leg: [i for i, name in enumerate(LEGS) if name == leg] for leg in "AB"}

    for leg in "AB":
        order = positions[leg]
        for k in range(len(order) - 1):
            a, b = order[k], order[k + 1]
            y = PAD_TOP if k % 2 == 0 else PAD_BOTTOM
            if b - a == 1:
                rect(top, METAL1, centres[a], y - 0.13, centres[b], y + 0.13)
            else:
                via(top, 1, centres[a], y, along_y=False)
                via(top, 1, centres[b], y, along_y=False)
                rect(top, METAL2, centres[a] - 0.15, y - 0.13, centres[b] + 0.15, y + 0.13)
    ends = {leg: (centres[positions[leg][0]], centres[positions[leg][-1]]) for leg in "AB"}
    return centres, ends


# MOS DEVICES
def mos(top, device, x, y, length, width, nets, channel_up):
    """Place one single-finger MOS and draw its poly contact and terminal pads.

    nets is (left strip, gate, right strip). Returns {net: [(x, y)]} of the points where a
    stub can start, and the strips that go to a rail as (x, net).
    """
    kit.place(top, device, x, y)
    left, gate, right = nets
    strips = {"left": x + 0.15, "right": x + length + 0.53}
    gate_x = x + 0.34 + length / 2
    sign = 1 if channel_up else -1
    edge = y + width if channel_up else y
    poly_half = max(length, 0.3) / 2

    # poly contact beyond the channel-side gate end
    near, far = edge + sign * 0.18, edge + sign * 0.64
    rect(top, GATPOLY, gate_x - poly_half, near, gate_x + poly_half, far)
    contact(top, gate_x, edge + sign * 0.49)
    pad_far = edge + sign * 1.0
    rect(top, METAL1, gate_x - 0.15, edge + sign * 0.34, gate_x + 0.15, pad_far)
    gate_point = (gate_x, edge + sign * 0.85)

    points, rails = {}, []
    for side, net in (("left", left), ("right", right)):
        sx = strips[side]
        if net in ("vdd", "vss"):
            rails.append((sx, net))
        elif net == gate:
            # diode: join the strip to the gate pad on Metal1
            rect(top, METAL1, sx - 0.08, edge, sx + 0.08, edge + sign * 0.64)
            rect(top, METAL1, min(sx, gate_x) - 0.08, edge + sign * 0.34,
                 max(sx, gate_x) + 0.08, edge + sign * 0.64)
        else:
            inner = edge - sign * 0.145
            rect(top, METAL1, sx - 0.105, inner - 0.145, sx + 0.105, inner + 0.145)
            points.setdefault(net, []).append((sx, inner))
    points.setdefault(gate, []).append(gate_point)
    return points, rails


def row(top, cells, specs, x0, channel_up):
    """Place a row of devices left to right; specs are (name, length, width, nets)."""
    x = x0
    points, rails, spans = {}, [], []
    for name, length, width, nets in specs:
        y = NMOS_TOP - width if channel_up else PMOS_BOTTOM
        found, strip_rails = mos(top, cells[name], x, y, length, width, nets, channel_up)
        for net, where in found.items():
            points.setdefault(net, []).extend(where)
        rails += [(sx, net, y, y + width) for sx, net in strip_rails]
        spans.append((x, x + length + 0.68))
        x += length + 0.68 + GAP
    return points, rails, spans


def track_y(net):
    return TRACK_TOP - TRACKS.index(net) * TRACK_PITCH


def stubs(top, points, channel_up):
    """Stubs from each terminal to its net's Metal3 track: Metal2 from the PMOS row above the
    channel, Metal4 from the NMOS row below it, so stubs of the two rows never meet."""
    reach = {}
    for net, where in points.items():
        ty = track_y(net)
        for x, y in where:
            if channel_up:
                stack(top, x, y, 1, 4)
                line(top, METAL4, x, y, x, ty)
                via(top, 3, x, ty)
            else:
                via(top, 1, x, y)
                line(top, METAL2, x, y, x, ty)
                via(top, 2, x, ty)
            reach.setdefault(net, []).append(x)
    return reach


def tracks(top, reach):
    for net, xs in reach.items():
        ty = track_y(net)
        line(top, METAL3, min(xs) - 0.25, ty, max(xs) + 0.25, ty, width=0.3)


def tap_strip(top, x0, x1, y, p_type):
    """A row of diffusion with contacts under a Metal1 rail."""
    rect(top, ACTIV, x0, y - 0.18, x1, y + 0.18)
    if p_type:
        rect(top, PSD, x0 - 0.18, y - 0.36, x1 + 0.18, y + 0.36)
    n = int((x1 - x0 - 0.3) / 0.36)
    for i in range(n + 1):
        contact(top, x0 + 0.15 + i * 0.36, y)


# CAPACITORS
def top_plate_via(top, x, y):
    """TopMetal1 down to an island of Metal5 through one TopVia1."""
    h = TOPCUT / 2
    rect(top, TOPVIA1, x - h, y - h, x + h, y + h)
    rect(top, METAL5, x - h - 0.1, y - h - 0.1, x + h + 0.1, y + h + 0.1)
    rect(top, TOPMETAL1, x - 0.82, y - 0.82, x + 0.82, y + 0.82)


# WELLS
def wells(top, taps):
    """The drawn wells, named by the tap point of each net."""
    try:
        return kit.wells(top, {net: [point] for net, point in taps.items()})
    except ValueError as error:
        raise SystemExit(str(error)) from error


def main():
    specs = {
        "rhigh_piece": ("rhigh", {"w": "0.5u", "l": "44u"}),
        "hvp_3u2_l1": ("pmosHV", {"w": "3.2u", "l": "1u", "ng": 1}),
        "hvp_2u_l045": ("pmosHV", {"w": "2u", "l": "0.45u", "ng": 1}),
        "hvp_0u64_l1": ("pmosHV", {"w": "0.64u", "l": "1u", "ng": 1}),
        "hvp_0u5_l4": ("pmosHV", {"w": "0.5u", "l": "4u", "ng": 1}),
        "lvp_4u_l018": ("pmos", {"w": "4u", "l": "0.18u", "ng": 1}),
        "hvn_1u_l1": ("nmosHV", {"w": "1u", "l": "1u", "ng": 1}),
        "hvn_4u_l1": ("nmosHV", {"w": "4u", "l": "1u", "ng": 1}),
        "hvn_0u5_l2": ("nmosHV", {"w": "0.5u", "l": "2u", "ng": 1}),
        "hvn_3u_l1": ("nmosHV", {"w": "3u", "l": "1u", "ng": 1}),
        "hvn_4u_l2": ("nmosHV", {"w": "4u", "l": "2u", "ng": 1}),
        "cmim_bypass": ("cmim", {"w": "3.5u", "l": "3.5u"}),
        "cmim_12u": ("cmim", {"w": "12u", "l": "12u"}),
    }
    cells = kit.device_cells("gm_cmfb", specs)
    top = gdstk.Cell("gm_cmfb")

    # SENSE RESISTORS AND THEIR WELL
    # The well is tied to ta, the tail of the fast pair, which follows sense at half its swing
    # from a low impedance. Its junction then stays off sense, and the pieces' own capacitance
    # to the well is half bootstrapped.
    # The deck sets no NWell enclosure of a resistor, so the well edge sits on the poly. It
    # covers the heads as well, because the model counts them in the body area.
    centres, ends = resistors(top, cells["rhigh_piece"])
    array_right = centres[-1] + 0.25
    rect(top, NWELL, 0, -HEAD, array_right, BODY + HEAD)
    well_tap = (array_right - 0.82, -1.1)
    rect(top, ACTIV, well_tap[0] - 0.4, -1.28, well_tap[0] + 0.4, -0.92)
    contact(top, well_tap[0] - 0.18, -1.1)
    contact(top, well_tap[0] + 0.18, -1.1)
    rect(top, NWELL, well_tap[0] - 0.64, -1.52, well_tap[0] + 0.64, -HEAD)
    rect(top, METAL1, well_tap[0] - 0.4, -1.28, well_tap[0] + 0.4, -0.92)

    # leg ends: A1 and B1 take xp and xn, A10 and B10 meet on sense at the bottom
    (xp_x, a_end), (xn_x, b_end) = ends["A"], ends["B"]
    sense_x = 13.9
    rect(top, METAL1, min(a_end, b_end), PAD_BOTTOM - 0.13, sense_x + 0.2, PAD_BOTTOM + 0.13)

    # TRANSISTOR ROWS
    pmos_specs = [
        ("hvp_2u_l045", 0.45, 2.0, ("ta", "sense", "da")),   # XMA1
        ("hvp_2u_l045", 0.45, 2.0, ("ta", "vref", "db")),    # XMB1
        ("hvp_2u_l045", 0.45, 2.0, ("ta", "vref", "db")),    # XMB2
        ("hvp_2u_l045", 0.45, 2.0, ("ta", "sense", "da")),   # XMA2
        ("hvp_0u5_l4", 4.0, 0.5, ("t3", "sense", "ci")),     # XMC
        ("hvp_0u5_l4", 4.0, 0.5, ("t3", "vref", "dd")),      # XMD
        ("hvp_0u64_l1", 1.0, 0.64, ("vdd", "vpb", "t3")),    # XT3
        ("hvp_3u2_l1", 1.0, 3.2, ("vdd", "vpb", "ta")),      # XT1 a
        ("hvp_3u2_l1", 1.0, 3.2, ("vdd", "vpb", "ta")),      # XT1 b
        ("hvp_0u64_l1", 1.0, 0.64, ("vdd", "vpb", "nl")),    # XT4
    ]
    nmos_specs = [
        ("hvn_1u_l1", 1.0, 1.0, ("vss", "da", "da")),        # XNA
        ("hvn_1u_l1", 1.0, 1.0, ("vss", "db", "db")),        # XNB
        ("hvn_4u_l1", 1.0, 4.0, ("vss", "da", "vcmfb")),     # XNO
        ("hvn_0u5_l2", 2.0, 0.5, ("vss", "dd", "dd")),       # XND
        ("hvn_0u5_l2", 2.0, 0.5, ("vss", "dd", "ci")),       # XNC
        ("hvn_3u_l1", 1.0, 3.0, ("sl", "ci", "vcmfb")),      # XNS a
        ("hvn_3u_l1", 1.0, 3.0, ("sl", "ci", "vcmfb")),      # XNS b
        ("hvn_0u5_l2", 2.0, 0.5, ("vss", "nl", "nl")),       # XNL0
        ("hvn_4u_l2", 2.0, 4.0, ("vss", "nl", "sl")),        # XNL 1 of 4
        ("hvn_4u_l2", 2.0, 4.0, ("vss", "nl", "sl")),
        ("hvn_4u_l2", 2.0, 4.0, ("vss", "nl", "sl")),
        ("hvn_4u_l2", 2.0, 4.0, ("vss", "nl", "sl")),
    ]
    p_points, p_rails, p_spans = row(top, cells, pmos_specs, RIGHT, channel_up=False)
    n_points, n_rails, n_spans = row(top, cells, nmos_specs, RIGHT, channel_up=True)

    # the lv output diode sits apart from the thick-oxide devices
    xpo_x = p_spans[-1][1] + 2.0
    po_points, po_rails = mos(top, cells["lvp_4u_l018"], xpo_x, PMOS_BOTTOM, 0.18, 4.0,
                              ("vdd", "vcmfb", "vcmfb"), channel_up=False)
    for net, where in po_points.items():
        p_points.setdefault(net, []).extend(where)
    p_rails += [(sx, net, PMOS_BOTTOM, PMOS_BOTTOM + 4.0) for sx, net in po_rails]

    reach = stubs(top, p_points, channel_up=False)
    for net, xs in stubs(top, n_points, channel_up=True).items():
        reach.setdefault(net, []).extend(xs)

    # RAILS AND TIES
    block_right = max(n_spans[-1][1], xpo_x + 0.86) + 1.0
    vdd_y = PMOS_BOTTOM + 4.0 + 0.9
    vss_y = NMOS_TOP - 4.0 - 1.2
    rect(top, METAL1, RIGHT - 1.0, vdd_y - 0.3, block_right + 3.0, vdd_y + 0.3)
    rect(top, METAL1, RIGHT - 2.3, vss_y - 0.3, block_right + 3.0, vss_y + 0.3)
    for sx, net, y0, y1 in p_rails:
        rect(top, METAL1, sx - 0.08, y1, sx + 0.08, vdd_y)
    for sx, net, y0, y1 in n_rails:
        rect(top, METAL1, sx - 0.08, vss_y, sx + 0.08, y0)
    tap_strip(top, RIGHT - 0.6, block_right - 0.2, vdd_y, p_type=False)
    tap_strip(top, RIGHT - 0.6, block_right + 2.0, vss_y, p_type=True)
    rect(top, NWELL, RIGHT - 1.2, PMOS_BOTTOM - 1.2, block_right + 0.4, vdd_y + 0.6)
    hv_right = p_spans[-1][1] + 0.62
    rect(top, THICKOX, RIGHT - 0.62, PMOS_BOTTOM - 1.1, hv_right, PMOS_BOTTOM + 4.0 + 0.3)
    rect(top, THICKOX, RIGHT - 0.62, vss_y + 0.6, n_spans[-1][1] + 0.62, NMOS_TOP + 1.1)

    # SENSE AND TA TO THEIR TRACKS
    riser = 14.3
    via(top, 1, sense_x, PAD_BOTTOM, along_y=False)
    line(top, METAL2, sense_x, PAD_BOTTOM, riser, PAD_BOTTOM)
    line(top, METAL2, riser, PAD_BOTTOM, riser, track_y("sense"))
    via(top, 2, riser, track_y("sense"))
    reach["sense"].append(riser)
    stack(top, well_tap[0], well_tap[1], 1, 4)
    ta_x = 14.9
    line(top, METAL4, well_tap[0], well_tap[1], ta_x, well_tap[1])
    line(top, METAL4, ta_x, well_tap[1], ta_x, track_y("ta"))
    via(top, 3, ta_x, track_y("ta"))
    reach["ta"].append(ta_x)

    # BYPASS CAPACITORS BELOW THE ARRAY
    # XCA from xp and XCB from xn, bottom plates on sense
    cap_y = -7.0
    for x in (1.0, 7.6):
        kit.place(top, cells["cmim_bypass"], x, cap_y)
        rect(top, TOPMETAL1, x + 0.68, cap_y - 3.0, x + 2.32, cap_y + 1.0)
        top_plate_via(top, x + 1.5, cap_y - 2.2)
        stack(top, x + 1.5, cap_y - 2.2, 1, 5)
    rect(top, METAL5, 4.5, cap_y + 2.8, 7.1, cap_y + 3.6)
    rect(top, METAL5, 11.1, cap_y + 2.8, sense_x + 0.4, cap_y + 3.6)
    stack(top, sense_x, cap_y + 3.2, 2, 5)
    line(top, METAL2, sense_x, cap_y + 3.2, sense_x, PAD_BOTTOM)

    # xp on Metal2 and xn on Metal3 up to their leg ends
    line(top, METAL2, 2.5, cap_y - 2.2, xp_x, cap_y - 2.2)
    line(top, METAL2, xp_x, cap_y - 2.2, xp_x, PAD_BOTTOM)
    via(top, 1, xp_x, PAD_BOTTOM)
    line(top, METAL3, 9.1, cap_y - 2.2, 9.1, cap_y - 1.2)
    line(top, METAL3, 9.1, cap_y - 1.2, xn_x, cap_y - 1.2)
    line(top, METAL3, xn_x, cap_y - 1.2, xn_x, PAD_BOTTOM - 0.92)
    stack(top, xn_x, PAD_BOTTOM - 0.92, 1, 3)
    rect(top, METAL1, xn_x - 0.1, PAD_BOTTOM - 0.92, xn_x + 0.1, PAD_BOTTOM)

    # INTEGRATING CAPACITOR ABOVE THE BLOCK
    # XCI top plate on ci, bottom plate on vss
    ci_x, ci_y = RIGHT + 2.0, vdd_y + 2.5
    kit.place(top, cells["cmim_12u"], ci_x, ci_y)
    drop_x = block_right + 1.5
    rect(top, TOPMETAL1, ci_x + 10.0, ci_y + 5.0, drop_x + 0.82, ci_y + 6.64)
    top_plate_via(top, drop_x, ci_y + 5.82)
    stack(top, drop_x, ci_y + 5.82, 4, 5)
    line(top, METAL4, drop_x, ci_y + 5.82, drop_x, track_y("ci"))
    via(top, 3, drop_x, track_y("ci"))
    reach["ci"].append(drop_x)
    vss_x = RIGHT - 2.0
    rect(top, METAL5, vss_x - 0.3, ci_y - 0.6, ci_x - 0.3, ci_y + 1.0)
    stack(top, vss_x, ci_y, 1, 5)
    line(top, METAL1, vss_x, ci_y, vss_x, vss_y, width=0.3)

    tracks(top, reach)

    # PORTS
    kit.label(top, METAL2, "xp", xp_x, cap_y - 1.5)
    kit.label(top, METAL3, "xn", xn_x, cap_y)
    kit.label(top, METAL3, "vref", min(reach["vref"]), track_y("vref"))
    kit.label(top, METAL3, "vcmfb", min(reach["vcmfb"]), track_y("vcmfb"))
    kit.label(top, METAL3, "vpb", min(reach["vpb"]), track_y("vpb"))
    kit.label(top, METAL1, "vdd", RIGHT, vdd_y)
    kit.label(top, METAL1, "vss", RIGHT, vss_y)

    kit.write(top)
    misses = kit.check_rules(top)

    taps = {"ta": well_tap, "vdd": (RIGHT, vdd_y)}
    found = wells(top, taps)
    kit.write_wells("gm_cmfb", found)
    for well in found:
        print(f"gm_cmfb: n-well on {well['net']}: {well['area_um2']} um2, {well['perimeter_um']} um")
    x0, y0 = top.bounding_box()[0]
    x1, y1 = top.bounding_box()[1]
    print(f"gm_cmfb: {x1 - x0:.2f} x {y1 - y0:.2f} um")
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
