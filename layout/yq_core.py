"""Layout of yq_core on sky130A, drawn with klayout.db from the placement tables below."""

import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "yq_core.gds")

# PLACEMENT
# One entry is one finger. A device listed n times is drawn as n fingers of W/n. A group is
# written once and drawn mirrored (ABCD DCBA), so every device of it shares one centroid, and
# a dummy of the group's first size closes each end.
NMOS_ROW = [
    ("group", "a.XQR1 b.XQR1 a.XRR1 b.XRR1 a.XQY b.XQY a.XRY b.XRY"),
    ("group", "a.XQO2 b.XQO2 a.XRO2 b.XRO2 a.XQO1a b.XQO1a a.XRO1a b.XRO1a "
              "a.XQO1b b.XQO1b a.XRO1b b.XRO1b"),
    ("group", "a.XQF1 b.XQF1 a.XRF1 b.XRF1 a.XQF2 b.XQF2 a.XRF2 b.XRF2"),
    ("group", "a.XSR b.XSR a.XRSR b.XRSR a.XSK b.XSK a.XRSK b.XRSK"),
    ("group", "XNB XNP XS2a XS2b XNCP XQB2"),
    ("group", "a.XST b.XST a.XRST b.XRST"),
    ("group", "a.XQS b.XQS a.XRQS b.XRQS"),
    ("group", "XNT XT1 XT2"),
    ("plain", "XNTC XT1C XT2C XNBC XNPC XS2aC XS2bC XNRA XNRB XHA XHB XQP XQD XNCN"),
    ("plain", "XLA1 XLA2 XDRB3 XDCA2 XDCA3 XDCB1 XBPN XBPN"),
]
PMOS_ROW = [
    ("group", "a.XMPT b.XMPT a.XRMT b.XRMT a.XRMD b.XRMD XPRA XPRB XP2a XP2b XPB XQB1"),
    ("group", "a.XPK b.XPK a.XRPK b.XRPK"),
    ("group", "a.XPX b.XPX XA1 XB1 XA2 XB3 XA3"),
    ("group", "a.XRXa b.XRXa a.XRXb b.XRXb a.XRGa b.XRGa a.XRGb b.XRGb"),
    ("plain", "a.XMPTC b.XMPTC a.XRMTC b.XRMTC a.XRMDC b.XRMDC XPRAC XPRBC XP2aC XP2bC XPBC XQB1C"),
    ("plain", "a.XPKC b.XPKC a.XRPKC b.XRPKC a.XPXC b.XPXC XA1C XB1C XA2C XB3C XA3C"),
    ("plain", "a.XRXCa b.XRXCa a.XRXCb b.XRXCb a.XRGCa b.XRGCa a.XRGCb b.XRGCb"),
    ("plain", "XPCP XPCN XDRB1 XDRB2 XDRA1 XDCA1 XBPP XBPP"),
]

# MIM row, left to right: A and B are the units of cells a and b, K the kick pair, D a dummy.
# A sits at 1, 5, 6 and B at 2, 3, 7, so both share the centroid of K.
MIM_ROW = "D A B B K A A B D"
MIM_UNITS = {"A": ["a.XC1", "a.XC2", "a.XC3"], "B": ["b.XC1", "b.XC2", "b.XC3"]}
KICK = ("XCK", "XCKD")

# The state nodes and the nets that rise from the MIM row take the lowest tracks, with VSS
# between the two state nodes.
LOW_TRACKS = ["VCA", "VSS", "VCB", "HOLD"]
PORT_LABELS = ["IB", "VK", "VKR", "HOLD", "XA", "XB"]

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "capm": (89, 44),
    "m1.label": (68, 5), "m1.pin": (68, 16), "m3.label": (70, 5), "m3.pin": (70, 16),
}

