"""Layout of yq_core on sky130A, drawn with klayout.db from the placement tables below."""

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "yq_core.gds")

# PLACEMENT
# The block is folded into two tiers over the MIM row. Each tier holds an NMOS row, a channel of
# tracks and a PMOS row; the upper tier is drawn upside down, so both PMOS rows share one n-well
# and the VDD strip between them. Every net of the loop that is sensitive to load (COMB, DR, DK, SO,
# NT and the replicas) keeps all its devices in one tier.
#
# A unit is one or more fingers side by side, joined by "+"; a leading "-" turns a finger round so
# that its drain is on the left. A device listed n times is drawn as n fingers of W/n. A group is
# drawn as written and then mirrored (ABCD DCBA), so every device of it shares one centroid, and a
# dummy of the first finger's size closes each end. Each mirror device sits beside its cascode.
# Dummies have every terminal on the rail, which LVS drops, so the schematic carries none.
# A "cross" entry keeps a column of both PMOS rows free, through which the nets found in both
# tiers rise on m4; the entries of the same name in the two tiers are drawn at the same x.
TIERS = [
    {   # lower tier: inputs, tau sources and bias
        "nmos": [
            ("plain", "XHA XHB a.XRF1 XNRA XNRB b.XRF1"),
            ("group", "-a.XQY+a.XQR1 -b.XQY+b.XQR1 -a.XRY+a.XRR1 -b.XRY+b.XRR1"),
            ("plain", "a.XQF1 b.XQF1 XDRB3"),
            ("group", "a.XST b.XST a.XRST b.XRST"),
            ("group", "XNB+XNBC XNP+XNPC XNCP"),
            ("plain", "XQB2 XQP XQD XNCN XBPN XBPN"),
        ],
        "pmos": [
            ("plain", "b.XRMD+b.XRMDC XPRB+XPRBC"),
            ("group", "a.XMPT+a.XMPTC b.XMPT+b.XMPTC a.XRMT+a.XRMTC b.XRMT+b.XRMTC"),
            ("plain", "XP2a+XP2aC XDRB2 XP2b+XP2bC XDRB1 XDRA1 a.XRMD+a.XRMDC"),
            ("cross", "middle"),
            ("plain", "XPCP XPB+XPBC XQB1+XQB1C XPRA+XPRAC XPCN XBPP XBPP"),
        ],
    },
    {   # upper tier: output pairs, steering and the combination mirrors
        "nmos": [
            ("group", "XNT+XNTC XT1+XT1C XT2+XT2C"),
            ("plain", "XDCA2 XDCB1 XLA1 XDCA3 XLA2"),
            ("group", "XS2a+XS2aC XS2b+XS2bC"),
            ("group", "-a.XQO1a+a.XQO2 -b.XQO1a+b.XQO2 -a.XRO1a+a.XRO2 -b.XRO1a+b.XRO2 "
                      "-a.XQO1b+-a.XQF2 -b.XQO1b+-b.XQF2 -a.XRO1b+-a.XRF2 -b.XRO1b+-b.XRF2"),
            ("plain", "a.XQS b.XQS a.XRQS b.XRQS"),
            ("group", "-a.XSR+a.XSK -b.XSR+b.XSK -a.XRSR+a.XRSK -b.XRSR+b.XRSK"),
        ],
        "pmos": [
            ("group", "a.XPX+a.XPXC b.XPX+b.XPXC XA1+XA1C XB1+XB1C XA2+XA2C XB3+XB3C XA3+XA3C"),
            ("plain", "a.XRXa+a.XRXCa a.XRXb+a.XRXCb a.XRGa+a.XRGCa a.XRGb+a.XRGCb XDCA1 "
                      "b.XRXa+b.XRXCa b.XRXb+b.XRXCb b.XRGa+b.XRGCa b.XRGb+b.XRGCb"),
            ("cross", "middle"),
            ("group", "a.XPK+a.XPKC b.XPK+b.XPKC a.XRPK+a.XRPKC b.XRPK+b.XRPKC"),
        ],
    },
]

