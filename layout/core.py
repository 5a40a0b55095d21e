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
SPINE_PITCH = 1.6
UNIT_GAP = 1.2
GROUP_GAP = 2.0
AXIS_GAP = 2.0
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
PAIRS = "ap an aop aon fp fn sa sb sa1 sb1 sa2 sb2 ka kb kp kn gp gn sp sn ta tb tr ts ta2 tb2 tr2 ts2".split()
PARTNER = dict(zip(PAIRS[::2], PAIRS[1::2])) | dict(zip(PAIRS[1::2], PAIRS[::2]))

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
half = layout.create_cell("half")
mirrored = layout.create_cell("mirrored")
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vias(cell, name, x, y, count=1, size=VIA, pitch=VIA_PITCH):
    start = -(count - 1) * pitch / 2
    for i in range(count):
        for j in range(count):
            cx, cy = x + start + i * pitch, y + start + j * pitch
            box(cell, name, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def place(cell, name, params, x, y):
    device = layout.create_cell(name, "SG13_dev", params)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))


# device table of the left half, nets as (drain, gate, source)
# The right half is the mirror image of the left with every net of a pair taken by its partner, which
# gives both nets of a pair the same wiring. Devices on the axis carry shared nets only.
pair = {"A": ("fn", "ap", "sa"), "B": ("fp", "an", "sb"), "D": ("vss", "vss", "vss")}
tail = {"A": ("sa", "vbn", "sa1"), "C": ("sa1", "vbn", "sa2"), "E": ("sa2", "vbn", "vss"),
        "B": ("sb", "vbn", "sb1"), "D": ("sb1", "vbn", "sb2"), "F": ("sb2", "vbn", "vss")}
MOS_ROWS = [
    ("nmos", [("DABBAABBAAB", 13.5, 2, pair)], []),
    ("nmos", [("ABCDEFFEDCBAACE", 5.3, 2, tail), ("A", 2.7, 4, {"A": ("ka", "vbn", "vss")})],
     [("S", 0.8, 2, {"S": ("st", "vbn", "vss")})]),
    ("nmos", [("AA", 16, 2, {"A": ("aop", "vnc", "ka")})], []),
    ("nmos", [("A", 1, 0.13, {"A": ("aop", "lpf_bypass", "kp")}),
              ("A", 4, 1, {"A": ("fp", "gp", "sp")})], []),
    ("nmos", [("AC", 16, 1, {"A": ("x", "aop", "ta"), "C": ("vsource", "vcm", "tr")}),
              ("AC", 1.3, 4, {"A": ("ta2", "vbn", "vss"), "C": ("tr2", "vbn", "vss")}),
              ("AC", 1, 0.13, {"A": ("ta", "pd_b", "ta2"), "C": ("tr", "pd_b", "tr2")})], []),
    ("pmos", [("ABBAABBAABBA", 2, 1, {"A": ("fp", "vsource", "vdd"), "B": ("fn", "vsource", "vdd")})], []),
    ("pmos", [("AA", 20, 2, {"A": ("aop", "vpc", "fp")})],
     [("XY", 2.84, 1, {"X": ("x", "x", "vdd"), "Y": ("vsource", "vsource", "vdd")})]),
    ("pmos", [("A", 1, 0.13, {"A": ("aop", "lpf_bypass_b", "kp")})],
     [("XY", 1, 0.13, {"X": ("x", "pd_b", "vdd"), "Y": ("vsource", "pd_b", "vdd")})]),
]

# rhigh units of the left half: the aop string (16 units of R1, then 4 of R2), eight servo
# degeneration units into st, and the cmfb's degeneration, two units across ta and tr
RES_PATTERN = "P" * 20 + "S" * 8 + "UU"
RES_LENGTH = 128
STRING = ["aop"] + [f"r1p{k}" for k in range(1, 16)] + ["gp"] + [f"r2p{k}" for k in range(1, 4)] + ["kp"]
EXTERNAL = {"aop", "gp", "kp"}

# mim units as (top plate, bottom plate, side)
# The C_s rows span both halves so that LVS sees the crossing of their plates. The other units are
# drawn in the left half.
CS_SIDE = 64.24
CAPS = {"A": ("sa", "sb", CS_SIDE), "B": ("sb", "sa", CS_SIDE),
        "P": ("kp", "kn", 53.7), "G": ("gp", "gn", 9.2)}