# RULES IN USE (um)
CONTACT_TO_GATE = 0.46      # wide enough for 0.7 um pitch of the m3 and m4 stacks
CONTACT_TO_EDGE = 0.145
FINGER_GAP = 0.42
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.7
M4_WIDTH = 0.34
MIM_SIDE = 15.8
MIM_PITCH = 18.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("yq_core")
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x0, y0, x1, y1):
    top.shapes(layer_index[layer]).insert(
        db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def square(layer, x, y, side):
    rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def wire(layer, x0, y0, x1, y1, width):
    """Straight wire on the centre line from (x0, y0) to (x1, y1)."""
    half = width / 2
    if x0 == x1:
        rect(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    else:
        rect(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)


def stack(x, y, top_layer):
    """Vias from m1 up to top_layer at one point, with their landing pads."""
    square("via1", x, y, 0.15)
    rect("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect("m2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    if top_layer in ("m3", "m4"):
        square("via2", x, y, 0.2)
        rect("m3", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
    if top_layer == "m4":
        square("via3", x, y, 0.2)
        rect("m4", x - 0.17, y - 0.17, x + 0.17, y + 0.17)


# NETLIST
def read_subckt(path):
    text = open(path).read().replace("\n+", " ")
    devices, ports = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
            continue
        if not words[0].upper().startswith(("X", "C")):
            continue
        words = line.split("$")[0].split()
        params = dict(word.lower().split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        devices.append((words[0], nodes[:-1], nodes[-1], params))
    return ports, devices


def flat_devices():
    core_ports, core = read_subckt(os.path.join(ROOT, "cells", "yq_core.spice"))
    cell_ports, cell = read_subckt(os.path.join(ROOT, "cells", "yq_core_cell.spice"))
    devices = {}
    for name, nodes, model, params in core:
        if model == "yq_core_cell":
            prefix = name[1:].lower() + "."
            mapping = dict(zip(cell_ports, nodes))
            for inner, inner_nodes, inner_model, inner_params in cell:
                local = [mapping.get(node, prefix + node) for node in inner_nodes]
                devices[prefix + inner] = (local, inner_model, inner_params)
        elif model.startswith("sky130_fd_pr__"):
            devices[name] = (nodes, model, params)
        else:
            sys.exit(f"yq_core.py: {name} is no kit device; LVS takes no ideal element")
    return core_ports, devices


PORTS, DEVICES = flat_devices()


# MOS
def mos(x, kind, width, length, drain, gate, source, dummy=False):
    """One finger with its source at the left, drain at the right and gate contact toward the
    channel. Returns its terminals as (x, y, net) for the drops and its right edge."""
    flip = -1 if kind == "p" else 1
    base = PMOS_Y if kind == "p" else 0.0
    rail = "VDD" if kind == "p" else "VSS"
    rail_y = VDD_RAIL_Y if kind == "p" else VSS_RAIL_Y

    def y(local):
        return base + flip * local

    gate_x0 = x + CONTACT_TO_GATE + CONTACT_TO_EDGE
    gate_x1 = gate_x0 + length
    gate_xc = (gate_x0 + gate_x1) / 2
    right = gate_x1 + CONTACT_TO_GATE + CONTACT_TO_EDGE
    rect("diff", x, y(0), right, y(width))
    implant = "psdm" if kind == "p" else "nsdm"
    rect(implant, x - 0.125, y(-0.3), right + 0.125, y(width + 0.125))

    # gate and its contact
    pad = max(length, 0.4)
    rect("poly", gate_x0, y(-0.15), gate_x1, y(width + 0.3))
    rect("poly", gate_xc - pad / 2, y(width + 0.3), gate_xc + pad / 2, y(width + 0.63))
    rect("licon", gate_xc - 0.085, y(width + 0.38), gate_xc + 0.085, y(width + 0.55))
    rect("npc", gate_xc - 0.2, y(width + 0.26), gate_xc + 0.2, y(width + 0.67))
    rect("li", gate_xc - 0.165, y(width + 0.38), gate_xc + 0.165, y(width + 0.55))
    rect("mcon", gate_xc - 0.085, y(width + 0.38), gate_xc + 0.085, y(width + 0.55))
    rect("m1", gate_xc - 0.145, y(width + 0.29), gate_xc + 0.145, y(width + 0.64))
    gate_y = y(width + 0.465)

    # source and drain columns
    count = max(1, int((width - 0.24 - 0.17) / 0.34 + 1e-9) + 1)
    start = (width - (2 * count - 1) * 0.17) / 2
    mcon_count = max(1, int(((2 * count - 1) * 0.17 - 0.17) / 0.36 + 1e-9) + 1)
    mcon_start = (width - ((mcon_count - 1) * 0.36 + 0.17)) / 2
    terminals = []
    for column_x, net in ((x + CONTACT_TO_EDGE, source), (right - CONTACT_TO_EDGE, drain)):
        for index in range(count):
            low = start + index * 0.34
            rect("licon", column_x - 0.085, y(low), column_x + 0.085, y(low + 0.17))
        rect("li", column_x - 0.085, y(start - 0.08), column_x + 0.085,
             y(start + (2 * count - 1) * 0.17 + 0.08))
        for index in range(mcon_count):
            low = mcon_start + index * 0.36
            rect("mcon", column_x - 0.085, y(low), column_x + 0.085, y(low + 0.17))
        strip_top = max(width, 0.5)
        strip_bottom = min(0.0, width - 0.5)
        rect("m1", column_x - 0.13, y(strip_bottom), column_x + 0.13, y(strip_top))
        if net == rail or dummy:
            rect("m1", column_x - 0.13, y(0), column_x + 0.13, rail_y)
        else:
            terminals.append((column_x, y(strip_top - 0.16), net))
    if dummy:
        source_x = x + CONTACT_TO_EDGE
        rect("m1", source_x - 0.13, y(0), source_x + 0.13, y(width + 0.64))
        rect("m1", source_x - 0.13, y(width + 0.29), gate_xc + 0.145, y(width + 0.64))
    else:
        terminals.append((gate_xc, gate_y, gate))
    return terminals, right


def place_row(kind, entries):
    """Expands the groups into fingers, draws them and returns every terminal and the row's end."""
    fingers = []
    for style, names in entries:
        names = names.split()
        if style == "group":
            fingers += [("dummy", names[0])] + names + names[::-1] + [("dummy", names[0])]
        else:
            fingers += names
    counts = {}
    for finger in fingers:
        if isinstance(finger, str):
            counts[finger] = counts.get(finger, 0) + 1
    terminals, x = [], 0.0
    for finger in fingers:
        name = finger[1] if isinstance(finger, tuple) else finger
        nodes, model, params = DEVICES[name]
        assert ("pfet" if kind == "p" else "nfet") in model, f"{name} is in the wrong row"
        width = float(params["w"]) / counts[name]
        length = float(params["l"])
        if isinstance(finger, tuple):
            found, right = mos(x, kind, width, length, None, None, None, dummy=True)
        else:
            drain, gate, source, body = nodes
            assert body == ("VDD" if kind == "p" else "VSS"), f"{name}: body on {body}"
            found, right = mos(x, kind, width, length, drain, gate, source)
            DRAWN.add(name)
        terminals += found
        x = right + FINGER_GAP
    return terminals, x - FINGER_GAP


# TRACKS
# One m3 track a net across the channel; NMOS drops rise to it on m2 and PMOS drops fall to it
# on m4, so a drop never crosses another drop.
def track_order():
    share = {}
    for name, (nodes, model, _) in DEVICES.items():
        if "fet" not in model:
            continue
        for net in nodes[:3]:
            low, high = share.get(net, (0, 0))
            share[net] = (low + ("nfet" in model), high + ("pfet" in model))
    others = [net for net in share if net not in LOW_TRACKS + ["VDD"]]
    others.sort(key=lambda net: share[net][1] / sum(share[net]))
    return LOW_TRACKS + others + ["VDD"]


TRACKS = track_order()
DRAWN = set()
fets = [value for value in DEVICES.values() if "fet" in value[1]]
widest_n = max(float(params["w"]) for _, model, params in fets if "nfet" in model)
widest_p = max(float(params["w"]) for _, model, params in fets if "pfet" in model)
VSS_RAIL_Y = -0.8
CHANNEL_Y = widest_n + 1.8
track_y = {net: CHANNEL_Y + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
channel_top = CHANNEL_Y + (len(TRACKS) - 1) * TRACK_PITCH
PMOS_Y = channel_top + 1.5 + widest_p + 0.8
VDD_RAIL_Y = PMOS_Y + 0.8

# ROWS
n_terminals, n_end = place_row("n", NMOS_ROW)
p_terminals, p_end = place_row("p", PMOS_ROW)
row_end = max(n_end, p_end)
missing = [name for name, value in DEVICES.items() if "fet" in value[1] and name not in DRAWN]
assert not missing, f"not placed: {missing}"

rect("nsdm", -0.125, -0.3, n_end + 0.125, widest_n + 0.125)
rect("psdm", -0.125, PMOS_Y + 0.3, p_end + 0.125, PMOS_Y - widest_p - 0.125)
rect("nwell", -1.0, PMOS_Y - widest_p - 1.2, row_end + 3.0, PMOS_Y + 1.5)

# taps and rails
for implant, tap_y, rail_y, name in (("psdm", -0.8, VSS_RAIL_Y, "VSS"),
                                      ("nsdm", PMOS_Y + 0.8, VDD_RAIL_Y, "VDD")):
    rect("tap", -0.5, tap_y - 0.2, row_end + 2.5, tap_y + 0.2)
    rect(implant, -0.625, tap_y - 0.45, row_end + 2.625, tap_y + 0.5 if name == "VSS" else tap_y + 0.45)
    rect("li", -0.5, tap_y - 0.085, row_end + 2.5, tap_y + 0.085)
    x = -0.25
    while x < row_end + 2.2:
        square("licon", x, tap_y, 0.17)
        square("mcon", x, tap_y, 0.17)
        x += 0.5
    rect("m1", -0.5, rail_y - 0.3, row_end + 2.5, rail_y + 0.3)
    top.shapes(layer_index["m1.label"]).insert(db.Text(name, nm(0.5), nm(rail_y)))
    rect("m1.pin", 0.2, rail_y - 0.3, 0.8, rail_y + 0.3)

# drops
track_span = {net: [] for net in TRACKS}
for x, y, net in n_terminals:
    stack(x, y, "m2")
    wire("m2", x, y, x, track_y[net], 0.26)
    square("via2", x, track_y[net], 0.2)
    rect("m2", x - 0.14, track_y[net] - 0.185, x + 0.14, track_y[net] + 0.185)
    track_span[net].append(x)
for x, y, net in p_terminals:
    stack(x, y, "m4")
    wire("m4", x, y, x, track_y[net], M4_WIDTH)
    square("via3", x, track_y[net], 0.2)
    track_span[net].append(x)

# rails to their tracks, past the rows
for x, rail_y, net in ((row_end + 1.0, VSS_RAIL_Y, "VSS"), (row_end + 2.0, VDD_RAIL_Y, "VDD")):
    stack(x, rail_y, "m2")
    wire("m2", x, rail_y, x, track_y[net], 0.26)
    square("via2", x, track_y[net], 0.2)
    rect("m2", x - 0.14, track_y[net] - 0.185, x + 0.14, track_y[net] + 0.185)
    track_span[net].append(x)


# MIM ROW
# Unit plates over one VSS bottom plate on m3; the kick pair sits on islands of its own. Units of
# cell a reach line A below the row and units of cell b line B above it, both on m4.
MIM_TOP = -4.0
MIM_BOTTOM = MIM_TOP - MIM_SIDE
LINE_B = -2.5
LINE_A = MIM_BOTTOM - 1.7
RISER_A = -4.0
RISER_B = -2.5


def mim_unit(x0, net):
    """A 15.8 um unit in the slot at x0, its top plate reaching line A, line B or VSS."""
    capm_x0, capm_x1 = x0 + 1.1, x0 + 1.1 + MIM_SIDE
    rect("capm", capm_x0, MIM_BOTTOM, capm_x1, MIM_TOP)
    rect("m4", capm_x0 + 0.2, MIM_BOTTOM + 0.2, capm_x1 - 0.2, MIM_TOP - 0.2)
    for column in range(15):
        for row in range(15):
            square("via3", capm_x0 + 0.9 + column, MIM_BOTTOM + 0.9 + row, 0.2)
    centre = x0 + MIM_PITCH / 2
    if net == "A":
        wire("m4", centre, MIM_BOTTOM + 0.2, centre, LINE_A, 0.8)
    elif net == "B":
        wire("m4", centre, MIM_TOP - 0.2, centre, LINE_B, 0.8)
    else:
        outside = capm_x0 - 0.3 if x0 < MIM_PITCH else capm_x1 + 0.3
        inner = capm_x0 + 1 if x0 < MIM_PITCH else capm_x1 - 1
        wire("m4", outside, MIM_TOP - 2.0, inner, MIM_TOP - 2.0, 0.6)
        square("via3", outside, MIM_TOP - 2.0, 0.2)


def kick_pair(x0):
    """XCK (HOLD over VCA) and XCKD (VSS over VCB), turned 180 degrees from each other."""
    hold_x, load_x = x0 + 6.5, x0 + 11.5
    middle = (MIM_TOP + MIM_BOTTOM) / 2
    # XCK
    rect("capm", hold_x - 0.5, middle - 0.5, hold_x + 0.5, middle + 0.5)
    rect("m3", hold_x - 1.0, middle - 2.5, hold_x + 1.0, middle + 0.9)
    square("via3", hold_x, middle, 0.2)
    square("via3", hold_x, middle - 2.0, 0.2)
    wire("m4", hold_x, middle - 2.0, hold_x, LINE_A, M4_WIDTH)
    wire("m4", hold_x, middle, hold_x, LINE_B - 1.0, M4_WIDTH)
    square("via3", hold_x, LINE_B - 1.0, 0.2)
    wire("m3", hold_x, LINE_B - 1.0, hold_x, VSS_RAIL_Y - 0.7, 0.4)
    square("via3", hold_x, VSS_RAIL_Y - 0.7, 0.2)
    rect("m4", hold_x - 0.17, VSS_RAIL_Y - 0.87, hold_x + 0.17, VSS_RAIL_Y - 0.53)
    # XCKD
    rect("capm", load_x - 0.5, middle - 0.5, load_x + 0.5, middle + 0.5)
    rect("m3", load_x - 1.0, middle - 0.9, load_x + 1.0, middle + 2.5)
    square("via3", load_x, middle, 0.2)
    square("via3", load_x, middle + 2.0, 0.2)
    wire("m4", load_x, middle + 2.0, load_x, LINE_B, M4_WIDTH)
    plate_x = x0 + MIM_PITCH + 0.6
    wire("m4", load_x, middle, plate_x, middle, M4_WIDTH)
    square("via3", plate_x, middle, 0.2)
    return hold_x, VSS_RAIL_Y - 0.7


slots = MIM_ROW.split()
assert sorted(slots.count(letter) for letter in "AB") == [len(MIM_UNITS["A"])] * 2
assert [DEVICES[name][0] for name in MIM_UNITS["A"]] == [["VCA", "VSS"]] * 3
assert [DEVICES[name][0] for name in MIM_UNITS["B"]] == [["VCB", "VSS"]] * 3
assert DEVICES[KICK[0]][0] == ["HOLD", "VCA"] and DEVICES[KICK[1]][0] == ["VSS", "VCB"]
kick_slot = slots.index("K")
plate_runs = [(0, kick_slot), (kick_slot + 1, len(slots))]
for first, last in plate_runs:
    if last > first:
        rect("m3", first * MIM_PITCH + 0.3, MIM_BOTTOM - 0.5,
             last * MIM_PITCH - (0.5 if last == kick_slot else 0.3), MIM_TOP + 0.5)
for index, letter in enumerate(slots):
    x0 = index * MIM_PITCH
    if letter == "K":
        hold_x, hold_y = kick_pair(x0)
        continue
    mim_unit(x0, letter)
    # bottom plate up to the VSS rail
    strap_x = x0 + MIM_PITCH / 2 + 3.0
    wire("m3", strap_x, MIM_TOP + 0.5, strap_x, VSS_RAIL_Y, 0.6)
    stack(strap_x, VSS_RAIL_Y, "m3")

a_slots = [index for index, letter in enumerate(slots) if letter in "A"]
b_slots = [index for index, letter in enumerate(slots) if letter in "B"]
wire("m4", RISER_A, LINE_A, max(a_slots) * MIM_PITCH + MIM_PITCH / 2, LINE_A, 0.8)
wire("m4", RISER_B, LINE_B, max(b_slots) * MIM_PITCH + MIM_PITCH / 2, LINE_B, 0.8)

# risers to the channel
for x, y, net in ((RISER_A, LINE_A, "VCA"), (RISER_B, LINE_B, "VCB"), (hold_x, hold_y, "HOLD")):
    wire("m4", x, y, x, track_y[net], M4_WIDTH if net == "HOLD" else 0.8)
    square("via3", x, track_y[net], 0.2)
    track_span[net].append(x)
    for px, py, pnet in p_terminals:
        assert pnet == net or abs(px - x) > 0.8 or track_y[pnet] > track_y[net], \
            f"riser of {net} meets the drop of {pnet} at x = {px}"

# tracks and port labels
for net in TRACKS:
    if not track_span[net]:
        continue
    x0, x1 = min(track_span[net]) - 0.4, max(track_span[net]) + 0.4
    rect("m3", x0, track_y[net] - TRACK_WIDTH / 2, x1, track_y[net] + TRACK_WIDTH / 2)
    if net in PORT_LABELS:
        top.shapes(layer_index["m3.label"]).insert(db.Text(net, nm(x0 + 0.2), nm(track_y[net])))
        rect("m3.pin", x0, track_y[net] - TRACK_WIDTH / 2, x0 + 0.4, track_y[net] + TRACK_WIDTH / 2)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"yq_core.py: {len(DRAWN)} devices, {len(TRACKS)} tracks, "
      f"{row_end:.1f} x {VDD_RAIL_Y - LINE_A:.1f} um, {OUT}")