# MIM row, left to right: A and B are the units of cells a and b, K the kick pair, D a dummy with
# both plates on VSS. A sits at 1, 5, 6 and B at 2, 3, 7, so both share the centroid of K.
MIM_ROW = "D A B B K A A B D"
MIM_UNITS = {"A": ["a.XC1", "a.XC2", "a.XC3"], "B": ["b.XC1", "b.XC2", "b.XC3"]}
KICK = ("XCK", "XCKD")

# The state nodes and the nets that rise from the MIM row take the lowest tracks of the lower tier.
# Each state node runs between two grounded shields, so both see the same neighbours and not each
# other. QN, which only a small sink holds, keeps a track of its own away from the signal nets.
LOW_TRACKS = ["SHIELD", "VCA", "SHIELD", "VCB", "SHIELD", "HOLD", "QN"]
SHIELD_X = -7.5

# Ballast plates, in um of length, that even out the loads of the loop's two halves as extracted
# (the cells bench's half_gain and half_lag figures). Each is an m3 plate at the end of the net's
# track in the tier named, past the rows, over an m2 plate on VSS.
BALLAST = {"b.DK": (1, 64.0)}
BALLAST_HEIGHT = 4.0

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
TRACK_GAP_X = 1.2
MIM_TOP = -4.0
MIM_BOTTOM = MIM_TOP - MIM_SIDE
LINE_B = -2.5
LINE_A = MIM_BOTTOM - 1.7
RISER_A = -6.0
RISER_B = -2.5

CROSS_MARGIN = 1.0
CROSS_PITCH = 0.8

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("yq_core")
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x0, y0, x1, y1):
    if DRY:
        return
    if MIRROR is not None:
        y0, y1 = MIRROR - y0, MIRROR - y1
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


def text(layer, name, x, y):
    if MIRROR is not None:
        y = MIRROR - y
    if not DRY:
        top.shapes(layer_index[layer]).insert(db.Text(name, nm(x), nm(y)))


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
DEVICE_NETS = {net for nodes, _, _ in DEVICES.values() for net in nodes}
PORT_LABELS = [port for port in PORTS if port not in ("VDD", "VSS")]


# MOS
def mos(x, kind, width, length, drain, gate, source, dummy=False):
    """One finger with its source at the left, drain at the right and gate contact toward the
    channel. Returns its terminals as (x, y, net) for the drops and its right edge."""
    flip = -1 if kind == "p" else 1
    # Every finger has its channel-side edge on the row's edge, so its drops start at the channel.
    base = PMOS_Y - WIDE["p"] + width if kind == "p" else WIDE["n"] - width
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
    """Expands the units and groups into fingers, draws them and returns every terminal and the
    row's end. Neighbours in a unit whose facing columns share a net are joined on m1, and only
    the first of the two columns keeps its drop."""
    fingers = []
    for style, text in entries:
        if style == "cross":
            fingers.append((None, ("cross", text)))
            continue
        units = [unit.split("+") for unit in text.split()]
        if style == "group":
            units += [[name[1:] if name.startswith("-") else "-" + name for name in unit[::-1]]
                      for unit in units[::-1]]
            dummy = [("dummy", units[0][0].lstrip("-"))]
            units = [dummy] + units + [dummy]
        fingers += [(unit_index, finger) for unit_index, unit in enumerate(units) for finger in unit]
        fingers.append((None, None))
    counts = {}
    for _, finger in fingers:
        if isinstance(finger, str):
            counts[finger.lstrip("-")] = counts.get(finger.lstrip("-"), 0) + 1
    terminals, x, previous = [], 0.0, None
    for unit_index, finger in fingers:
        if finger is None:
            previous = None
            continue
        if finger[0] == "cross":
            x = max(x, CROSS_AT.get(finger[1], 0.0))
            CROSS_FOUND.setdefault(finger[1], []).append(x)
            x += 2 * CROSS_MARGIN + max(len(CROSS_NETS.get(finger[1], [])) - 1, 0) * CROSS_PITCH
            previous = None
            continue
        name = finger[1] if isinstance(finger, tuple) else finger.lstrip("-")
        nodes, model, params = DEVICES[name]
        assert ("pfet" if kind == "p" else "nfet") in model, f"{name} is in the wrong row"
        width = float(params["w"]) / counts[name]
        length = float(params["l"])
        FOUND_WIDE[kind] = max(FOUND_WIDE[kind], width)
        if isinstance(finger, tuple):
            found, right = mos(x, kind, width, length, None, None, None, dummy=True)
            source = drain = None
        else:
            drain, gate, source, body = nodes
            if finger.startswith("-"):
                drain, source = source, drain
            assert body == ("VDD" if kind == "p" else "VSS"), f"{name}: body on {body}"
            found, right = mos(x, kind, width, length, drain, gate, source)
            DRAWN.add(name)
        if previous and previous[0] == unit_index and previous[2] == source and source:
            left_x = x + CONTACT_TO_EDGE
            reach = min(max(width, 0.5), max(previous[3], 0.5))
            edge, flip = (PMOS_Y - WIDE["p"], 1) if kind == "p" else (WIDE["n"], -1)
            rect("m1", previous[1] - 0.13, edge, left_x + 0.13, edge + flip * reach)
            found = [terminal for terminal in found if terminal[0] != left_x]
        terminals += found
        previous = (unit_index, right - CONTACT_TO_EDGE, drain, width)
        x = right + FINGER_GAP
    return terminals, x - FINGER_GAP