CS_ROWS = ["ABAB", "BABA"] * 2 + ["ABAB"]
HALF_CAPS = "PG"
CAP_START = 1.2


def mos(cell, kind, w, l, x, y, nets):
    place(cell, kind, {"model": f"sg13_lv_{kind}", "w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, y)
    drain, gate, source = nets
    terminals = []
    for sx, net in ((x + STRIPE, source), (x + 2 * GATE_START + l - STRIPE, drain)):
        box(cell, "Metal1", sx - PAD / 2, y + w - PAD, sx + PAD / 2, y + w)
        vias(cell, "Via1", sx, y + w - PAD / 2)
        terminals.append((sx, y + w - PAD / 2, net, cell))

    # gate head above the channel, moved aside on short gates to clear the drain wires
    gate_left = x + GATE_START
    box(cell, "GatPoly", gate_left, y + w, gate_left + l, y + w + HEAD)
    gx = gate_left + l / 2
    if l < SHORT_GATE:
        gx = x - 0.45
        box(cell, "GatPoly", gx - 0.15, y + w + 0.25, gate_left + l, y + w + HEAD)
    gy = y + w + 0.4
    box(cell, "Cont", gx - CONT / 2, gy - CONT / 2, gx + CONT / 2, gy + CONT / 2)
    box(cell, "Metal1", gx - 0.15, gy - 0.17, gx + 0.15, gy + 0.17)
    vias(cell, "Via1", gx, gy)
    terminals.append((gx, gy, gate, cell))
    return terminals


# tie ring of the left half, open at the axis where its mirror image closes it
def ring(y1, y2, kind):
    width = RING_WIDTH
    for x1, sy1, x2, sy2 in ((0, y1, axis, y1 + width), (0, y2 - width, axis, y2), (0, y1, width, y2)):
        box(half, "Activ", x1, sy1, x2, sy2)
        box(half, "Metal1", x1, sy1, x2, sy2)

    # contacts stop short of the corners and sit half a pitch from the axis
    span = y2 - y1 - 2 * (width + 0.26)
    count = int(span / CONT_PITCH) + 1
    first = y1 + width + 0.26 + (span - (count - 1) * CONT_PITCH) / 2
    spots = [(width / 2, first + i * CONT_PITCH) for i in range(count)]
    count = int((axis - CONT_PITCH / 2 - width - 0.26) / CONT_PITCH) + 1
    for cy in (y1 + width / 2, y2 - width / 2):
        spots += [(axis - CONT_PITCH / 2 - i * CONT_PITCH, cy) for i in range(count)]
    for cx, cy in spots:
        box(half, "Cont", cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, cy + CONT / 2)

    if kind == "nmos":
        outer = db.DBox(-SD_MARGIN, y1 - SD_MARGIN, axis, y2 + SD_MARGIN)
        inner = db.DBox(width + SD_MARGIN, y1 + width + SD_MARGIN, axis, y2 - width - SD_MARGIN)
        region = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
        half.shapes(layer["pSD"]).insert(region)
    else:
        box(half, "NWell", -NWELL_MARGIN, y1 - NWELL_MARGIN, axis, y2 + NWELL_MARGIN)


def mos_row(kind, groups, centre, y):
    x = RING_MARGIN + RING_WIDTH
    base = y + RING_WIDTH + RING_MARGIN
    terminals = []
    for pattern, w, l, nets in groups:
        for letter in pattern:
            terminals += mos(half, kind, w, l, x, base, nets[letter])
            x += l + 2 * GATE_START + UNIT_GAP
        x += GROUP_GAP - UNIT_GAP
    end = x + sum(AXIS_GAP + l + 2 * GATE_START for _, _, l, _ in centre)
    top_edge = base + max(w for _, w, _, _ in groups + centre) + HEAD + RING_MARGIN + RING_WIDTH
    tie = (RING_WIDTH + 0.15, top_edge - RING_WIDTH / 2)
    vias(half, "Via1", *tie)
    terminals.append((*tie, "vss" if kind == "nmos" else "vdd", half))
    return terminals, top_edge, end


# devices on the axis: one centred, or two with the second drawn as a mirror image
def axis_row(kind, centre, base):
    terminals = []
    for pattern, w, l, nets in centre:
        width = l + 2 * GATE_START
        if len(pattern) == 1:
            terminals += mos(top, kind, w, l, axis - width / 2, base, nets[pattern])
            continue
        x = axis - AXIS_GAP / 2 - width
        terminals += mos(top, kind, w, l, x, base, nets[pattern[0]])
        terminals += mos(mirrored, kind, w, l, x, base, nets[pattern[1]])
    return terminals


def res_row(y):
    terminals = []
    heads = {}
    feet = []
    k = 0
    x = RING_MARGIN
    low, high = y - 0.28, y + RES_LENGTH + 0.28
    for letter in RES_PATTERN:
        place(half, "rhigh", {"model": "res_rhigh", "w": "0.5u", "l": f"{RES_LENGTH}u", "b": "0"}, x, y)
        cx = x + 0.25
        x += RES_PITCH
        if letter == "U":
            vias(half, "Via1", cx, high)
            terminals.append((cx, high, "ta", half))

            # the lower head turns below the row and rises in the gap beside its unit
            vias(half, "Via1", cx, low)
            level = low - 1.2
            riser = cx + RES_PITCH / 2
            box(half, "Metal2", cx - M2_WIDTH / 2, low + 0.15, cx + M2_WIDTH / 2, level - 0.15)
            box(half, "Metal2", cx - M2_WIDTH / 2, level - 0.15, riser + M2_WIDTH / 2, level + 0.15)
            terminals.append((riser, level, "tr", half))
            continue
        if letter == "S":
            terminals.append((cx, high, "sp", half))
            vias(half, "Via1", cx, high)
            vias(half, "Via1", cx, low)
            feet.append(cx)
            continue
        k += 1
        first, second = (high, low) if k % 2 else (low, high)
        for head, net in ((first, STRING[k - 1]), (second, STRING[k])):
            vias(half, "Via1", cx, head)
            if net in EXTERNAL:
                terminals.append((cx, head, net, half))
            else:
                heads.setdefault(net, []).append((cx, head))

    # series links on metal2 outside the heads
    for (xa, head), (xb, _) in heads.values():
        up = 1 if head > y else -1
        level = head + 1.2 * up
        for xe in (xa, xb):
            box(half, "Metal2", xe - M2_WIDTH / 2, head - 0.15 * up, xe + M2_WIDTH / 2, level)
        box(half, "Metal2", xa - M2_WIDTH / 2, level - 0.15, xb + M2_WIDTH / 2, level + 0.15)

    # degeneration feet joined on metal2 below the row, taken up beside the last unit
    level = low - 1.2
    for xe in feet:
        box(half, "Metal2", xe - M2_WIDTH / 2, low + 0.15, xe + M2_WIDTH / 2, level)
    riser = feet[-1] + RES_PITCH / 2
    box(half, "Metal2", feet[0] - M2_WIDTH / 2, level - 0.15, riser + M2_WIDTH / 2, level + 0.15)
    box(half, "Metal2", riser - M2_WIDTH / 2, level - 0.15, riser + M2_WIDTH / 2, low + 0.15)
    terminals.append((riser, low, "st", half))
    return terminals, y + RES_LENGTH + 2.0, x


def channel(terminals, nets, y):
    tracks = {net: y + 1.0 + i * TRACK_PITCH for i, net in enumerate(sorted(nets))}
    drops(terminals, tracks)
    return tracks, y + 1.0 + len(nets) * TRACK_PITCH + 1.0


def drops(terminals, tracks):
    for x, y0, net, cell in terminals:
        ty = tracks[net]
        box(cell, "Metal2", x - M2_WIDTH / 2, y0 - 0.15, x + M2_WIDTH / 2, ty + 0.15)
        vias(cell, "Via2", x, ty)


def cap_row(cell, pattern, y, flip):
    nets = sorted({net for letter in pattern for net in CAPS[letter][:2]}, reverse=flip)
    cy = y + 0.5 + (len(nets) - 1) * CAP_TRACK_PITCH + 4.1
    tracks = {net: cy - 4.1 - i * CAP_TRACK_PITCH for i, net in enumerate(nets)}
    return tracks, cy, cy + max(CAPS[letter][2] for letter in pattern) + 2.1


# units from the left edge; on a row that spans both halves the right ones are mirror images
def cap_units(cell, pattern, cy, tracks):
    ends = {net: [] for net in tracks}
    count = len(pattern) // 2 if cell is top else len(pattern)
    xs = [CAP_START]
    for letter in pattern[:count - 1]:
        xs.append(xs[-1] + CAPS[letter][2] + CAP_GAP)
    xs += [2 * axis - x - CS_SIDE for x in reversed(xs[:len(pattern) - count])]
    for i, (letter, x) in enumerate(zip(pattern, xs)):
        top_net, bottom_net, side = CAPS[letter]
        flip = i >= count
        place(cell, "cmim", {"model": "cap_cmim", "w": f"{side}u", "l": f"{side}u"}, x, cy)

        # top plate strap, straight down to its track
        sx = x + side - 3 if flip else x + 3
        ty = tracks[top_net]
        box(cell, "TopMetal1", sx - STRAP_WIDTH / 2, cy + 1, sx + STRAP_WIDTH / 2, ty - 0.63)
        vias(cell, "TopVia1", sx, ty, size=TOP_VIA)
        ends[top_net].append(sx)

        # bottom plate tab below the mim, then a strap of its own
        bx = x + 2.5 if flip else x + side - 2.5
        ty = tracks[bottom_net]
        box(cell, "Metal5", bx - 1.5, cy, bx + 1.5, cy - 3.3)
        vias(cell, "TopVia1", bx, cy - 2.7, size=TOP_VIA)
        box(cell, "TopMetal1", bx - STRAP_WIDTH / 2, cy - 2.0, bx + STRAP_WIDTH / 2, ty - 0.63)
        vias(cell, "TopVia1", bx, ty, size=TOP_VIA)
        ends[bottom_net].append(bx)
    return ends


# left half: rows of devices, each with its routing channel above it
rows = []
channels = []
reach = []
y = 0.0
for kind, groups, centre in MOS_ROWS:
    terminals, top_edge, end = mos_row(kind, groups, centre, y)
    nets = {net for _, _, net, _ in terminals} | {net for *_, table in centre for device in table.values()
                                                  for net in device}
    tracks, next_y = channel(terminals, nets, top_edge + 1.0)
    rows.append((kind, y, top_edge, centre, tracks))
    channels.append((tracks, terminals))
    reach.append(end)
    y = next_y
terminals, y, end = res_row(y + 3.0)
tracks, y = channel(terminals, {net for _, _, net, _ in terminals}, y + 1.0)
channels.append((tracks, terminals))
reach.append(end)

# mim array over the transistors, C_s first
cap_channels = []
y = 0.0
for row, pattern in enumerate(CS_ROWS):
    tracks, cy, y = cap_row(top, pattern, y, row % 2)
    cap_channels.append((top, pattern, cy, tracks))
tracks, cy, cap_top = cap_row(half, HALF_CAPS, y, False)
cap_channels.append((half, HALF_CAPS, cy, tracks))
reach.append(CAP_START + 2 * CS_SIDE + 1.5 * CAP_GAP)
axis = max(reach)

# rings and devices on the axis, now that the axis is placed
for kind, y0, top_edge, centre, tracks in rows:
    ring(y0, top_edge, kind)
    drops(axis_row(kind, centre, y0 + RING_WIDTH + RING_MARGIN), tracks)

# a net needs a spine where it leaves its channel, is a port, or has devices in both halves
uses = {}
for tracks, _ in channels:
    for net in tracks:
        uses[net] = uses.get(net, 0) + 1
for _, _, _, tracks in cap_channels:
    for net in tracks:
        uses[net] = uses.get(net, 0) + 1
both = {net for net in uses if PARTNER.get(net) in uses}
rank = {net: i for i, net in enumerate(PAIRS)}
spined = sorted({net for net in uses if uses[net] > 1 or net in PORTS} | both,
                key=lambda net: (rank.get(net, -1), net))
spine_x = {net: -1.5 - i * SPINE_PITCH for i, net in enumerate(spined)}
levels = {net: [] for net in spined}

# channel tracks of the left half; shared nets run to the axis to meet their mirror image
for tracks, terminals in channels:
    for net, ty in tracks.items():
        xs = [x for x, _, n, cell in terminals if n == net and cell is half]
        if net in spine_x:
            xs.append(spine_x[net])
            vias(half, "Via3", spine_x[net], ty)
            levels[net].append(ty)
        if net not in PARTNER:
            xs.append(axis - TRACK_WIDTH)
        box(half, "Metal3", min(xs) - TRACK_WIDTH, ty - TRACK_WIDTH / 2, max(xs) + TRACK_WIDTH, ty + TRACK_WIDTH / 2)

# C_s tracks run from a net's spine in the left half to its spine in the right half
for cell, pattern, cy, tracks in cap_channels:
    ends = cap_units(cell, pattern, cy, tracks)
    for net, ty in tracks.items():
        if cell is top:
            xs = [spine_x[net], 2 * axis - spine_x[PARTNER[net]]]
            vias(top, "Via4", xs[1], ty, 2)
            levels[PARTNER[net]].append(ty)
        else:
            xs = [spine_x[net]] + ends[net]
        vias(cell, "Via4", spine_x[net], ty, 2)
        levels[net].append(ty)
        box(cell, "Metal5", min(xs) - 1.0, ty - CAP_TRACK_WIDTH / 2, max(xs) + 1.0, ty + CAP_TRACK_WIDTH / 2)

# other nets with devices in both halves cross on jumpers above the array, each pair between vss shields
jumpers = [net for net in spined if net in both and net not in CAPS["A"][:2]]
jump_y = cap_top + 2.0
pin_y = jump_y + (3 * len(jumpers) // 2 + 1) * TRACK_PITCH + 2.0
for net in spined:
    low = min(levels[net])
    box(half, "Metal4", spine_x[net] - SPINE_WIDTH / 2, low - 0.5, spine_x[net] + SPINE_WIDTH / 2, pin_y + 0.5)

# mirror image of the left half
top.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(2 * axis, 0))))
top.insert(db.DCellInstArray(mirrored.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(2 * axis, 0))))

