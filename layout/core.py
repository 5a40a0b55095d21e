import os
import sys

import klayout.db as db

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401

# rule values (um)
VIA = 0.19
VIA_PITCH = 0.41
TOP_VIA = 0.42
CONT = 0.16
CONT_PITCH = 0.36
M2_WIDTH = 0.26
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.8
SPINE_WIDTH = 0.8
SPINE_PITCH = 2.0
UNIT_GAP = 1.2
GROUP_GAP = 2.0
RING_WIDTH = 0.3
RING_MARGIN = 1.2
NWELL_MARGIN = 0.5
SD_MARGIN = 0.1
RES_PITCH = 2.0
CAP_GAP = 2.5
CAP_TRACK_WIDTH = 1.0
CAP_TRACK_PITCH = 2.0
STRAP_WIDTH = 2.0

# geometry of the kit's mos pcell with one finger
GATE_START = 0.34
STRIPE = 0.15
PAD = 0.29
HEAD = 0.55
SHORT_GATE = 0.6

PORTS = "ap an aop aon vcm lpf_bypass lpf_bypass_b pd pd_b vbn vbp vpc vnc vdd vss".split()

# the halves of each pair go to opposite ends of every channel and of the spines, which keeps
# differential coupling off the folding nodes and the outputs
PAIRS = "ap an aop aon fp fn gp gn kp kn sa sb ka kb sp sn x y ta tb ta2 tb2".split()