# TRACKS
# The channel holds m3 tracks; NMOS drops rise to them on m2 and PMOS drops fall to them on m4, so
# no drop crosses another. Nets whose spans do not overlap share a track, NMOS-side nets below and
# PMOS-side nets above.
def side_of(net):
    """The cell that a net belongs to, or None for a net that both share."""
    if net[:2] in ("a.", "b."):
        return net[0]
    if net in DEVICE_NETS and net[-1:] in ("A", "B") and net[:-1] + "AB"[net[-1] == "A"] in DEVICE_NETS:
        return net[-1].lower()
    return None


def opposite(row, other):
    sides = {side_of(net) for net in row}, {side_of(net) for net in other}
    return ("a" in sides[0] and "b" in sides[1]) or ("b" in sides[0] and "a" in sides[1])


def pack_tracks(n_terminals, p_terminals, low_tracks):
    span, share = {}, {}
    for side, terminals in ((0, n_terminals), (1, p_terminals)):
        for x, _, net in terminals:
            low, high = span.get(net, (x, x))
            span[net] = (min(low, x), max(high, x))
            share.setdefault(net, [0, 0])[side] += 1
    rows = [[] if net == "SHIELD" else [net] for net in low_tracks]
    for side in (0, 1):
        nets = [net for net in span if net not in low_tracks + ["VDD"]
                and (share[net][1] > share[net][0]) == bool(side)]
        ends = []
        side_rows = []
        for net in sorted(nets, key=lambda net: span[net][0]):
            for index, end in enumerate(ends):
                if end + TRACK_GAP_X < span[net][0]:
                    ends[index] = span[net][1]
                    side_rows[index].append(net)
                    break
            else:
                ends.append(span[net][1])
                side_rows.append([net])
        # Nets with the most drops on a side take the tracks nearest that side's row, which keeps
        # the drops short and their parallel runs beside their neighbours' drops short.
        drops = [sum(share[net][side] for net in row) for row in side_rows]
        order = sorted(range(len(side_rows)), key=lambda row: drops[row], reverse=not side)
        side_rows = [side_rows[row] for row in order]
        # Nets of the two cells keep off neighbouring tracks where they can, because a coupling
        # between them acts as a cross path between the loop's halves.
        for row in range(len(side_rows) - 1):
            if not opposite(side_rows[row], side_rows[row + 1]):
                continue
            for other in range(row + 2, len(side_rows)):
                if not opposite(side_rows[row], side_rows[other]):
                    side_rows[row + 1], side_rows[other] = side_rows[other], side_rows[row + 1]
                    break
        rows += side_rows
    rows.append(["VDD"])
    return {net: index for index, row in enumerate(rows) for net in row}, len(rows)