edge = min(spine_x.values())
lines = []
for first, second in zip(jumpers[::2], jumpers[1::2]):
    lines += [("vss", edge, 2 * axis - edge), (first, spine_x[first], 2 * axis - spine_x[second]),
              (second, spine_x[second], 2 * axis - spine_x[first])]
lines.append(("vss", edge, 2 * axis - edge))
for i, (net, x1, x2) in enumerate(lines):
    ty = jump_y + i * TRACK_PITCH
    box(top, "Metal3", x1 - TRACK_WIDTH, ty - TRACK_WIDTH / 2, x2 + TRACK_WIDTH, ty + TRACK_WIDTH / 2)
    for x in (spine_x[net], 2 * axis - spine_x[PARTNER.get(net, net)]):
        vias(top, "Via3", x, ty)

# port pads on the spines of the left half, so that every pad has its mirror image
for net in spined:
    if net in PORTS:
        vias(half, "Via3", spine_x[net], pin_y, 2)
        vias(half, "Via2", spine_x[net], pin_y, 2)
        for name in ("Metal3", "Metal2"):
            box(half, name, spine_x[net] - 0.4, pin_y - 0.4, spine_x[net] + 0.4, pin_y + 0.4)

# one pin a port
pins = {net: x for net, x in spine_x.items() if net in PORTS}
pins |= {net: 2 * axis - pins[PARTNER[net]] for net in PORTS if net not in pins and PARTNER.get(net) in pins}

# a port that no device uses keeps only its pin, on the axis
unused = [net for net in PORTS if net not in pins]
pins |= {net: axis + 2.0 * (i - (len(unused) - 1) / 2) for i, net in enumerate(unused)}
for net, x in pins.items():
    for name in ("Metal2", "Metal2.pin"):
        box(top, name, x - 0.4, pin_y - 0.4, x + 0.4, pin_y + 0.4)
    top.shapes(layer["Metal2.text"]).insert(db.DText(net, db.DTrans(x, pin_y)))

top.flatten(-1, True)
layout.write(sys.argv[1])