def order(nets):
    side = {net: 2 * (i % 2) for i, net in enumerate(PAIRS)}
    return sorted(nets, key=lambda net: (side.get(net, 1), net))

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vias(name, x, y, count=1, size=VIA, pitch=VIA_PITCH):
    start = -(count - 1) * pitch / 2
    for i in range(count):
        for j in range(count):
            cx, cy = x + start + i * pitch, y + start + j * pitch
            box(name, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


# device table, nets as (drain, gate, source)
pair = {"A": ("fn", "ap", "sa"), "B": ("fp", "an", "sb"), "D": ("vss", "vss", "vss")}
MOS_ROWS = [
    ("nmos", [("DABBAABBAD", 13.5, 2, pair)]),
    ("nmos", [("ABABAB", 2, 2, {"A": ("sa", "vbn", "vss"), "B": ("sb", "vbn", "vss")}),
              ("AB", 3.7, 4, {"A": ("ka", "vsink", "vss"), "B": ("kb", "vsink", "vss")}),
              ("A", 1.85, 4, {"A": ("vsink", "vsink", "vss")}),
              ("A", 1, 0.13, {"A": ("vsink", "pd", "vss")})]),
    ("nmos", [("ABBA", 16, 2, {"A": ("aop", "vnc", "ka"), "B": ("aon", "vnc", "kb")})]),
    ("nmos", [("AB", 1, 0.13, {"A": ("aop", "lpf_bypass", "gp"), "B": ("aon", "lpf_bypass", "gn")}),
              ("AB", 4, 1, {"A": ("fp", "gp", "sp"), "B": ("fn", "gn", "sn")}),
              ("AB", 0.4, 2, {"A": ("sp", "vbn", "vss"), "B": ("sn", "vbn", "vss")})]),
    ("nmos", [("ACBD", 8, 1, {"A": ("x", "aop", "ta"), "C": ("y", "vcm", "ta"),
                              "B": ("x", "aon", "tb"), "D": ("y", "vcm", "tb")}),
              ("AB", 0.8, 2, {"A": ("ta2", "vbn", "vss"), "B": ("tb2", "vbn", "vss")}),
              ("AB", 2, 0.13, {"A": ("ta", "pd_b", "ta2"), "B": ("tb", "pd_b", "tb2")})]),
    ("pmos", [("ABABABABABABABAB", 4, 2, {"A": ("fp", "vbp", "vdd"), "B": ("fn", "vbp", "vdd")})]),
    ("pmos", [("ABBA", 20, 2, {"A": ("aop", "vpc", "fp"), "B": ("aon", "vpc", "fn")})]),
    ("pmos", [("AB", 1, 0.13, {"A": ("aop", "lpf_bypass_b", "gp"), "B": ("aon", "lpf_bypass_b", "gn")}),
              ("AB", 2, 1, {"A": ("x", "x", "vdd"), "B": ("y", "y", "vdd")}),
              ("A", 2, 1, {"A": ("vsink", "x", "vdd")}),
              ("AB", 1, 0.13, {"A": ("x", "pd_b", "vdd"), "B": ("y", "pd_b", "vdd")})]),
]

# rhigh strings, 16 units of R1 then 4 of R2 a side
RES_PATTERN = "PN" * 20 + "R"
RES_LENGTH = 128
STRINGS = {
    "P": ["aop"] + [f"r1p{k}" for k in range(1, 16)] + ["gp"] + [f"r2p{k}" for k in range(1, 4)] + ["kp"],
    "N": ["aon"] + [f"r1n{k}" for k in range(1, 16)] + ["gn"] + [f"r2n{k}" for k in range(1, 4)] + ["kn"],
}
EXTERNAL = {"aop", "aon", "gp", "gn", "kp", "kn"}

# mim units as (top plate, bottom plate, side)
CS_SIDE = 66.34
CAPS = {"A": ("sa", "sb", CS_SIDE), "B": ("sb", "sa", CS_SIDE),
        "P": ("kp", "kn", 53.7), "N": ("kn", "kp", 53.7),
        "L": ("aop", "vss", 42.43), "M": ("aon", "vss", 42.43)}
CAP_ROWS = ["AB", "BA", "AB", "BA", "AB", "PN", "LM"]


def mos(kind, w, l, x, y, nets):
    place(kind, {"model": f"sg13_lv_{kind}", "w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, y)
    drain, gate, source = nets
    terminals = []
    for sx, net in ((x + STRIPE, source), (x + 2 * GATE_START + l - STRIPE, drain)):
        box("Metal1", sx - PAD / 2, y + w - PAD, sx + PAD / 2, y + w)
        vias("Via1", sx, y + w - PAD / 2)
        terminals.append((sx, y + w - PAD / 2, net))

    # gate head above the channel, moved aside on short gates to clear the drain wires
    gate_left = x + GATE_START
    box("GatPoly", gate_left, y + w, gate_left + l, y + w + HEAD)
    gx = gate_left + l / 2
    if l < SHORT_GATE:
        gx = x - 0.45
        box("GatPoly", gx - 0.15, y + w + 0.25, gate_left + l, y + w + HEAD)
    gy = y + w + 0.4
    box("Cont", gx - CONT / 2, gy - CONT / 2, gx + CONT / 2, gy + CONT / 2)
    box("Metal1", gx - 0.15, gy - 0.17, gx + 0.15, gy + 0.17)
    vias("Via1", gx, gy)
    terminals.append((gx, gy, gate))
    return terminals


def ring(x1, y1, x2, y2, kind):
    width = RING_WIDTH
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        box("Activ", sx1, sy1, sx2, sy2)
        box("Metal1", sx1, sy1, sx2, sy2)

        # contacts stop short of the corners
        along = sx2 - sx1 > sy2 - sy1
        start, end = (sx1, sx2) if along else (sy1, sy2)
        span = end - start - 2 * (width + 0.26)
        count = int(span / CONT_PITCH) + 1
        first = start + width + 0.26 + (span - (count - 1) * CONT_PITCH) / 2
        for i in range(count):
            t = first + i * CONT_PITCH
            cx, cy = (t, (sy1 + sy2) / 2) if along else ((sx1 + sx2) / 2, t)
            box("Cont", cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, cy + CONT / 2)

    if kind == "p":
        outer = db.DBox(x1 - SD_MARGIN, y1 - SD_MARGIN, x2 + SD_MARGIN, y2 + SD_MARGIN)
        inner = db.DBox(x1 + width + SD_MARGIN, y1 + width + SD_MARGIN,
                        x2 - width - SD_MARGIN, y2 - width - SD_MARGIN)
        region = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
        top.shapes(layer["pSD"]).insert(region)
    else:
        box("NWell", x1 - NWELL_MARGIN, y1 - NWELL_MARGIN, x2 + NWELL_MARGIN, y2 + NWELL_MARGIN)


def mos_row(kind, groups, y):
    x = RING_MARGIN + RING_WIDTH
    base = y + RING_WIDTH + RING_MARGIN
    terminals = []
    for pattern, w, l, nets in groups:
        for letter in pattern:
            terminals += mos(kind, w, l, x, base, nets[letter])
            x += l + 2 * GATE_START + UNIT_GAP
        x += GROUP_GAP - UNIT_GAP
    height = max(w for _, w, _, _ in groups) + HEAD + RING_MARGIN
    top_edge = base + height + RING_WIDTH
    ring(0, y, x - GROUP_GAP + RING_MARGIN + RING_WIDTH, top_edge, "p" if kind == "nmos" else "n")
    tie = (RING_WIDTH + 0.15, top_edge - RING_WIDTH / 2)
    vias("Via1", *tie)
    terminals.append((*tie, "vss" if kind == "nmos" else "vdd"))
    return terminals, top_edge


def res_row(y):
    terminals = []
    heads = {}
    count = {"P": 0, "N": 0}
    x = RING_MARGIN
    low, high = y - 0.28, y + RES_LENGTH + 0.28
    for letter in RES_PATTERN:
        place("rhigh", {"model": "res_rhigh", "w": "0.5u", "l": f"{RES_LENGTH}u", "b": "0"}, x, y)
        cx = x + 0.25
        if letter == "R":
            terminals.append((cx, high, "sp"))
            vias("Via1", cx, high)
            vias("Via1", cx, low)
            box("Metal2", cx - 0.2, low - 0.15, cx + 1.5, low + 0.15)
            terminals.append((cx + 1.5, low, "sn"))
            x += RES_PITCH
            continue
        k = count[letter] = count[letter] + 1
        nodes = STRINGS[letter]
        first, second = (high, low) if k % 2 else (low, high)
        for head, net in ((first, nodes[k - 1]), (second, nodes[k])):
            if net in EXTERNAL:
                vias("Via1", cx, head)
                terminals.append((cx, head, net))
            else:
                heads.setdefault(net, []).append((cx, head, letter))
        x += RES_PITCH

    # series links, p string on metal2 outside the heads, n string on metal3 at the heads
    for net, ends in heads.items():
        (xa, head, letter), (xb, _, _) = ends
        vias("Via1", xa, head)
        vias("Via1", xb, head)
        if letter == "P":
            level = head + (1.2 if head > y else -1.2)
            for xe in (xa, xb):
                box("Metal2", xe - M2_WIDTH / 2, head - 0.15 * (1 if head > y else -1), xe + M2_WIDTH / 2, level)
            box("Metal2", xa - M2_WIDTH / 2, level - 0.15, xb + M2_WIDTH / 2, level + 0.15)
        else:
            for xe in (xa, xb):
                box("Metal2", xe - 0.2, head - 0.2, xe + 0.2, head + 0.2)
                vias("Via2", xe, head)
            box("Metal3", xa - 0.2, head - 0.15, xb + 0.2, head + 0.15)
    return terminals, y + RES_LENGTH + 2.0, x


def channel(terminals, y):
    nets = order({net for _, _, net in terminals})
    tracks = {net: y + 1.0 + i * TRACK_PITCH for i, net in enumerate(nets)}
    for x, y0, net in terminals:
        ty = tracks[net]
        box("Metal2", x - M2_WIDTH / 2, y0 - 0.15, x + M2_WIDTH / 2, ty + 0.15)
        vias("Via2", x, ty)
    ends = {net: [x for x, _, n in terminals if n == net] for net in nets}
    return tracks, ends, y + 1.0 + len(nets) * TRACK_PITCH + 1.0


def cap_rows(y):
    rows = []
    for pattern in CAP_ROWS:
        nets = order({net for letter in pattern for net in CAPS[letter][:2]})
        cy = y + 0.5 + (len(nets) - 1) * CAP_TRACK_PITCH + 4.1
        tracks = {net: cy - 4.1 - i * CAP_TRACK_PITCH for i, net in enumerate(nets)}
        ends = {net: [] for net in nets}
        x = RING_MARGIN
        for letter in pattern:
            top_net, bottom_net, side = CAPS[letter]
            place("cmim", {"model": "cap_cmim", "w": f"{side}u", "l": f"{side}u"}, x, cy)

            # top plate strap, straight down to its track
            sx = x + 3
            ty = tracks[top_net]
            box("TopMetal1", sx - STRAP_WIDTH / 2, cy + 1, sx + STRAP_WIDTH / 2, ty - 0.63)
            vias("TopVia1", sx, ty, size=TOP_VIA)
            ends[top_net].append(sx)

            # bottom plate tab below the mim, then a strap of its own
            bx = x + side - 2.5
            ty = tracks[bottom_net]
            box("Metal5", bx - 1.5, cy, bx + 1.5, cy - 3.3)
            vias("TopVia1", bx, cy - 2.7, size=TOP_VIA)
            box("TopMetal1", bx - STRAP_WIDTH / 2, cy - 2.0, bx + STRAP_WIDTH / 2, ty - 0.63)
            vias("TopVia1", bx, ty, size=TOP_VIA)
            ends[bottom_net].append(bx)
            x += side + CAP_GAP
        rows.append((tracks, ends))
        y = cy + max(CAPS[letter][2] for letter in pattern) + 2.1
    return rows, x


# stack of rows, each with its routing channel above it
channels = []
y = 0.0
right = 0.0
for kind, groups in MOS_ROWS:
    terminals, y = mos_row(kind, groups, y)
    right = max(right, max(x for x, _, _ in terminals) + RING_MARGIN + 1)
    tracks, ends, y = channel(terminals, y + 1.0)
    channels.append((tracks, ends))
terminals, y, res_right = res_row(y + 3.0)
right = max(right, res_right)
tracks, ends, y = channel(terminals, y + 1.0)
channels.append((tracks, ends))

# mim array over the transistors
cap_channels, cap_right = cap_rows(0.0)
right = max(right, cap_right) + 2.0

# vertical spines on metal4 join the channels, one per net
uses = {}
for tracks, _ in channels + cap_channels:
    for net in tracks:
        uses[net] = uses.get(net, 0) + 1
spined = order(net for net in uses if uses[net] > 1 or net in PORTS)
spine_x = {net: right + i * SPINE_PITCH for i, net in enumerate(spined)}
levels = {net: [] for net in spined}
pin_y = max(max(t.values()) for t, _ in channels + cap_channels) + 3.0

for tracks, ends in channels:
    for net, ty in tracks.items():
        xs = ends[net] + ([spine_x[net]] if net in spine_x else [])
        box("Metal3", min(xs) - TRACK_WIDTH, ty - TRACK_WIDTH / 2, max(xs) + TRACK_WIDTH, ty + TRACK_WIDTH / 2)
        if net in spine_x:
            vias("Via3", spine_x[net], ty)
            levels[net].append(ty)
for tracks, ends in cap_channels:
    for net, ty in tracks.items():
        xs = ends[net] + [spine_x[net]]
        half = CAP_TRACK_WIDTH / 2
        box("Metal5", min(xs) - 1.0, ty - half, max(xs) + half, ty + half)
        vias("Via4", spine_x[net], ty, 2)
        levels[net].append(ty)

for net, x in spine_x.items():
    low = min(levels[net]) - 0.5
    high = pin_y + 0.5 if net in PORTS else max(levels[net]) + 0.5
    box("Metal4", x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)

# port pins on metal2 at the top of each spine
for net in PORTS:
    x = spine_x[net]
    vias("Via3", x, pin_y, 2)
    vias("Via2", x, pin_y, 2)
    box("Metal3", x - 0.4, pin_y - 0.4, x + 0.4, pin_y + 0.4)
    for name in ("Metal2", "Metal2.pin"):
        box(name, x - 0.4, pin_y - 0.4, x + 0.4, pin_y + 0.4)
    top.shapes(layer["Metal2.text"]).insert(db.DText(net, db.DTrans(x, pin_y)))

layout.write(sys.argv[1])