# FLOOR PLAN
# Dry passes place the rows to find the crossing columns and the nets that rise through them, then
# the tracks of each tier, which set the height of its channel.
VSS_RAIL_Y = -0.8
WIDE = {"n": 0.0, "p": 0.0}
DRY, MIRROR = True, None
PMOS_Y = VDD_RAIL_Y = 0.0
CROSS_AT, CROSS_NETS = {}, {}


def tier_nets(terminals):
    return {net for _, _, net in terminals}


for _ in range(6):
    DRAWN, CROSS_FOUND, placed = set(), {}, []
    for tier in TIERS:
        FOUND_WIDE = {"n": 0.0, "p": 0.0}
        n_terminals, n_end = place_row("n", tier["nmos"])
        p_terminals, p_end = place_row("p", tier["pmos"])
        placed.append((n_terminals, p_terminals, max(n_end, p_end)))
        tier["wide"] = dict(FOUND_WIDE)
    columns = {name: max(found) for name, found in CROSS_FOUND.items()}
    lower = tier_nets(placed[0][0] + placed[0][1]) | {"VCA", "VCB", "HOLD"}
    upper = tier_nets(placed[1][0] + placed[1][1])
    crossing = {}
    for net in sorted((lower & upper) - {"VDD", "VSS"}):
        xs = [x for terminals in placed for side in terminals[:2] for x, _, name in side if name == net]
        centre = (min(xs) + max(xs)) / 2
        nearest = min(columns, key=lambda name: abs(columns[name] - centre))
        crossing.setdefault(nearest, []).append(net)
    for nets in crossing.values():
        nets.sort(key=lambda net: "a b".index(side_of(net) or " "))
    if columns == CROSS_AT and crossing == CROSS_NETS:
        break
    CROSS_AT, CROSS_NETS = columns, crossing
else:
    sys.exit("yq_core.py: the crossing columns do not settle")
missing = [name for name, value in DEVICES.items() if "fet" in value[1] and name not in DRAWN]
assert not missing, f"not placed: {missing}"
row_end = max(end for _, _, end in placed)
riser_x = {net: CROSS_AT[name] + CROSS_MARGIN + index * CROSS_PITCH
           for name, nets in CROSS_NETS.items() for index, net in enumerate(nets)}

plans = []
for index, (n_terminals, p_terminals, _) in enumerate(placed):
    extra = [(row_end + 1.0, 0.0, "VSS"), (row_end + 2.0, 0.0, "VDD")]
    if index == 0:
        extra += [(RISER_A, 0.0, "VCA"), (RISER_B, 0.0, "VCB")]
    ballast_x = {net: row_end + 4.0 + length for net, (tier, length) in BALLAST.items()
                 if tier == index}
    extra += [(x, 0.0, net) for net, x in ballast_x.items()]
    risers = [(x, 0.0, net) for net, x in riser_x.items()]
    low_tracks = LOW_TRACKS if index == 0 else []
    track_row, track_count = pack_tracks(n_terminals + extra, p_terminals + risers, low_tracks)
    wide = TIERS[index]["wide"]
    channel_y = wide["n"] + 1.8
    track_y = {net: channel_y + row * TRACK_PITCH for net, row in track_row.items()}
    channel_top = channel_y + (track_count - 1) * TRACK_PITCH
    pmos_y = channel_top + 1.5 + wide["p"] + 0.8
    plans.append({"track_y": track_y, "tracks": track_count, "pmos_y": pmos_y, "vdd_y": pmos_y + 0.8,
                  "wide": wide, "channel_y": channel_y, "ballast_x": ballast_x,
                  "low_tracks": low_tracks})
plans[0]["mirror"] = None
plans[1]["mirror"] = plans[0]["vdd_y"] + plans[1]["vdd_y"]


def top_y(plan, y):
    """A tier's local y in the block's coordinates."""
    return y if plan["mirror"] is None else plan["mirror"] - y


# TIERS
DRY = False
DRAWN = set()
for index, plan in enumerate(plans):
    MIRROR, PMOS_Y, VDD_RAIL_Y = plan["mirror"], plan["pmos_y"], plan["vdd_y"]
    WIDE, CHANNEL_Y = plan["wide"], plan["channel_y"]
    track_y = plan["track_y"]
    n_terminals, n_end = place_row("n", TIERS[index]["nmos"])
    p_terminals, p_end = place_row("p", TIERS[index]["pmos"])
    plan["p_terminals"] = p_terminals

    rect("nsdm", -0.125, -0.3, n_end + 0.125, WIDE["n"] + 0.125)
    rect("psdm", -0.125, PMOS_Y + 0.3, p_end + 0.125, PMOS_Y - WIDE["p"] - 0.125)
    rect("nwell", -1.0, PMOS_Y - WIDE["p"] - 1.2, row_end + 3.0, PMOS_Y + 1.5)

    # taps and rails
    for implant, tap_y, rail_y, name in (("psdm", -0.8, VSS_RAIL_Y, "VSS"),
                                          ("nsdm", PMOS_Y + 0.8, VDD_RAIL_Y, "VDD")):
        rect("tap", -0.5, tap_y - 0.2, row_end + 2.5, tap_y + 0.2)
        rect(implant, -0.625, tap_y - 0.45, row_end + 2.625,
             tap_y + 0.5 if name == "VSS" else tap_y + 0.45)
        rect("li", -0.5, tap_y - 0.085, row_end + 2.5, tap_y + 0.085)
        x = -0.25
        while x < row_end + 2.2:
            square("licon", x, tap_y, 0.17)
            square("mcon", x, tap_y, 0.17)
            x += 0.5
        rail_left = SHIELD_X - 0.5 if name == "VSS" and index == 0 else -0.5
        rail_right = row_end + 3.9 if name == "VSS" else row_end + 2.5
        rect("m1", rail_left, rail_y - 0.3, rail_right, rail_y + 0.3)
        if index == 0:
            text("m1.label", name, 0.5, rail_y)
            rect("m1.pin", 0.2, rail_y - 0.3, 0.8, rail_y + 0.3)

    # drops
    track_span = {net: [] for net in track_y}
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
    # Plates of neighbouring tracks share the space between them.
    plates = sorted(track_y[net] for net in plan["ballast_x"])
    for net, x in plan["ballast_x"].items():
        track_span[net].append(x)
        y = track_y[net]
        low = max([y - BALLAST_HEIGHT / 2] + [(y + other) / 2 + 0.2 for other in plates if other < y])
        high = min([y + BALLAST_HEIGHT / 2] + [(y + other) / 2 - 0.2 for other in plates if other > y])
        rect("m3", row_end + 4.0, low, x, high)
        rect("m2", row_end + 3.37, low - 0.3, x + 0.3, high + 0.3)
    for net, x in riser_x.items():
        track_span[net].append(x)
        square("via3", x, track_y[net], 0.2)

    # shields, tied to the VSS rail past the left end of the rows
    shield_rows = [row for row, net in enumerate(plan["low_tracks"]) if net == "SHIELD"]
    if shield_rows:
        stack(SHIELD_X, VSS_RAIL_Y, "m2")
        wire("m2", SHIELD_X, VSS_RAIL_Y, SHIELD_X, CHANNEL_Y + max(shield_rows) * TRACK_PITCH, 0.26)
    for row in shield_rows:
        shield_y = CHANNEL_Y + row * TRACK_PITCH
        square("via2", SHIELD_X, shield_y, 0.2)
        rect("m2", SHIELD_X - 0.14, shield_y - 0.185, SHIELD_X + 0.14, shield_y + 0.185)
        shield_end = max(max(track_span[net]) for net in ("VCA", "VCB")) + 1.0
        rect("m3", SHIELD_X - 0.4, shield_y - TRACK_WIDTH / 2, shield_end, shield_y + TRACK_WIDTH / 2)

    # rails to their tracks, past the rows
    for x, rail_y, net in ((row_end + 1.0, VSS_RAIL_Y, "VSS"), (row_end + 2.0, VDD_RAIL_Y, "VDD")):
        stack(x, rail_y, "m2")
        wire("m2", x, rail_y, x, track_y[net], 0.26)
        square("via2", x, track_y[net], 0.2)
        rect("m2", x - 0.14, track_y[net] - 0.185, x + 0.14, track_y[net] + 0.185)
        track_span[net].append(x)
    plan["track_span"] = track_span
MIRROR = None
track_y, track_span = plans[0]["track_y"], plans[0]["track_span"]
WIDE, CHANNEL_Y = plans[0]["wide"], plans[0]["channel_y"]
p_terminals = plans[0]["p_terminals"]
PMOS_Y, VDD_RAIL_Y = plans[0]["pmos_y"], plans[0]["vdd_y"]

# between the tiers: the crossing nets on m4 through the columns, VSS past the right end
for net, x in riser_x.items():
    wire("m4", x, plans[0]["track_y"][net], x, top_y(plans[1], plans[1]["track_y"][net]), M4_WIDTH)
link_x = row_end + 3.5
stack(link_x, VSS_RAIL_Y, "m2")
stack(link_x, top_y(plans[1], VSS_RAIL_Y), "m2")
wire("m2", link_x, VSS_RAIL_Y, link_x, top_y(plans[1], VSS_RAIL_Y), 0.26)


# MIM ROW
# Unit plates over one VSS bottom plate on m3; the kick pair sits on islands of its own. Units of
# cell a reach line A below the row and units of cell b line B above it, both on m4.


def mim_unit(x0, net):
    """A 15.8 um unit in the slot at x0, its top plate reaching line A, line B or VSS."""
    capm_x0, capm_x1 = x0 + 1.1, x0 + 1.1 + MIM_SIDE
    rect("capm", capm_x0, MIM_BOTTOM, capm_x1, MIM_TOP)
    # top plate strapped by a comb of m4
    centre = x0 + MIM_PITCH / 2
    for row in range(8):
        strap_y = MIM_BOTTOM + 0.9 + 2 * row
        wire("m4", capm_x0 + 0.5, strap_y, capm_x1 - 0.5, strap_y, 0.4)
        for column in range(15):
            square("via3", capm_x0 + 0.9 + column, strap_y, 0.2)
    wire("m4", centre, MIM_BOTTOM + 0.2, centre, MIM_TOP - 0.2, 0.8)
    if net == "A":
        wire("m4", centre, MIM_BOTTOM + 0.2, centre, LINE_A, 0.8)
    elif net == "B":
        wire("m4", centre, MIM_TOP - 0.2, centre, LINE_B, 0.8)
    else:
        outside = capm_x0 - 0.3 if x0 < MIM_PITCH else capm_x1 + 0.3
        inner = capm_x0 + 1 if x0 < MIM_PITCH else capm_x1 - 1
        wire("m4", outside, strap_y, inner, strap_y, 0.6)
        square("via3", outside, strap_y, 0.2)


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
assert all(any(net in plan["track_y"] for plan in plans) for net in PORT_LABELS), "a port has no track"
labelled = set()
for plan in plans:
    MIRROR = plan["mirror"]
    for net, y in plan["track_y"].items():
        if not plan["track_span"][net]:
            continue
        x0, x1 = min(plan["track_span"][net]) - 0.4, max(plan["track_span"][net]) + 0.4
        rect("m3", x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
        if net in PORT_LABELS and net not in labelled:
            labelled.add(net)
            text("m3.label", net, x0 + 0.2, y)
            rect("m3.pin", x0, y - TRACK_WIDTH / 2, x0 + 0.4, y + TRACK_WIDTH / 2)
MIRROR = None

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
height = top_y(plans[1], VSS_RAIL_Y) - LINE_A
print(f"yq_core.py: {len(DRAWN)} devices, {plans[0]['tracks']} + {plans[1]['tracks']} tracks, "
      f"{row_end:.1f} x {height:.1f} um, crossing {sum(len(n) for n in CROSS_NETS.values())}, {OUT}")
