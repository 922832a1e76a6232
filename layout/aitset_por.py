"""Layout of aitset_por on SG13G2: python3 layout/aitset_por.py [GDS]."""

import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[0:0] = [os.path.join(KLAYOUT, "python"),
                 os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT)

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401


# layers
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0),
    "SalBlock": (28, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "EXTBlock": (111, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "Vmim": (129, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2}

# rules used while drawing
GATE_EXT = 0.18       # poly beyond Activ
CONT = 0.16
CONT_GATE = 0.11      # contact to gate
ACT_CONT = 0.07       # Activ around a contact
POLY_SPACE = 0.18
PAD = 0.30            # poly pad around a gate contact
PAD_GAP = 0.14        # gate contact to Activ
NWELL_P = 0.31        # NWell around P+ Activ
PSD_P = 0.18          # pSD around P+ Activ in NWell
M1_PAD = 0.31         # square Metal1 on a contact, for the 0.09 um2 minimum area
PAD_OFF = 0.20        # Activ to a gate's poly pad


def snap(v):
    return round(v * 200) / 200.0


class Block:
    """A cell being drawn, with its port positions."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.ports = {}

    def layer(self, name):
        return self.layout.layer(*L[name])

    def rect(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layer(name)).insert(pya.DBox(x1, y1, x2, y2))

    def box(self, name, x, y, w, h):
        self.rect(name, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def wire(self, name, points, width=None):
        width = width or WIDTH[name]
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            h = width / 2
            self.rect(name, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)

    def via(self, x, y, lower, upper):
        """Via stack at (x, y) from one metal up to another, with landing pads."""
        i, j = METALS.index(lower), METALS.index(upper)
        for k in range(i, j):
            metal = METALS[k]
            self.box(VIAS[metal], x, y, 0.19, 0.19)
            # pads of 0.3 x 0.5 meet the minimum metal areas
            self.box(metal, x, y, 0.30, 0.50)
            self.box(METALS[k + 1], x, y, 0.30, 0.50)

    def cont(self, x, y):
        self.box("Cont", x, y, CONT, CONT)

    def place(self, child, x, y, rot=0, mirror=False):
        trans = pya.DTrans(rot, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(child.cell.cell_index(), trans))
        for net, spots in child.ports.items():
            for (layer, px, py) in spots:
                p = trans * pya.DPoint(px, py)
                self.ports.setdefault(child.name + "." + net, []).append((layer, p.x, p.y))

    def port(self, net, layer, x, y):
        self.ports.setdefault(net, []).append((layer, x, y))

    def label(self, net, layer, x, y, w=0.1, h=0.1):
        """Pin shape and text for a port of the top cell."""
        self.cell.shapes(self.layout.layer(*PIN[layer])).insert(
            pya.DBox(x - w / 2, y - h / 2, x + w / 2, y + h / 2))
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(pya.DText(net, x, y))
        self.cell.shapes(self.layout.layer(*PIN[layer])).insert(pya.DText(net, x, y))


def pcell(block, name, params, x, y, rot=0):
    """One of the kit's PCells, placed in a block. Parameters as strings ('2u')."""
    lib_cell = block.layout.create_cell(name, "SG13_dev", params)
    block.cell.insert(pya.DCellInstArray(lib_cell.cell_index(), pya.DTrans(rot, False, x, y)))
    return lib_cell


def mim(block, x, y, w, l):
    """cmim of w x l um at (x, y), the MIM's lower left.

    The top plate leaves on TopMetal1 to the right and comes down to a Metal4
    pad; the bottom plate (Metal5) comes down to Metal4 along its left edge.
    Returns the Metal4 spots (top, bottom).
    """
    pcell(block, "cmim", {"w": "%gu" % w, "l": "%gu" % l}, x, y)
    cy = y + l / 2
    tx = x + w + 1.6
    block.rect("TopMetal1", x + w - 1.0, cy - 0.82, tx + 0.63, cy + 0.82)
    block.box("TopVia1", tx, cy, 0.42, 0.42)
    block.box("Metal5", tx, cy, 0.62, 0.62)
    block.box("Via4", tx, cy, 0.19, 0.19)
    block.box("Metal4", tx, cy, 0.40, 0.40)
    bx = x - 0.3
    block.rect("Metal4", bx - 0.2, y, bx + 0.2, y + min(l, 2.0))
    for k in range(int(min(l, 2.0) // 0.5)):
        block.box("Via4", bx, y + 0.25 + 0.5 * k, 0.19, 0.19)
    return (tx, cy), (bx, y + 0.25)


def stack(block, x, y, kind, w, lengths, contacts=None, gates="tie", gate_side="top",
          well=True):
    """Series MOS on one diffusion along x, from (x, y) at its lower left.

    lengths: channel length of each gate, left to right. contacts: indices of
    the diffusion nodes (0 .. len(lengths)) that get a contact; the two ends
    always do. gates: "tie" joins every gate with a poly bar on gate_side and
    one contact, "each" gives every gate its own contact, alternating sides
    where the gates sit too close for pads on one side.

    Returns the centres of the node contacts (Metal1) and gate contacts.
    """
    contacts = set(contacts or []) | {0, len(lengths)}
    nodes = {}
    gate_spots = []
    narrow = w < CONT + 2 * ACT_CONT
    # a narrow channel gets 0.3 um of Activ around each contact
    cg = CONT_GATE + (0.03 if narrow else 0.0)
    spans = []
    nodes[0] = (x + ACT_CONT + CONT / 2, y + w / 2)
    cx = x + ACT_CONT + CONT + cg
    for i, length in enumerate(lengths):
        spans.append((cx, cx + length))
        cx += length
        node = i + 1
        if node in contacts:
            nodes[node] = (cx + cg + CONT / 2, y + w / 2)
            if node == len(lengths):
                cx += cg + CONT + ACT_CONT
            else:
                cx += 2 * cg + CONT
        else:
            cx += POLY_SPACE
    x_end = cx
    width = w

    block.rect("Activ", x, y, x_end, y + width)
    if narrow:
        for (nx, ny) in nodes.values():
            block.box("Activ", nx, ny, CONT + 2 * ACT_CONT, CONT + 2 * ACT_CONT)
    for (a, b) in spans:
        block.rect("GatPoly", a, y - GATE_EXT, b, y + width + GATE_EXT)

    # source and drain contacts, with Metal1 long enough for its minimum area
    for node, (nx, ny) in nodes.items():
        n_cont = max(1, int((width - 2 * ACT_CONT + 0.18) // 0.34))
        pitch = 0.34
        y0 = ny - (n_cont - 1) * pitch / 2
        for k in range(n_cont):
            block.cont(nx, y0 + k * pitch)
        # pads taller than 1 um stay under 0.3 um wide, clear of the wide-line space
        pad = M1_PAD if width <= 1.0 else 0.26
        block.box("Metal1", nx, ny, pad, max(width, M1_PAD))

    # gates
    off = PAD_OFF if gates == "tie" else GATE_EXT + POLY_SPACE
    top = y + width + off
    bottom = y - off
    if gates == "tie":
        a, b = spans[0][0], spans[-1][1]
        if gate_side == "top":
            bar = (top, top + PAD)
            gy = top + PAD / 2
        else:
            bar = (bottom - PAD, bottom)
            gy = bottom - PAD / 2
        block.rect("GatPoly", a, bar[0], max(b, a + PAD), bar[1])
        for (ga, gb) in spans:
            block.rect("GatPoly", ga, min(bar[0], y), gb, max(bar[1], y + width))
        # contacts along the bar every few microns
        gx_list = [a + PAD / 2]
        while gx_list[-1] + 3.0 < b - PAD / 2:
            gx_list.append(gx_list[-1] + 3.0)
        for gx in gx_list:
            block.cont(gx, gy)
            block.rect("Metal1", gx - 0.3, gy - CONT / 2 - 0.0, gx + 0.3, gy + CONT / 2)
        gate_spots = [(gx, gy) for gx in gx_list]
    else:
        side_up = gate_side == "top"
        last = {True: -9.0, False: -9.0}
        for (a, b) in spans:
            mid = (a + b) / 2
            up = side_up
            if mid - last[up] < PAD + POLY_SPACE + 0.02:
                up = not up
            last[up] = mid
            if up:
                block.rect("GatPoly", mid - PAD / 2, top, mid + PAD / 2, top + PAD)
                gy = top + PAD / 2
            else:
                block.rect("GatPoly", mid - PAD / 2, bottom - PAD, mid + PAD / 2, bottom)
                gy = bottom - PAD / 2
            block.rect("GatPoly", a, min(gy, y), b, max(gy, y + width))
            block.cont(mid, gy)
            block.box("Metal1", mid, gy, M1_PAD, M1_PAD)
            gate_spots.append((mid, gy))

    if kind == "p":
        grow = 0.075 if narrow else 0.0
        # pSD 0.3 um beyond a PFET gate
        psd_y = max(grow + PSD_P, 0.30)
        block.rect("pSD", x - PSD_P, y - psd_y, x_end + PSD_P, y + width + psd_y)
        if well:
            block.rect("NWell", x - NWELL_P, y - grow - NWELL_P, x_end + NWELL_P,
                       y + width + grow + NWELL_P)
    return {"nodes": nodes, "gates": gate_spots, "x_end": x_end}


def tie_contacts(block, x, y, length, width):
    """A tie's Activ with a centred row of contacts under Metal1."""
    block.rect("Activ", x, y, x + length, y + width)
    n = max(1, int((length - 2 * ACT_CONT + 0.18) // 0.34))
    x0 = x + length / 2 - (n - 1) * 0.34 / 2
    for k in range(n):
        block.cont(x0 + k * 0.34, y + width / 2)
    block.rect("Metal1", x + ACT_CONT - 0.05, y + width / 2 - 0.08,
               x + length - ACT_CONT + 0.05, y + width / 2 + 0.08)


def ptap(block, x, y, length, width=0.3):
    """Substrate tie along x from (x, y): P+ Activ, contacts, Metal1."""
    tie_contacts(block, x, y, length, width)
    block.rect("pSD", x - 0.03, y - 0.03, x + length + 0.03, y + width + 0.03)


def ntap(block, x, y, length, width=0.3, well=True):
    """Well tie along x from (x, y): N+ Activ in NWell, contacts, Metal1."""
    tie_contacts(block, x, y, length, width)
    if well:
        block.rect("NWell", x - 0.24, y - 0.24, x + length + 0.24, y + width + 0.24)


# ---- mirror core: bias, divider and timer ----

CORE_WIDTH = 93.5
CORE_HEIGHT = 46.0

N1_PITCH = 2.24
P2_PITCH = 1.4
N3_NODE_PITCH = 0.51
# Stage-3 rows stand 0.86 um apart, the room a dummy's own poly bar needs,
# and the inner rows keep the same gap so that every row sees the same edges.
N3_ROW_PITCH = 1.16
N3_GATES = 24


def vertical_pmos(block, x, y, length=10.0, w=0.5):
    """A PMOS along y from (x, y), its gate pad on the left. No well."""
    top = y + 0.34 + length + 0.34
    block.rect("Activ", x, y, x + w, top)
    block.rect("GatPoly", x - 0.18, y + 0.34, x + w + 0.18, top - 0.34)
    gate = (x - 0.35, (y + top) / 2)
    block.rect("GatPoly", x - 0.5, gate[1] - 0.15, x - 0.18, gate[1] + 0.15)
    block.cont(*gate)
    block.box("Metal1", gate[0], gate[1], 0.31, 0.31)
    drain = (x + w / 2, y + 0.15)
    source = (x + w / 2, top - 0.15)
    for (nx, ny) in (drain, source):
        block.cont(nx, ny)
        block.box("Metal1", nx, ny, w, 0.31)
    block.rect("pSD", x - 0.6, y - 0.18, x + w + 0.3, top + 0.18)
    return {"drain": drain, "source": source, "gate": gate, "top": top}


def stage3_column(block, x0, y0, roles):
    """Rows of 24-gate 0.3 um stacks along x, one above the other from (x0, y0).

    roles, bottom to top: "dummy", "finger" (a contact on every node, strapped
    with the other fingers) or "unit" (contacts at the two ends only). The
    active rows share one poly stripe per gate, tied by bars below and above.
    """
    last = len(roles) - 1
    length = 0.15 + N3_GATES * N3_NODE_PITCH + 0.15
    node_x = [x0 + 0.15 + k * N3_NODE_PITCH for k in range(N3_GATES + 1)]
    gate_x = [x0 + 0.34 + k * N3_NODE_PITCH for k in range(N3_GATES)]
    bottom = [y0 + r * N3_ROW_PITCH for r in range(len(roles))]
    centre = [b + 0.15 for b in bottom]

    for r, role in enumerate(roles):
        block.rect("Activ", x0, bottom[r], x0 + length, bottom[r] + 0.3)
        for k, nx in enumerate(node_x):
            if role != "unit" or k in (0, N3_GATES):
                block.cont(nx, centre[r])

    # active gates and their bars
    low, high = bottom[1] - 0.5, bottom[last - 1] + 0.3 + 0.5
    for gx in gate_x:
        block.rect("GatPoly", gx, low, gx + 0.13, high)
    bars = {"low": low + 0.15, "high": high - 0.15}
    for y in bars.values():
        block.rect("GatPoly", gate_x[0], y - 0.15, gate_x[-1] + 0.13, y + 0.15)
        for k in range(4):
            block.cont(gate_x[0] + 0.15 + 3.0 * k, y)
        block.rect("Metal1", gate_x[0] - 0.15, y - 0.08, node_x[-1] + 0.1, y + 0.08)

    # dummies: gates on their own bars outside, every node and gate on one Metal1
    for r, side in ((0, -1), (last, 1)):
        if side < 0:
            bar = bottom[r] - 0.35
            stripe = (bar - 0.15, bottom[r] + 0.3 + 0.18)
        else:
            bar = bottom[r] + 0.3 + 0.35
            stripe = (bottom[r] - 0.18, bar + 0.15)
        for gx in gate_x:
            block.rect("GatPoly", gx, stripe[0], gx + 0.13, stripe[1])
        block.rect("GatPoly", gate_x[0], bar - 0.15, gate_x[-1] + 0.13, bar + 0.15)
        for k in range(4):
            block.cont(gate_x[0] + 0.15 + 3.0 * k, bar)
        block.rect("Metal1", x0 + 0.02, min(bar, centre[r]) - 0.13, x0 + length - 0.02,
                   max(bar, centre[r]) + 0.13)

    # node straps across the fingers, over the units' bare inner nodes
    fingers = [r for r, role in enumerate(roles) if role == "finger"]
    first, final = centre[fingers[0]] - 0.13, centre[fingers[-1]] + 0.13
    for nx in node_x[1:-1]:
        block.rect("Metal1", nx - 0.1, first, nx + 0.1, final)
    return {"node_x": node_x, "centre": centre, "bottom": bottom, "bars": bars,
            "length": length}


def draw_core(layout):
    b = Block(layout, "aitset_core")
    edge_x = CORE_WIDTH - 0.3
    tie_y = CORE_HEIGHT - 0.8
    switch_y = CORE_HEIGHT - 1.55

    # rails, and the well tie under VDD for the clear switch
    b.rect("Metal3", 0, 0, CORE_WIDTH, 1.0)
    b.rect("Metal3", 0, CORE_HEIGHT - 1.0, CORE_WIDTH, CORE_HEIGHT)
    b.port("VSS", "Metal3", CORE_WIDTH / 2, 0.5)
    b.port("VDD", "Metal3", CORE_WIDTH / 2, CORE_HEIGHT - 0.5)
    ntap(b, 0.7, tie_y, CORE_WIDTH - 1.4, well=False)
    for x in (0.9, 20.0, 40.0, 57.6, 75.0, 90.0):
        b.via(x, tie_y + 0.15, "Metal1", "Metal3")
    b.rect("NWell", 0.46, switch_y - 0.39, CORE_WIDTH - 0.05, tie_y + 0.54)

    # bias resistor: 80 x 40 um of rhigh, both ends at the bottom
    res_x, res_y, res_pitch = 1.5, 2.0, 0.7
    for i in range(80):
        pcell(b, "rhigh", {"w": "0.5u", "l": "40u"}, res_x + i * res_pitch, res_y)
    for i in range(79):
        y = res_y + 40.41 if i % 2 == 0 else res_y - 0.41
        b.rect("Metal1", res_x + i * res_pitch + 0.02, y - 0.13,
               res_x + (i + 1) * res_pitch + 0.48, y + 0.13)
    res_vdd = (res_x + 0.25, res_y - 0.41)
    res_nb = (res_x + 79 * res_pitch + 0.25, res_y - 0.41)
    b.wire("Metal1", [(0.9, res_vdd[1]), res_vdd], 0.26)
    b.via(0.9, res_vdd[1], "Metal1", "Metal2")
    b.wire("Metal2", [(0.9, res_vdd[1]), (0.9, tie_y + 0.15)])

    # stage 1: five diode units, the output, five diode units, dummies at the ends
    s1_y = 2.6
    ptap(b, 59.8, 1.3, 30.2)
    for x in (61.0, 70.0, 80.0, 89.0):
        b.via(x, 0.75, "Metal1", "Metal3")
        b.rect("Metal1", x - 0.15, 0.75, x + 0.15, 1.45)
    left = stack(b, 60.0, s1_y, "n", 2.0, [0.13] * 4, contacts=[1, 2, 3])
    right = stack(b, 62.84 + 10 * N1_PITCH + 1.74 + 0.5, s1_y, "n", 2.0, [0.13] * 4,
                  contacts=[1, 2, 3])
    for dummy in (left, right):
        (dx, dy), (gx, gy) = dummy["nodes"][0], dummy["gates"][0]
        b.rect("Metal1", dx - 0.155, 1.45, dummy["nodes"][4][0] + 0.155, s1_y + 2.0)
        b.rect("Metal1", dx - 0.155, dy, dx + 0.155, gy + 0.08)
    units = [stack(b, 62.84 + k * N1_PITCH, s1_y, "n", 2.0, [0.13] * 4) for k in range(11)]
    for k, unit in enumerate(units):
        (dx, dy), (sx, sy) = unit["nodes"][0], unit["nodes"][4]
        b.rect("Metal1", sx - 0.155, 1.45, sx + 0.155, sy)
        if k != 5:
            b.rect("Metal1", dx - 0.155, dy, dx + 0.155, unit["gates"][0][1] + 0.08)
    nb_y = units[0]["gates"][0][1]
    b.rect("Metal1", units[0]["nodes"][0][0] - 0.155, nb_y - 0.08,
           units[-1]["gates"][0][0] + 0.3, nb_y + 0.08)
    pb_bottom = units[5]["nodes"][0]

    # NB from the resistor, and out to the right edge
    b.via(res_nb[0], res_nb[1], "Metal1", "Metal2")
    b.wire("Metal2", [res_nb, (res_nb[0], nb_y), (units[0]["nodes"][0][0], nb_y)])
    b.via(units[0]["nodes"][0][0], nb_y, "Metal1", "Metal2")
    nb_via = units[-1]["gates"][0][0] + 0.15
    b.via(nb_via, nb_y, "Metal1", "Metal2")
    b.wire("Metal2", [(nb_via, nb_y), (edge_x, nb_y)])

    # stage 2: the same order, one well, dummies tied to VDD
    s2_y = 32.2
    p2_x = [60.0 + i * P2_PITCH for i in range(13)]
    s2 = [vertical_pmos(b, x, s2_y) for x in p2_x]
    pb_y = s2_y - 0.6
    for i, (x, unit) in enumerate(zip(p2_x, s2)):
        (dx, dy), (sx, sy), (gx, gy) = unit["drain"], unit["source"], unit["gate"]
        b.rect("Metal1", x, sy, x + 0.5, s2_y + 11.25)
        if i in (0, 12):
            b.rect("Metal1", gx - 0.155, dy - 0.155, x + 0.5, sy + 0.155)
        elif i == 6:
            b.wire("Metal1", [(gx, gy), (gx, pb_y)], 0.2)
        else:
            b.wire("Metal1", [(gx, gy), (gx, dy)], 0.2)
            b.rect("Metal1", gx - 0.1, dy - 0.155, x, dy + 0.155)
            b.rect("Metal1", x, pb_y, x + 0.5, dy)
    b.rect("Metal1", s2[1]["gate"][0] - 0.1, pb_y - 0.08, p2_x[11] + 0.5, pb_y + 0.08)
    ntap(b, 59.6, s2_y + 11.05, 17.7, well=False)
    b.rect("Metal1", 57.45, s2_y + 11.12, 59.7, s2_y + 11.28)
    ng3_start = s2[6]["drain"]

    # stage 3: one diode unit beside the output, nine strapped fingers around them
    # In the long range all ten diode units centre on the output; in the short
    # range only the unit next to it mirrors.
    x3, y3 = 80.1, 28.9
    roles = ["dummy"] + ["finger"] * 4 + ["unit", "unit"] + ["finger"] * 5 + ["dummy"]
    s3 = stage3_column(b, x3, y3, roles)
    node_x, centre = s3["node_x"], s3["centre"]
    left_x, right_x = node_x[0], node_x[-1]
    ptap(b, x3 - 0.9, y3 - 1.2, 13.3)
    vss_x = x3 - 0.5
    b.wire("Metal1", [(vss_x, y3 - 1.05), (vss_x, centre[12])], 0.2)
    b.wire("Metal1", [(vss_x, centre[12]), (x3 + 0.1, centre[12])], 0.26)
    b.rect("Metal1", x3 + 0.02, y3 - 1.05, x3 + s3["length"] - 0.02, centre[0])

    # sources: SR on the fingers, VSS on the unit and the output
    b.wire("Metal1", [(left_x, centre[1] - 0.03), (left_x, centre[4] + 0.03)], 0.2)
    b.wire("Metal1", [(left_x, centre[7] - 0.03), (left_x, centre[11] + 0.03)], 0.2)
    b.wire("Metal1", [(left_x, centre[5] - 0.03), (left_x, centre[6] + 0.03)], 0.2)
    middle = (centre[5] + centre[6]) / 2
    b.wire("Metal1", [(vss_x, middle), (left_x, middle)], 0.2)
    sr_low = (left_x, (centre[3] + centre[4]) / 2)
    sr_high = (left_x, (centre[7] + centre[8]) / 2)
    b.via(sr_low[0], sr_low[1], "Metal1", "Metal2")
    b.via(sr_high[0], sr_high[1], "Metal1", "Metal2")

    # drains: the output's stays alone on TNODE, so the two diode groups meet
    # through the gate bars, which they are tied to anyway
    b.wire("Metal1", [(right_x, s3["bars"]["low"]), (right_x, centre[5] + 0.03)], 0.2)
    b.wire("Metal1", [(right_x, centre[7] - 0.03), (right_x, s3["bars"]["high"])], 0.2)
    ng3_y = (centre[9] + centre[10]) / 2
    b.via(right_x, ng3_y, "Metal1", "Metal2")
    b.via(ng3_start[0], ng3_start[1], "Metal1", "Metal2")
    b.wire("Metal2", [ng3_start, (ng3_start[0], ng3_y), (right_x, ng3_y)])
    b.via(right_x, centre[6], "Metal1", "Metal3")

    # ten series units into the NG3H diode
    xh_y = 19.8
    xh = [vertical_pmos(b, 60.0 + j * P2_PITCH, xh_y) for j in range(10)]
    for j in range(9):
        y = xh[j]["source"][1] if j % 2 == 0 else xh[j]["drain"][1]
        b.rect("Metal1", xh[j]["drain"][0] - 0.25, y - 0.155, xh[j + 1]["drain"][0] + 0.25, y + 0.155)
    for unit in xh:
        b.via(unit["gate"][0], unit["gate"][1], "Metal1", "Metal2")
    ntap(b, 59.6, 18.9, 15.4, well=False)
    b.rect("Metal1", 57.45, 18.97, 59.7, 19.13)
    b.rect("Metal1", 60.0, 19.05, 60.5, xh[0]["drain"][1])
    b.rect("NWell", 59.3, 18.66, 77.61, switch_y)
    ng3h_start = xh[9]["drain"]
    xdh = stack(b, 82.5, xh_y, "n", 0.3, [0.13] * N3_GATES)
    (dx, dy), (sx, sy) = xdh["nodes"][0], xdh["nodes"][N3_GATES]
    b.rect("Metal1", dx - 0.155, dy, dx + 0.155, xdh["gates"][0][1] + 0.08)
    b.via(dx, dy, "Metal1", "Metal2")
    b.via(ng3h_start[0], ng3h_start[1], "Metal1", "Metal2")
    b.wire("Metal2", [ng3h_start, (edge_x, dy)])
    vss_strap = 91.5
    b.wire("Metal1", [(sx, sy), (sx, 18.9), (vss_strap, 18.9)])
    b.via(vss_strap, 18.9, "Metal1", "Metal3")
    b.via(vss_strap, y3 - 1.05, "Metal1", "Metal3")
    b.wire("Metal3", [(vss_strap, y3 - 1.05), (vss_strap, 0.5)], 0.3)

    # range switch
    switch_p = stack(b, 74.4, 21.6, "p", 0.3, [0.13], gates="each", well=False)
    switch_n = stack(b, 78.3, 21.6, "n", 0.3, [0.13], gates="each")
    vdd_p, sr_p = switch_p["nodes"][0], switch_p["nodes"][1]
    sr_n, vss_n = switch_n["nodes"][0], switch_n["nodes"][1]
    b.rect("Metal1", vdd_p[0] - 0.155, 19.05, vdd_p[0] + 0.155, vdd_p[1])
    b.wire("Metal1", [vss_n, (vss_x, vss_n[1])])
    b.wire("Metal1", [(vss_x, vss_n[1]), (vss_x, y3 - 1.05)], 0.2)
    b.wire("Metal1", [sr_p, sr_n])
    range_y = switch_p["gates"][0][1]
    b.wire("Metal1", [switch_p["gates"][0], switch_n["gates"][0]])
    sr_via = ((sr_p[0] + sr_n[0]) / 2, sr_p[1])
    b.via(sr_via[0], sr_via[1], "Metal1", "Metal2")
    b.wire("Metal2", [sr_via, (sr_via[0], 23.0), (left_x, 23.0), sr_high])
    b.via(switch_n["gates"][0][0], range_y, "Metal1", "Metal2")
    b.wire("Metal2", [switch_n["gates"][0], (edge_x, range_y)])

    # PB trunk from the stage-1 output to the stage-2 diode and the series gates
    trunk_x = pb_bottom[0]
    b.via(trunk_x, pb_bottom[1], "Metal1", "Metal3")
    b.via(trunk_x, pb_y, "Metal1", "Metal3")
    b.wire("Metal3", [pb_bottom, (trunk_x, pb_y)], 0.3)
    gate_y = xh[0]["gate"][1]
    b.wire("Metal2", [(xh[0]["gate"][0], gate_y), (trunk_x, gate_y)])
    b.via(trunk_x, gate_y, "Metal2", "Metal3")
    pb_port_y = 10.0
    b.via(trunk_x, pb_port_y, "Metal2", "Metal3")
    b.wire("Metal2", [(trunk_x, pb_port_y), (edge_x, pb_port_y)])

    # ports on the right edge
    for net, y in (("NB", nb_y), ("PB", pb_port_y), ("NG3H", dy), ("RANGE", range_y)):
        b.via(edge_x, y, "Metal2", "Metal3")
        b.box("Metal3", edge_x - 0.05, y, 0.5, 0.5)
        b.port(net, "Metal3", edge_x - 0.05, y)

    # VDD strap: stage-2 and series-unit ties, the capacitor's top plate
    strap_x = 57.6
    b.via(strap_x, 19.05, "Metal1", "Metal3")
    b.via(strap_x, s2_y + 11.2, "Metal1", "Metal3")
    b.wire("Metal3", [(strap_x, 19.05), (strap_x, CORE_HEIGHT - 0.5)], 0.3)

    # clear switch under the VDD tie, its drain at the top right
    switch = stack(b, 2.4, switch_y, "p", 0.15, [90.0], gate_side="bottom", well=False)
    source, drain = switch["nodes"][0], switch["nodes"][1]
    b.wire("Metal1", [source, (source[0], tie_y + 0.15)], 0.2)
    clrn = switch["gates"][1]
    b.via(clrn[0], clrn[1], "Metal1", "Metal3")
    b.wire("Metal3", [(0.25, clrn[1]), clrn], 0.5)
    b.port("CLRN", "Metal3", 0.35, clrn[1])

    # timing capacitor over the right part; rotated so that its bottom plate
    # comes down at the top right, beside the switch's drain
    cap = Block(layout, "aitset_core_cap")
    top_spot, bottom_spot = mim(cap, 0, 0, 33.6, 33.6)
    cap_x, cap_y = CORE_WIDTH - 0.7, switch_y + 0.05
    b.place(cap, cap_x, cap_y, rot=2)
    top_plate = (cap_x - top_spot[0], cap_y - top_spot[1])
    bottom_plate = (cap_x - bottom_spot[0], cap_y - bottom_spot[1])
    b.via(top_plate[0], top_plate[1], "Metal3", "Metal4")
    for y in (cap_y - 1.5, cap_y - 0.5):
        b.via(bottom_plate[0], y, "Metal3", "Metal4")
    b.metal4 = [top_plate, bottom_plate]

    # TNODE: output drain, switch drain, bottom plate, all on the right edge
    tnode_x = CORE_WIDTH - 0.45
    b.via(drain[0], drain[1], "Metal1", "Metal3")
    b.wire("Metal3", [(right_x, centre[6]), (tnode_x, centre[6])], 0.5)
    b.wire("Metal3", [(tnode_x, centre[6]), (tnode_x, drain[1])], 0.5)
    b.wire("Metal3", [drain, (tnode_x, drain[1])], 0.5)
    b.port("TNODE", "Metal3", tnode_x, 40.0)
    return b


# ---- brown-out detector ----

BOD_WIDTH = 112.0
BOD_HEIGHT = 100.0
DIV_X = 57.5
SEG_PITCH = 0.7


class Turned:
    """A block seen with x and y exchanged, so that stacks and taps run up the page."""

    def __init__(self, block):
        self.block = block

    def rect(self, name, x1, y1, x2, y2):
        self.block.rect(name, y1, x1, y2, x2)

    def box(self, name, x, y, w, h):
        self.block.box(name, y, x, h, w)

    def cont(self, x, y):
        self.block.cont(y, x)


def turned_stack(block, x, y, kind, w, lengths, **options):
    """A stack running up from (x, y), with its channel width along x."""
    drawn = stack(Turned(block), y, x, kind, w, lengths, **options)
    return {"nodes": {k: (v, u) for k, (u, v) in drawn["nodes"].items()},
            "gates": [(v, u) for (u, v) in drawn["gates"]], "y_end": drawn["x_end"]}


def hop(block, x, y, lower, upper):
    """Via stack with pads just large enough for the minimum areas."""
    i, j = METALS.index(lower), METALS.index(upper)
    for k in range(i, j + 1):
        metal = METALS[k]
        if k < j:
            block.box(VIAS[metal], x, y, 0.19, 0.19)
        if metal == "Metal1":
            block.box(metal, x, y, 0.31, 0.31)
        else:
            block.box(metal, x, y, 0.30, 0.50)


def pin_spot(block, net, pin):
    """A pin is a Metal1 spot, a Metal1 path whose last point takes the via, or
    (layer, x, y) for a spot on a Metal2 or Metal3 wire."""
    if isinstance(pin[0], str):
        return pin
    if isinstance(pin[0], tuple):
        block.wire("Metal1", pin, 0.31)
        return ("Metal1",) + tuple(pin[-1])
    return ("Metal1",) + tuple(pin)


def across(block, net, y, pins):
    """Pins joined by Metal2 drops to a Metal3 trunk at height y."""
    xs = []
    for pin in pins:
        layer, px, py = pin_spot(block, net, pin)
        xs.append(px)
        if layer == "Metal4":
            continue
        if layer != "Metal2":
            hop(block, px, py, *sorted((layer, "Metal2"), key=METALS.index))
        block.wire("Metal2", [(px, py), (px, y)])
        hop(block, px, y, "Metal2", "Metal3")
    block.wire("Metal3", [(min(xs), y), (max(xs), y)])


def along(block, net, x, pins):
    """Pins joined by Metal3 stubs to a Metal2 trunk at x."""
    ys = []
    for pin in pins:
        layer, px, py = pin_spot(block, net, pin)
        hop(block, px, py, layer, "Metal3")
        block.wire("Metal3", [(px, py), (x, py)])
        hop(block, x, py, "Metal2", "Metal3")
        ys.append(py)
    block.wire("Metal2", [(x, min(ys)), (x, max(ys))])


def to_rail(block, net, pin, layer="Metal1"):
    """A Metal2 drop from a pin to the VSS or VDD rail."""
    _, px, py = pin_spot(block, net, pin)
    rail = 0.5 if net == "VSS" else BOD_HEIGHT - 0.5
    hop(block, px, py, layer, "Metal2")
    block.wire("Metal2", [(px, py), (px, rail)])
    hop(block, px, rail, "Metal2", "Metal3")


def rise(block, spot, y):
    """A gate pad carried up or down to y on Metal1 as wide as the pad."""
    x, y0 = spot
    block.rect("Metal1", x - 0.155, min(y0, y) - 0.155, x + 0.155, max(y0, y) + 0.155)
    return (x, y)


def draw_bod(layout):
    b = Block(layout, "aitset_bod")
    t = Turned(b)

    # self-cascode MA over MB
    # The two columns share one gate bar between them.
    ma = turned_stack(b, 1.0, 2.0, "n", 0.15, [30, 30, 30])
    mb = turned_stack(b, 1.85, 2.0, "n", 0.15, [30, 30, 30], gate_side="bottom")
    ptap(t, 1.5, 2.5, 91.1)
    g_node = ma["nodes"][0]
    b.rect("Metal1", g_node[0] - 0.155, 2.0, ma["gates"][0][0] + 0.08, 2.3)
    x_top = (1.5, 93.6)
    b.wire("Metal1", [ma["nodes"][3], (ma["nodes"][3][0], x_top[1]),
                      (mb["nodes"][3][0], x_top[1]), mb["nodes"][3]])
    b.wire("Metal1", [mb["nodes"][0], (2.65, mb["nodes"][0][1])])
    to_rail(b, "VSS", (2.65, 1.7))

    # diode stack XD1..XD5 in its own well at VR
    d12 = turned_stack(b, 3.7, 2.0, "p", 0.5, [34, 34], well=False)
    d34 = turned_stack(b, 4.9, 2.0, "p", 0.5, [34, 34], gate_side="bottom", well=False)
    d5 = turned_stack(b, 6.3, d12["y_end"] - 34.68, "p", 0.5, [34], gate_side="bottom",
                well=False)
    ntap(t, 2.0, 7.3, d12["y_end"] - 2.0, well=False)
    b.rect("NWell", 3.3, 1.69, 7.9, d12["y_end"] + 0.31)
    b.rect("pSD", 3.52, 1.82, 7.1, d12["y_end"] + 0.18)
    under = 1.5
    b.wire("Metal1", [d12["nodes"][0], (d12["nodes"][0][0], under),
                      (d34["nodes"][0][0], under), d34["nodes"][0]])
    over = d12["y_end"] + 0.45
    b.wire("Metal1", [d34["nodes"][2], (d34["nodes"][2][0], over),
                      (d5["nodes"][1][0], over), d5["nodes"][1]])
    vr_y = over + 0.6
    b.wire("Metal1", [d12["nodes"][2], (d12["nodes"][2][0], vr_y), (7.45, vr_y),
                      (7.45, d12["y_end"] - 0.1)])
    vss5 = d5["nodes"][0]
    b.rect("Metal1", 5.87, vss5[1] - 0.15, vss5[0], vss5[1] + 0.12)
    joint = d12["gates"][12][1]
    b.rect("Metal1", 4.47, joint - 0.3, 6.03, joint + 1.5)
    to_rail(b, "VSS", vss5)

    # start-up pull-up XSA1..XSA5
    sa12 = turned_stack(b, 10.2, 2.0, "p", 0.15, [40, 40], well=False)
    sa34 = turned_stack(b, 11.05, 2.0, "p", 0.15, [40, 40], gate_side="bottom", well=False)
    sa5 = turned_stack(b, 12.1, sa12["y_end"] - 40.74, "p", 0.15, [40], gate_side="bottom",
                 well=False)
    ntap(t, 2.0, 12.8, sa12["y_end"] - 2.0, well=False)
    b.rect("NWell", 9.8, 1.615, 13.4, sa12["y_end"] + 0.385)
    b.rect("pSD", 9.945, 1.82, 12.55, sa12["y_end"] + 0.18)
    b.wire("Metal1", [sa12["nodes"][0], (sa12["nodes"][0][0], under),
                      (sa34["nodes"][0][0], under), sa34["nodes"][0]])
    b.wire("Metal1", [sa34["nodes"][2], (sa34["nodes"][2][0], over + 12.0),
                      (sa5["nodes"][1][0], over + 12.0), sa5["nodes"][1]])
    b.wire("Metal1", [sa5["nodes"][0], (12.95, sa5["nodes"][0][1])])
    joint = sa5["gates"][1][1]
    b.rect("Metal1", 10.62, joint - 1.4, 11.83, joint + 0.2)
    b.wire("Metal1", [(d12["nodes"][2][0], vr_y), (10.7, vr_y), (10.7, vr_y - 0.4)])
    to_rail(b, "VDD", (12.95, sa12["y_end"] - 0.5))

    # PMOS mirror XP0..XP2, XO1..XO3
    # The core units sit in the middle row, between the three output units.
    mirror_x = 15.2
    row1 = stack(b, mirror_x, 94.0, "p", 4.0, [8, 8], contacts=[1], gate_side="bottom", well=False)
    row2 = stack(b, mirror_x, 89.3, "p", 4.0, [8, 8], contacts=[1], well=False)
    row3 = stack(b, mirror_x, 84.4, "p", 4.0, [8, 8], contacts=[1], well=False)
    ntap(t, 84.4, 14.3, 13.6, well=False)
    b.rect("NWell", 14.06, 84.09, row1["x_end"] + 0.31, 98.31)
    b.rect("pSD", mirror_x - 0.18, 84.1, row1["x_end"] + 0.18, 98.3)
    p_bar = mirror_x + 17.5
    b.wire("Metal1", [(mirror_x + 15.5, 93.65), (p_bar, 93.65), (p_bar, 88.75),
                      (mirror_x + 15.5, 88.75)])
    b.rect("Metal1", mirror_x - 0.005, 93.2, mirror_x + 0.3, 93.73)
    b.wire("Metal1", [(mirror_x + 8.53, 86.4), (mirror_x + 8.53, 96.0)], 0.31)
    hop(b, mirror_x + 8.53, 97.7, "Metal1", "Metal3")
    hop(b, 14.45, 97.7, "Metal1", "Metal3")
    for x in (mirror_x + 8.53, 14.45):
        b.wire("Metal3", [(x, 97.7), (x, BOD_HEIGHT - 0.5)])
    b.wire("Metal1", [(mirror_x + 0.15, 84.5), (mirror_x + 0.15, 84.0),
                      (mirror_x + 16.91, 84.0), (mirror_x + 16.91, 84.5)])

    # weak-inversion pair MD, MC and KC
    mc = stack(b, 33.2, 82.3, "n", 16.0, [16], gate_side="bottom")
    md = stack(b, 33.2, 79.6, "n", 2.0, [16])
    kc = stack(b, 33.2, 68.5, "n", 10.0, [10])
    ptap(t, 68.5, 50.5, 29.5)
    b.rect("Metal1", 33.195, 81.5, 33.505, 82.03)
    b.wire("Metal1", [md["nodes"][1], (50.65, md["nodes"][1][1])])

    # start-up
    sd = stack(b, 16.0, 74.0, "n", 1.0, [4, 0.5], contacts=[1], gates="each")
    xin = stack(b, 23.0, 74.0, "n", 0.15, [0.5], gates="each")
    xip = stack(b, 23.0, 80.0, "p", 0.15, [0.5], gates="each", gate_side="bottom", well=False)
    xms = stack(b, 25.5, 80.0, "p", 0.3, [0.5], gates="each", gate_side="bottom", well=False)
    b.rect("NWell", 22.5, 79.6, 27.3, 84.09)
    ptap(b, 15.6, 72.6, 11.6)
    b.wire("Metal1", [sd["nodes"][2], (sd["nodes"][2][0], 72.75)])
    b.wire("Metal1", [xin["nodes"][0], (xin["nodes"][0][0], 72.75)])
    b.wire("Metal1", [xms["nodes"][1], (xms["nodes"][1][0], 72.75)])
    b.wire("Metal1", [xin["nodes"][1], xip["nodes"][1], (24.09, xms["gates"][0][1]),
                      xms["gates"][0]])
    hop(b, 23.15, 80.25, "Metal1", "Metal2")
    b.wire("Metal2", [(23.15, 80.25), (23.15, 86.4)])
    hop(b, 23.15, 86.4, "Metal1", "Metal2")
    b.wire("Metal1", [(23.15, 86.4), (mirror_x + 8.53, 86.4)])
    across(b, "st", 78.0, [(10.275, sa12["nodes"][2][1]), sd["nodes"][0], xip["gates"][0],
                          xin["gates"][0]])
    along(b, "VSS", 54.4, [(26.8, 72.75), (50.65, 75.0)])

    # reference nets
    h_bar = mc["gates"][0][1]
    hop(b, row2["nodes"][2][0], 91.3, "Metal1", "Metal2")
    b.wire("Metal2", [(row2["nodes"][2][0], 91.3), (row2["nodes"][2][0], h_bar)])
    hop(b, row2["nodes"][2][0], h_bar, "Metal1", "Metal2")
    b.wire("Metal1", [(row2["nodes"][2][0], h_bar), mc["gates"][0]])
    k_top = (33.35, 90.3)
    hop(b, 33.35, 73.5, "Metal1", "Metal2")
    hop(b, 33.35, 90.3, "Metal1", "Metal2")
    b.wire("Metal2", [(33.35, 73.5), k_top])
    across(b, "g", 96.5, [(row1["nodes"][2][0], 96.5), kc["gates"][1], sd["gates"][0],
                         [(1.5, 89.52), (0.6, 89.52)]])
    across(b, "x", 93.6, [(mc["nodes"][1][0], 93.6), x_top])
    across(b, "p", 88.75, [(kc["nodes"][1][0], 73.5), (p_bar, 88.75), (25.65, 80.15)])

    # held gate: PMOS mirror XM3/XM4 as eight 6 um fingers, ABBAABBA
    amp = stack(b, 15.5, 60.5, "p", 6.0, [2] * 8, contacts=range(1, 8), gate_side="bottom",
                well=False)
    xdg = stack(b, 36.0, 62.0, "p", 0.15, [4, 4, 4], contacts=[1, 2], well=False)
    b.rect("NWell", 15.19, 60.19, 50.1, 67.5)
    ntap(b, 15.5, 66.9, 34.3, well=False)
    for k in (1, 3, 5, 7):
        b.wire("Metal1", [amp["nodes"][k], (amp["nodes"][k][0], 67.05)])
    for k in (1, 3):
        b.wire("Metal1", [xdg["nodes"][k], (xdg["nodes"][k][0], 67.05)])
    b.rect("Metal1", 15.69, 60.07, amp["nodes"][8][0] + 0.155, 60.23)
    for k in (0, 4, 8):
        b.rect("Metal1", amp["nodes"][k][0] - 0.155, 60.1, amp["nodes"][k][0] + 0.155, 60.55)
    b.rect("Metal1", xdg["nodes"][2][0] - 0.155, 62.0, xdg["nodes"][2][0] + 0.3, 62.58)
    along(b, "VDD", 55.6, [(49.6, 67.05)])

    # input pair XM1/XM2
    pair = stack(b, 15.5, 56.6, "n", 2.0, [6, 6], contacts=[1], gates="each")
    b.wire("Metal1", [pair["nodes"][2], (pair["nodes"][2][0], 60.15)])

    # n3 sinks: XSG as two strapped 24-gate rows, XSH as one
    # Every inner node of XSG is strapped across the two rows, so each position is two
    # 0.3 um devices in parallel, as the schematic's two fingers are.
    sg_a = stack(b, 15.5, 52.0, "n", 0.3, [0.13] * 24, contacts=range(1, 24),
                 gate_side="bottom")
    sg_b = stack(b, 15.5, 52.8, "n", 0.3, [0.13] * 24, contacts=range(1, 24))
    for x, _ in sg_a["nodes"].values():
        b.rect("Metal1", x - 0.155, 52.0, x + 0.155, 53.1)
    for k in range(24):
        gate_x = sg_a["nodes"][k][0] + 0.22
        b.rect("GatPoly", gate_x, 52.3, gate_x + 0.13, 52.8)
    sh = stack(b, 30.1, 52.0, "n", 0.3, [0.13] * 24, gate_side="bottom")
    b.rect("GatPoly", 29.0, 51.5, 30.6, 51.8)
    vss_sg = sg_a["nodes"][24]
    b.wire("Metal1", [sh["nodes"][0], vss_sg, (vss_sg[0], 50.75)])
    ptap(b, 15.5, 50.6, 34.0)
    along(b, "VSS", 54.4, [(49.3, 50.75)])

    # n1 units: XPLN, XT1/XT2, XCT1/XCT2, XFS1/XFS2 on one diffusion
    n1 = stack(b, 39.0, 56.6, "n", 2.0, [0.13] * 28, contacts=range(4, 28, 4))
    for k in (4, 12, 20, 28):
        b.wire("Metal1", [n1["nodes"][k], (n1["nodes"][k][0], 50.75)])

    # held gate nets
    across(b, "G", 64.0, [pair["nodes"][0], (15.65, 52.55), (amp["nodes"][2][0], 64.0),
                         (amp["nodes"][6][0], 64.0), xdg["nodes"][2]])
    across(b, "VR", 71.91, [(10.7, 71.91), (mirror_x + 0.15, 86.4), (mirror_x + 0.15, 96.0),
                            sd["gates"][1], pair["gates"][0]])
    across(b, "tail", 57.6, [pair["nodes"][1], n1["nodes"][8]])
    across(b, "VH", 55.0, [pair["gates"][1], xdg["nodes"][0], sh["nodes"][24],
                           ("Metal2", 50.02, 55.0)])

    # comparator
    ptap(b, 17.0, 1.5, 36.0)
    c78 = stack(b, 33.5, 2.4, "n", 1.0, [4, 4], contacts=[1])
    c12 = stack(b, 43.3, 2.4, "n", 2.0, [4, 4], contacts=[1], gates="each")
    c35 = stack(b, 33.5, 6.0, "p", 1.0, [4, 4], contacts=[1], well=False)
    c46 = stack(b, 43.3, 6.0, "p", 1.0, [4, 4], contacts=[1], well=False)
    hy = stack(b, 31.0, 6.0, "p", 0.3, [0.13], gates="each", well=False)
    b.rect("NWell", 30.6, 5.69, 52.8, 8.35)
    ntap(b, 31.0, 7.8, 21.5, well=False)
    for bar_y, unit in ((3.75, c78), (7.35, c35), (7.35, c46)):
        end = unit["nodes"][2]
        b.rect("Metal1", unit["gates"][-1][0], bar_y - 0.08, end[0] + 0.155, bar_y + 0.08)
        b.rect("Metal1", end[0] - 0.155, min(end[1], bar_y), end[0] + 0.155, max(end[1], bar_y))
    b.wire("Metal1", [c78["nodes"][1], (38.03, 1.65)])
    b.wire("Metal1", [c35["nodes"][2], (42.41, 5.2), (43.45, 5.2), c12["nodes"][0]])
    b.wire("Metal1", [c12["nodes"][2], c46["nodes"][2]])
    hop(b, 42.41, 2.9, "Metal1", "Metal2")
    hop(b, 43.45, 6.5, "Metal1", "Metal2")
    b.wire("Metal2", [(42.41, 2.9), (42.41, 4.75), (43.45, 4.75), (43.45, 6.5)])
    hop(b, 33.65, 2.9, "Metal1", "Metal2")
    hop(b, 33.65, 6.5, "Metal1", "Metal2")
    b.wire("Metal2", [(33.65, 2.9), (33.65, 6.5)])
    for x in (38.03, 47.83):
        hop(b, x, 6.5, "Metal1", "Metal2")
        hop(b, x, 7.95, "Metal1", "Metal2")
        b.wire("Metal2", [(x, 6.5), (x, 7.95)])
    b.wire("Metal1", [(15.95, 8.8), (15.95, 7.95), (31.1, 7.95)])
    along(b, "VDD", 55.6, [(52.3, 7.95)])
    for x in (17.3, 30.0, 52.7):
        to_rail(b, "VSS", (x, 1.65))

    # power-loss delay XPF1..XPF4
    pf = turned_stack(b, 15.0, 8.7, "p", 0.15, [10] * 4, gate_side="bottom", well=False)
    ntap(t, 8.7, 15.8, pf["y_end"] - 8.7, well=False)
    b.rect("NWell", 14.5, 8.3, 16.34, pf["y_end"] + 0.31)
    b.wire("Metal1", [pf["nodes"][0], (15.95, pf["nodes"][0][1])])
    b.wire("Metal1", [pf["gates"][0], (14.65, 1.65), (17.3, 1.65)])

    # NMOS row of the logic
    nmos_y = 13.2
    ptap(b, 17.0, 12.0, 36.0)
    o1n = stack(b, 17.2, nmos_y, "n", 1.0, [0.13], gates="each")
    g12n = stack(b, 18.8, nmos_y, "n", 0.15, [0.13, 0.13], contacts=[1], gates="each")
    c12n = stack(b, 21.0, nmos_y, "n", 0.3, [0.13] * 3, contacts=[1, 2], gates="each")
    dn = stack(b, 23.4, nmos_y, "n", 0.15, [0.13, 8], contacts=[1], gates="each")
    tn = stack(b, 33.4, nmos_y, "n", 0.6, [0.13], gates="each")
    fn = stack(b, 34.9, nmos_y, "n", 0.3, [0.13], gates="each")
    i1n = stack(b, 36.5, nmos_y, "n", 0.15, [0.13], gates="each")
    pvn = stack(b, 38.1, nmos_y, "n", 0.3, [0.13] * 3, contacts=[2])
    hrn = stack(b, 40.4, nmos_y, "n", 0.3, [0.13] * 3, contacts=[2])
    qvn = stack(b, 42.7, nmos_y, "n", 1.0, [0.13] * 3, contacts=[1, 2], gates="each")
    for unit, k in ((o1n, 1), (g12n, 1), (c12n, 2), (dn, 1), (tn, 1), (i1n, 1), (pvn, 2),
                    (hrn, 2), (qvn, 2)):
        b.wire("Metal1", [unit["nodes"][k], (unit["nodes"][k][0], 12.15)])
    along(b, "VSS", 54.4, [(52.8, 12.15)])

    # PMOS rows of the logic
    pmos_y = 22.8
    o1p = stack(b, 17.2, pmos_y, "p", 0.3, [0.13], gates="each", gate_side="bottom", well=False)
    o2p = stack(b, 18.6, pmos_y, "p", 0.15, [10], gates="each", gate_side="bottom", well=False)
    c12p = stack(b, 29.9, pmos_y, "p", 2.0, [0.13, 0.13], contacts=[1], gates="each",
                 gate_side="bottom", well=False)
    g12p = stack(b, 31.8, pmos_y, "p", 0.3, [0.13] * 3, contacts=[1, 2], gates="each",
                 gate_side="bottom", well=False)
    dp = stack(b, 34.5, pmos_y, "p", 0.3, [0.13, 0.13], contacts=[1], gates="each",
               gate_side="bottom", well=False)
    e12p = stack(b, 36.5, pmos_y, "p", 0.15, [0.13, 0.13], contacts=[1], gates="each",
                 gate_side="bottom", well=False)
    qpp = stack(b, 38.5, pmos_y, "p", 0.15, [0.5, 4], contacts=[1], gates="each",
                gate_side="bottom", well=False)
    i1p = stack(b, 45.1, pmos_y, "p", 0.6, [0.13], gates="each", gate_side="bottom", well=False)
    b.rect("NWell", 16.34, pmos_y - 0.4, 46.3, pmos_y + 2.9)
    ntap(b, 17.2, pmos_y + 2.35, 28.8, well=False)
    for unit, k in ((o1p, 0), (c12p, 1), (g12p, 2), (dp, 1), (e12p, 1), (qpp, 1), (i1p, 1)):
        b.wire("Metal1", [unit["nodes"][k], (unit["nodes"][k][0], pmos_y + 2.5)])
    b.wire("Metal1", [(o1p["nodes"][1][0], pmos_y + 0.1), (o2p["nodes"][0][0], pmos_y + 0.1)])
    b.rect("pSD", 17.02, pmos_y - 0.3, 46.09, pmos_y + 2.3)

    charger_y = 27.5
    hcp = stack(b, 17.2, charger_y, "p", 0.3, [2] * 11, contacts=[1], gate_side="bottom",
                well=False)
    b.rect("NWell", 16.34, charger_y - 0.4, hcp["x_end"] + 0.31, charger_y + 1.3)
    ntap(b, 17.2, charger_y + 0.7, 24.6, well=False)
    b.wire("Metal1", [hcp["nodes"][1], (hcp["nodes"][1][0], charger_y + 0.85)])
    b.rect("Metal1", 17.195, charger_y - 0.35, 17.6, charger_y + 0.15)
    hb = stack(b, 48.5, charger_y, "p", 1.0, [0.2], gates="each", well=False)
    ntap(b, 49.9, charger_y + 0.2, 0.6, well=False)
    b.rect("NWell", 48.19, charger_y - 0.31, 50.74, charger_y + 1.31)
    b.wire("Metal1", [hb["nodes"][1], (50.2, charger_y + 0.35)])
    b.rect("Metal1", 48.785, charger_y + 1.355, 49.31, charger_y + 1.665)
    b.wire("Metal1", [(49.23, charger_y + 1.4), (49.23, charger_y + 0.9)])
    b.wire("Metal1", [hcp["nodes"][11], (48.65, charger_y + 0.15)])

    # divider, XT1 as 19 segments, XTH as two, XB as 56
    # XTH is split into two segments so that the taps t1 and VDIV both land at
    # the bottom, next to the comparator.
    xth = 36
    lengths = [95] * 19 + [xth] * 2 + [95] * 56
    # XTH's ends need 0.25 um more room from the SalBlock of the long segments beside it
    seg_x = [DIV_X + SEG_PITCH * i + 0.25 * (i > 18) + 0.25 * (i > 20)
             for i in range(len(lengths))]
    for x, length in zip(seg_x, lengths):
        pcell(b, "rhigh", {"w": "0.5u", "l": "%gu" % length}, x, 2.5)
    for i in (18, 20):
        for layer in ("pSD", "nSD", "EXTBlock"):
            b.rect(layer, seg_x[i] + 0.5, 1.89, seg_x[i + 1], 2.5 + xth + 0.61)
        b.rect("SalBlock", seg_x[i] + 0.5, 2.5, seg_x[i + 1], 2.5 + xth)
    for i in range(len(lengths) - 1):
        y = 2.22 if i % 2 == 0 else 2.5 + min(lengths[i], lengths[i + 1]) + 0.28
        b.rect("Metal1", seg_x[i] + 0.02, y - 0.13, seg_x[i + 1] + 0.48, y + 0.13)
    hop(b, seg_x[0] + 0.25, 97.78, "Metal1", "Metal3")
    b.wire("Metal3", [(seg_x[0] + 0.25, 97.78), (seg_x[0] + 0.25, BOD_HEIGHT - 0.5)])
    to_rail(b, "VSS", (seg_x[-1] + 0.25, 2.22))
    t1_tap = (seg_x[18] + 0.6, 2.22)
    vdiv_tap = (seg_x[20] + 0.6, 2.22)

    # capacitors
    xch_top, xch_bottom = mim(b, 18.5, 2.5, 30.5, 30.5)
    xqc_top, xqc_bottom = mim(b, 51.0, 20.3, 2.6, 2.6)
    xcf_top, xcf_bottom = mim(b, 51.0, 31.0, 2.0, 2.0)
    # The 2 um plate is narrower than TopMetal1 may be, so the lead covers it whole.
    b.rect("TopMetal1", 51.37, 31.18, 52.63, 32.82)
    xce_top, xce_bottom = mim(b, 51.0, 34.9, 2.6, 2.6)
    xct_top, xct_bottom = mim(b, 51.0, 39.4, 2.6, 2.6)
    xchd_top, xchd_bottom = mim(b, 60.0, 19.0, 15.5, 15.5)
    xcn_top, xcn_bottom = mim(b, 60.0, 36.3, 16.0, 16.0)
    xcpf_top, xcpf_bottom = mim(b, 60.0, 54.2, 12.0, 12.0)
    for x, y in (xch_top, xcf_top, xce_top, xct_top, xchd_top, xcn_top, xcpf_top, xch_bottom,
                 xcf_bottom, xce_bottom, xct_bottom):
        hop(b, x, y, "Metal3", "Metal4")
    for spot in (xchd_bottom, xcn_bottom, xcpf_bottom):
        hop(b, spot[0], spot[1], "Metal2", "Metal4")
    b.wire("Metal2", [(59.7, 0.5), xcpf_bottom])
    hop(b, 59.7, 0.5, "Metal2", "Metal3")
    for spot in (xcf_bottom, xce_bottom, xct_bottom):
        along(b, "VSS", 54.4, [("Metal3",) + spot])
    hop(b, xqc_top[0], xqc_top[1], "Metal2", "Metal4")
    b.wire("Metal3", [xch_bottom, (xch_bottom[0], 0.5)])
    hop(b, 50.7, 21.9, "Metal3", "Metal4")
    b.wire("Metal3", [(50.7, 21.9), (44.65, 21.9)])
    hop(b, 44.65, 21.9, "Metal1", "Metal3")

    # comparator and divider nets
    across(b, "VDIV", 8.7, [[hy["nodes"][1], (32.2, 6.15)], c12["gates"][0], vdiv_tap])
    across(b, "t1", 9.3, [[hy["nodes"][0], (30.7, 6.15)], t1_tap])
    b.wire("Metal2", [(33.65, 6.5), (33.65, 7.4), (33.0, 7.4), (33.0, 9.9)])
    b.wire("Metal1", [c12["nodes"][1], (47.83, 5.45)])
    hop(b, 47.83, 5.45, "Metal1", "Metal2")
    b.wire("Metal2", [(47.83, 5.45), (46.3, 5.45), (46.3, 56.2)])
    across(b, "ct", 56.2, [("Metal2", 46.3, 56.2), n1["nodes"][16]])
    hop(b, 50.02, 4.91, "Metal1", "Metal2")
    b.wire("Metal2", [(50.02, 4.91), (50.02, 55.0)])
    b.wire("Metal2", [(50.02, xch_top[1]), xch_top])
    hop(b, xch_top[0], xch_top[1], "Metal2", "Metal3")

    # logic nets
    # NMOS drains go down to trunks below the rows, gates to trunks between the rows and
    # PMOS drains up, and each net's trunks meet in a free column.
    b.rect("Metal1", 17.53, 14.71, 17.71, 22.29)
    b.wire("Metal1", [(17.62, 15.8), (18.2, 15.8)])
    b.wire("Metal1", [tn["gates"][0], (33.805, 21.7), (34.15, 21.7), (34.15, 22.95),
                      g12p["nodes"][3]])
    b.wire("Metal1", [hrn["nodes"][3], (42.0, 22.29), qpp["gates"][1]])
    b.wire("Metal1", [pvn["nodes"][3], hrn["nodes"][0]])
    b.rect("Metal1", 42.95, 14.555, 43.77, 14.865)
    b.rect("Metal1", 44.38, 13.2, 44.73, 14.2)
    b.wire("Metal1", [(44.65, 14.2), (44.65, 22.875), qpp["nodes"][2]])
    b.wire("Metal1", [qvn["gates"][1], (43.615, 15.5), (44.65, 15.5)])
    b.rect("Metal1", 32.65, 21.845, 33.53, 22.155)
    b.rect("Metal1", 23.145, 21.845, 24.125, 22.155)

    def nmos_gate(unit, k):
        return rise(b, unit["gates"][k], 14.45)

    def pmos_gate(unit, k):
        return rise(b, unit["gates"][k], 22.0)

    across(b, "GOOD", 9.9, [g12n["nodes"][0], g12n["nodes"][2], (24.5, 9.9)])
    across(b, "GOOD", 28.4, [("Metal3", 24.5, 9.9), g12p["nodes"][0], ("Metal3", 0.5, 28.4)])
    across(b, "CLR", 10.5, [c12n["nodes"][0], (25.05, 10.5)])
    across(b, "CLR", 15.8, [("Metal3", 25.05, 10.5), (18.2, 15.8), nmos_gate(g12n, 0),
                            pmos_gate(g12p, 0)])
    across(b, "CLR", 27.2, [("Metal3", 25.05, 15.8), c12p["nodes"][0], c12p["nodes"][2],
                            ("Metal3", 0.5, 27.2)])
    across(b, "CLRN", 26.0, [o1n["nodes"][0], o2p["nodes"][1], ("Metal3", 0.5, 26.0),
                             ("Metal3", 56.6, 26.0)])
    across(b, "CLRN", 44.0, [("Metal3", 56.6, 26.0), ("Metal4",) + xcn_top])
    across(b, "HE", 11.1, [c12n["nodes"][3], (25.6, 11.1)])
    across(b, "HE", 17.6, [("Metal3", 25.6, 11.1), nmos_gate(c12n, 1), pmos_gate(c12p, 1)])
    across(b, "HE", xce_top[1], [("Metal3", 25.6, 17.6), e12p["nodes"][0],
                                 ("Metal4",) + xce_top])
    across(b, "PFN", 11.7, [dn["nodes"][0], (26.15, 11.7)])
    across(b, "PFN", 19.4, [("Metal3", 26.15, 11.7), nmos_gate(pvn, 0)])
    across(b, "PFN", 27.8, [("Metal3", 26.15, 19.4), dp["nodes"][0]])
    across(b, "HD", 11.7, [dn["nodes"][2], (26.7, 11.7)])
    across(b, "HD", 18.8, [("Metal3", 26.7, 11.7), nmos_gate(c12n, 2), pmos_gate(e12p, 0)])
    across(b, "HD", 26.6, [("Metal3", 26.7, 18.8), dp["nodes"][2]])
    across(b, "TRIP", 10.5, [tn["nodes"][0], hy["gates"][0], (27.25, 10.5)])
    across(b, "TRIP", 20.0, [("Metal3", 27.25, 10.5), nmos_gate(hrn, 0), pmos_gate(e12p, 1)])
    across(b, "TRIP", 29.0, [("Metal3", 27.25, 20.0), qpp["nodes"][0]])
    across(b, "F", 11.1, [fn["nodes"][0], (27.8, 11.1)])
    across(b, "F", 20.6, [("Metal3", 27.8, 11.1), (33.805, 20.6), pmos_gate(qpp, 0),
                          (48.7, 20.6)])
    across(b, "F", xcf_top[1], [("Metal3", 48.7, 20.6), ("Metal4",) + xcf_top])
    across(b, "fn", 11.1, [fn["nodes"][1], (47.5, 11.1)])
    b.wire("Metal2", [(47.5, 11.1), (47.5, 56.3), (47.79, 56.3), n1["nodes"][24]])
    hop(b, n1["nodes"][24][0], n1["nodes"][24][1], "Metal1", "Metal2")
    across(b, "VSN", 10.5, [i1n["nodes"][0], (46.9, 10.5)])
    across(b, "VSN", 16.4, [("Metal3", 46.9, 10.5), nmos_gate(g12n, 1), nmos_gate(fn, 0),
                            pmos_gate(g12p, 1)])
    across(b, "VSN", 26.6, [("Metal3", 46.9, 16.4), i1p["nodes"][0]])
    across(b, "VS", 9.9, [("Metal2", 33.0, 9.9), pvn["nodes"][0], qvn["nodes"][0]])
    across(b, "VS", 15.22, [("Metal3", 42.85, 9.9), nmos_gate(i1n, 0), pmos_gate(i1p, 0)])
    across(b, "H", 11.7, [hrn["nodes"][0], (48.1, 11.7)])
    across(b, "H", 21.2, [("Metal3", 48.1, 11.7), nmos_gate(dn, 1), pmos_gate(dp, 1)])
    across(b, "H", xchd_top[1], [("Metal3", 48.1, 21.2), ("Metal4",) + xchd_top])
    across(b, "H", 29.01, [("Metal3", 48.1, xchd_top[1]), (49.23, 29.01)])
    across(b, "TN", 17.0, [nmos_gate(c12n, 0), pmos_gate(c12p, 0), (42.0, 17.0)])
    across(b, "TN", xct_top[1], [("Metal3", 42.0, 17.0), e12p["nodes"][2],
                                 ("Metal4",) + xct_top])
    across(b, "VH", 15.8, [qvn["gates"][2], ("Metal2", 50.02, 15.8)])
    across(b, "PF", 18.2, [nmos_gate(dn, 0), pmos_gate(dp, 0), ("Metal2", 15.2, 18.2)])
    b.wire("Metal2", [(15.2, 18.2), (15.2, 49.83), (15.075, 49.83), (15.075, 60.0)])
    hop(b, 15.075, 49.83, "Metal1", "Metal2")
    across(b, "PF", 60.0, [("Metal2", 15.075, 60.0), ("Metal4",) + xcpf_top])
    across(b, "VSS", 15.22, [pf["gates"][2], (23.3, 22.0)])
    across(b, "PL", 56.2, [hcp["nodes"][0], n1["nodes"][0]])
    across(b, "NB", 58.95, [n1["gates"][0], ("Metal3", 0.5, 58.95)])
    across(b, "NG3H", 51.65, [sg_a["gates"][0], ("Metal3", 0.5, 51.65)])
    along(b, "VDD", 55.6, [(43.9, pmos_y + 2.5), (40.9, charger_y + 0.85)])
    for net, y in (("GOOD", 28.4), ("CLR", 27.2), ("CLRN", 26.0), ("NG3H", 51.65), ("NB", 58.95)):
        b.box("Metal3", 0.5, y, 0.5, 0.5)
        b.port(net, "Metal3", 0.5, y)

    # supply straps
    b.rect("Metal2", 54.0, 0.5, 54.8, BOD_HEIGHT - 1.2)
    b.rect("Metal2", 55.2, 1.2, 56.0, BOD_HEIGHT - 0.5)
    hop(b, 54.4, 0.5, "Metal2", "Metal3")
    hop(b, 55.6, BOD_HEIGHT - 0.5, "Metal2", "Metal3")

    # rails
    b.rect("Metal3", 0, 0, BOD_WIDTH, 1.0)
    b.rect("Metal3", 0, BOD_HEIGHT - 1.0, BOD_WIDTH, BOD_HEIGHT)
    b.port("VSS", "Metal3", 0.5, 0.5)
    b.port("VDD", "Metal3", 0.5, BOD_HEIGHT - 0.5)
    return b


# ---- timing-node trigger ----

SCHMITT_WIDTH = 34.2
SCHMITT_HEIGHT = 12.6
Y_N = 2.0                                     # NMOS row, Activ bottom
TRACK = [4.0 + 0.5 * k for k in range(7)]     # Metal2 channel, see below
Y_P = 8.0                                     # PMOS row, Activ bottom
Y_STRAP = 9.2                                 # VDD strap under the long PMOS
Y_LONG = 9.75                                 # long PMOS row, XH's Activ bottom
Y_VDD = SCHMITT_HEIGHT - 1.0
EDGE_X = SCHMITT_WIDTH - 0.35                         # right-hand port column

# channel tracks, bottom up
#   0  NG3H, feed, SOUTN, QUAL, LQN, RESET_N
#   1  SHIFT, DELAY, CLEARN, DRIVEN
#   2  SOUT, DELAYN, SETN
#   3  VSS, CLR
#   4  LQ
#   5  NB
#   6  GOOD


def node_via(b, x, y):
    """Diffusion pad (Metal1) up to a Metal3 pad."""
    b.box("Via1", x, y, 0.19, 0.19)
    b.box("Metal2", x, y, 0.3, 0.5)
    b.box("Via2", x, y, 0.19, 0.19)
    b.box("Metal3", x, y, 0.3, 0.5)


def via1(b, x, y):
    b.box("Metal1", x, y, 0.29, 0.29)
    b.box("Via1", x, y, 0.19, 0.19)


def via2(b, x, y):
    b.box("Via2", x, y, 0.19, 0.19)


def vertical(b, layer, x, y0, y1, width=None):
    width = width or {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2}[layer]
    b.rect(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def track(b, k, x0, x1):
    b.rect("Metal2", x0 - 0.15, TRACK[k] - 0.1, x1 + 0.15, TRACK[k] + 0.1)


def node_to_track(b, x, y, k):
    """N or P diffusion node to a track on Metal3."""
    node_via(b, x, y)
    t = TRACK[k]
    end = t + 0.145 if t > y else t - 0.145
    vertical(b, "Metal3", x, y, end)
    via2(b, x, t)


def gate_to_track(b, x, y, k):
    """N or P gate pad to a track on Metal1."""
    t = TRACK[k]
    vertical(b, "Metal1", x, y, t)
    via1(b, x, t)


def pair_column(b, layer, x, y0, y1, k):
    """An N and a P terminal at one x, joined across the channel, with a via to track k."""
    vertical(b, layer, x, y0, y1)
    (via1 if layer == "Metal1" else via2)(b, x, TRACK[k])


def vss_drop(b, x, y):
    vertical(b, "Metal1", x, 0.5, y, 0.2)


def vdd_rise(b, x, y, top=Y_STRAP + 0.3):
    vertical(b, "Metal1", x, y, top, 0.2)


def jumper(b, x, y0, y1):
    """Metal2 between two Metal1 pads at one x."""
    via1(b, x, y0)
    via1(b, x, y1)
    vertical(b, "Metal2", x, y0 - 0.145, y1 + 0.145)


def small_mim(b, x, y, size):
    """mim() for a cap under 2.5 um: TopMetal1 widened to its 1.64 um minimum over the plate."""
    top, bottom = mim(b, x, y, size, size)
    b.rect("TopMetal1", x + size / 2 - 0.82, top[1] - 0.82, x + size, top[1] + 0.82)
    return top, bottom


def narrow_pads(b, nodes, width=0.26):
    """Swap stack()'s 0.31 um node pads for narrower ones of the same height."""
    shapes = b.cell.shapes(b.layer("Metal1"))
    for (x, y) in nodes:
        spot = pya.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01)
        for shape in list(shapes.each_overlapping(spot)):
            box = shape.dbox
            if abs(box.width() - M1_PAD) < 0.001 and abs(box.center().x - x) < 0.001:
                b.rect("Metal1", x - width / 2, box.bottom, x + width / 2, box.top)
                shapes.erase(shape)


def cap_via(b, x, y):
    b.box("Via3", x, y, 0.19, 0.19)
    b.box("Metal3", x, y, 0.3, 0.5)


def edge_port(b, net, y, pad_y=None):
    """Track or line on Metal2 at y, up to a Metal3 port pad on the right edge."""
    pad_y = y if pad_y is None else pad_y
    via2(b, EDGE_X, y)
    b.box("Metal3", EDGE_X, pad_y, 0.5, 0.5)
    b.port(net, "Metal3", EDGE_X, pad_y)


def inverter(b, x, wn, wp, gate_column, out_column):
    """NMOS under PMOS, gates joined on Metal1 and the output on Metal3."""
    n = stack(b, x, Y_N, "n", wn, [0.13])
    p = stack(b, x, Y_P, "p", wp, [0.13], gate_side="bottom", well=False)
    vss_drop(b, *n["nodes"][0])
    vdd_rise(b, *p["nodes"][0])
    pair_column(b, "Metal1", n["gates"][0][0], n["gates"][0][1], p["gates"][0][1], gate_column)
    node_via(b, *n["nodes"][1])
    node_via(b, *p["nodes"][1])
    pair_column(b, "Metal3", n["nodes"][1][0], n["nodes"][1][1], p["nodes"][1][1], out_column)
    return n, p


def draw_schmitt(layout):
    b = Block(layout, "aitset_schmitt")

    # rails and ties
    for layer in ("Metal1", "Metal2", "Metal3"):
        b.rect(layer, 0, 0, SCHMITT_WIDTH, 1.0)
        b.rect(layer, 0, Y_VDD, SCHMITT_WIDTH, SCHMITT_HEIGHT)
    ptap(b, 0.5, 0.5, SCHMITT_WIDTH - 1.0)
    ntap(b, 0.5, Y_VDD + 0.35, SCHMITT_WIDTH - 1.0, well=False)
    for k in range(int(SCHMITT_WIDTH) - 1):
        for y in (0.22, Y_VDD + 0.2):
            b.box("Via1", 1.0 + k, y, 0.19, 0.19)
            b.box("Via2", 1.0 + k, y, 0.19, 0.19)
    b.rect("NWell", 0, Y_P - 0.75, SCHMITT_WIDTH, SCHMITT_HEIGHT)
    b.rect("Metal1", 0.6, Y_STRAP, 28.25, Y_STRAP + 0.3)
    b.rect("pSD", 0.7, Y_P - 0.3, SCHMITT_WIDTH - 0.5, Y_P + 3.3)
    for x in (2.5, 15.8):
        vertical(b, "Metal1", x, Y_STRAP, Y_VDD, 0.3)
    b.port("VSS", "Metal3", SCHMITT_WIDTH / 2, 0.5)
    b.port("VDD", "Metal3", SCHMITT_WIDTH / 2, SCHMITT_HEIGHT - 0.5)

    # level shift
    xf = stack(b, 1.0, Y_N, "n", 0.15, [0.13, 0.13])
    vdd_x, vdd_y = xf["nodes"][0]
    node_via(b, vdd_x, vdd_y)
    vertical(b, "Metal3", vdd_x, vdd_y, Y_VDD + 0.5)
    gx, gy = xf["gates"][0]
    tnode = (0.35, gy)
    b.wire("Metal1", [tnode, (gx, gy)])
    via1(b, *tnode)
    b.box("Metal2", tnode[0], gy, 0.3, 0.5)
    via2(b, *tnode)
    b.box("Metal3", tnode[0], gy, 0.5, 0.5)
    b.port("TNODE", "Metal3", *tnode)

    n3 = stack(b, 2.48, Y_N, "n", 0.3, [0.13] * 24)
    shift_x, shift_y = xf["nodes"][2]
    b.wire("Metal1", [(shift_x, Y_N + 0.1), (n3["nodes"][0][0], Y_N + 0.1)])
    node_to_track(b, shift_x, shift_y, 1)
    vss_x, vss_y = n3["nodes"][24]
    vss_drop(b, vss_x, vss_y)
    gx, gy = n3["gates"][0]
    gate_to_track(b, gx, gy, 0)
    track(b, 0, 0.35, gx)
    via2(b, 0.35, TRACK[0])
    b.box("Metal3", 0.35, TRACK[0], 0.5, 0.5)
    b.port("NG3H", "Metal3", 0.35, TRACK[0])

    # follower cap
    top, bottom = mim(b, 4.0, 2.7, 3.6, 3.6)
    cap_via(b, *top)
    via2(b, *top)
    cap_via(b, *bottom)
    vertical(b, "Metal3", bottom[0], 0.5, bottom[1])

    # trigger
    xn3 = stack(b, 10.82, Y_N, "n", 0.15, [0.13])
    xn = stack(b, 11.99, Y_N, "n", 0.15, [0.13, 0.13], contacts=[1])
    xk = stack(b, 1.0, Y_P, "p", 0.15, [10.0], gate_side="bottom", well=False)
    xp3 = stack(b, 12.04, Y_P, "p", 0.15, [0.13], gate_side="bottom", well=False)
    xp = stack(b, 13.21, Y_P, "p", 0.15, [0.13, 0.13], contacts=[1], gate_side="bottom",
               well=False)
    xh = stack(b, 3.97, Y_LONG, "p", 1.0, [10.0], well=False)

    # nstack and pstack
    (ax, ay), (bx, by) = xn3["nodes"][1], xn["nodes"][1]
    b.wire("Metal1", [(ax, ay), (ax, Y_N - 0.44), (bx, Y_N - 0.44), (bx, by)])
    (ax, ay), (bx, by) = xp3["nodes"][1], xp["nodes"][1]
    b.wire("Metal1", [(ax, ay), (ax, Y_P + 0.5), (bx, Y_P + 0.5), (bx, by)])

    # head, feed, shift
    jumper(b, xp["nodes"][2][0], xp["nodes"][2][1], xh["nodes"][1][1])
    vertical(b, "Metal1", xh["nodes"][0][0], xh["nodes"][0][1], Y_STRAP + 0.15, 0.2)
    vdd_rise(b, *xk["nodes"][0])
    node_to_track(b, *xn3["nodes"][0], 0)
    node_to_track(b, *xk["nodes"][1], 0)
    track(b, 0, xn3["nodes"][0][0], xk["nodes"][1][0])
    gate_to_track(b, *xn["gates"][0], 1)
    gate_to_track(b, *xp["gates"][0], 1)
    track(b, 1, shift_x, xp["gates"][0][0])

    # VSS for XK's gate and XP3's drain, from n3's source pad
    gx, gy = xk["gates"][-1]
    vertical(b, "Metal1", vss_x, vss_y, gy)
    via1(b, vss_x, TRACK[3])
    node_to_track(b, *xp3["nodes"][0], 3)
    track(b, 3, vss_x, xp3["nodes"][0][0])
    vss_drop(b, *xn["nodes"][2])

    # trigger clear
    xr = stack(b, 13.73, Y_N, "n", 0.15, [0.13, 0.13])
    vss_drop(b, *xr["nodes"][0])
    gate_to_track(b, *xr["gates"][0], 3)

    # SOUT
    gate_to_track(b, *xn3["gates"][0], 2)
    node_to_track(b, *xn["nodes"][0], 2)
    gate_to_track(b, *xp3["gates"][0], 2)
    node_to_track(b, *xp["nodes"][0], 2)
    node_to_track(b, *xr["nodes"][2], 2)

    # trigger output inverse
    xi2, _ = inverter(b, 15.21, 0.15, 0.15, 2, 0)
    track(b, 2, xn3["gates"][0][0], xi2["gates"][0][0])
    x = xi2["nodes"][1][0]

    # qualification delay
    xq34 = stack(b, 16.38, Y_N, "n", 0.15, [0.13, 0.13])
    xq2 = stack(b, 16.38, Y_P, "p", 0.15, [0.13], gate_side="bottom", well=False)
    xq1 = stack(b, 16.95, Y_LONG + 0.5, "p", 0.5, [10.0], well=False)
    vss_drop(b, *xq34["nodes"][2])
    pair_column(b, "Metal1", xq34["gates"][0][0], xq34["gates"][0][1], xq2["gates"][0][1], 0)
    track(b, 0, x, xq34["gates"][0][0])
    delay_x = xq34["nodes"][0][0]
    node_via(b, *xq34["nodes"][0])
    node_via(b, *xq2["nodes"][0])
    pair_column(b, "Metal3", delay_x, xq34["nodes"][0][1], xq2["nodes"][0][1], 1)
    jumper(b, xq2["nodes"][1][0], xq2["nodes"][1][1], xq1["nodes"][0][1])
    vertical(b, "Metal1", xq1["nodes"][1][0], xq1["nodes"][1][1], Y_STRAP + 0.15, 0.2)
    top, bottom = mim(b, 11.9, 1.9, 5.2, 5.2)
    cap_via(b, *top)
    via2(b, *top)
    cap_via(b, *bottom)
    vertical(b, "Metal3", bottom[0], 0.5, bottom[1])
    track(b, 1, delay_x, top[0])

    # delay detector
    xd2 = stack(b, 17.86, Y_N, "n", 0.15, [0.13])
    xd3 = stack(b, 18.98, Y_N, "n", 0.5, [0.13])
    xd1 = stack(b, 17.86, Y_P, "p", 0.15, [0.13], gate_side="bottom", well=False)
    xd5 = stack(b, 20.09, Y_N, "n", 0.15, [0.13])
    xd4 = stack(b, 20.09, Y_P, "p", 0.15, [0.13], gate_side="bottom", well=False)
    b.wire("Metal1", [(xd2["nodes"][1][0], Y_N + 0.1), (xd3["nodes"][0][0], Y_N + 0.1)])
    vss_drop(b, *xd3["nodes"][1])
    vss_drop(b, *xd5["nodes"][0])
    vdd_rise(b, *xd1["nodes"][1])
    vdd_rise(b, *xd4["nodes"][0])
    pair_column(b, "Metal1", xd2["gates"][0][0], xd2["gates"][0][1], xd1["gates"][0][1], 1)
    x = xd2["nodes"][0][0]
    node_via(b, *xd2["nodes"][0])
    node_via(b, *xd1["nodes"][0])
    pair_column(b, "Metal3", x, xd2["nodes"][0][1], xd1["nodes"][0][1], 2)
    pair_column(b, "Metal1", xd5["gates"][0][0], xd5["gates"][0][1], xd4["gates"][0][1], 2)
    track(b, 2, x, xd5["gates"][0][0])
    gate_to_track(b, *xd3["gates"][0], 5)
    track(b, 5, xd3["gates"][0][0], EDGE_X)
    edge_port(b, "NB", TRACK[5], TRACK[5] - 0.15)
    qual_x = xd5["nodes"][1][0]
    node_via(b, *xd5["nodes"][1])
    node_via(b, *xd4["nodes"][1])
    pair_column(b, "Metal3", qual_x, xd5["nodes"][1][1], xd4["nodes"][1][1], 0)

    # clear inverse
    xc2, _ = inverter(b, 21.26, 0.3, 0.3, 3, 1)
    track(b, 3, xr["gates"][0][0], EDGE_X)
    edge_port(b, "CLR", TRACK[3])
    clearn_x = xc2["nodes"][1][0]

    # set gate
    sn = stack(b, 22.43, Y_N, "n", 0.3, [0.13] * 3, contacts=[1, 2], gates="each")
    sp = stack(b, 22.43, Y_P, "p", 0.15, [0.13] * 3, contacts=[1, 2], gates="each",
               gate_side="bottom", well=False)
    vss_drop(b, *sn["nodes"][3])
    vdd_rise(b, *sp["nodes"][0])
    vdd_rise(b, *sp["nodes"][2])
    for k, t in enumerate((0, 6, 1)):
        pair_column(b, "Metal1", sn["gates"][k][0], sn["gates"][k][1], sp["gates"][k][1], t)
    track(b, 0, qual_x, sn["gates"][0][0])
    track(b, 6, sn["gates"][1][0], EDGE_X)
    edge_port(b, "GOOD", TRACK[6], TRACK[6] + 0.15)
    node_to_track(b, *sn["nodes"][0], 2)
    node_to_track(b, *sp["nodes"][1], 2)
    node_to_track(b, *sp["nodes"][3], 2)

    # latch
    # Float rounding makes stack() draw 0.3 um as a dogbone device, on a wider
    # pitch. A hair more gives the PMOS the pitch of the NMOS, so the gates line up.
    ln = stack(b, 24.74, Y_N, "n", 0.5, [0.13] * 4, contacts=[1, 2, 3], gates="each")
    lp = stack(b, 24.74, Y_P, "p", 0.300001, [0.13] * 4, contacts=[1, 2, 3], gates="each",
               gate_side="bottom", well=False)
    vss_drop(b, *ln["nodes"][2])
    for k in (0, 2, 4):
        vdd_rise(b, *lp["nodes"][k])
    for k, t in enumerate((2, 0, 1, 4)):
        pair_column(b, "Metal1", ln["gates"][k][0], ln["gates"][k][1], lp["gates"][k][1], t)
    track(b, 2, sn["nodes"][0][0], ln["gates"][0][0])
    track(b, 1, clearn_x, ln["gates"][2][0])
    node_to_track(b, *ln["nodes"][0], 4)
    node_to_track(b, *lp["nodes"][1], 4)
    node_to_track(b, *lp["nodes"][3], 0)
    node_to_track(b, *ln["nodes"][4], 0)
    track(b, 0, ln["gates"][1][0], ln["nodes"][4][0])

    # latch caps, over the PMOS
    top, bottom = small_mim(b, 19.9, 8.8, 2.0)
    cap_via(b, *bottom)
    vertical(b, "Metal3", bottom[0], 0.5, bottom[1])
    cap_via(b, *top)
    lq_x, lq_y = lp["nodes"][1]
    b.wire("Metal3", [top, (lq_x, top[1]), (lq_x, lq_y)])
    lqn_x, lqn_y = lp["nodes"][3]
    top, bottom = small_mim(b, lqn_x + 0.3, 8.3, 2.0)
    cap_via(b, lqn_x, lqn_y + 0.4)
    vertical(b, "Metal3", lqn_x, lqn_y, lqn_y + 0.4)
    cap_via(b, *top)
    vertical(b, "Metal3", top[0], top[1], Y_VDD + 0.5)

    # driver input
    xv2, _ = inverter(b, 27.38, 0.5, 1.0, 4, 1)
    track(b, 4, ln["nodes"][0][0], xv2["gates"][0][0])
    driven_x = xv2["nodes"][1][0]

    # output stage
    # Each 9 um PMOS is three mirrored fingers of 3 um. Pull and drive then
    # appear three times each and are strapped on Metal2 across the stack.
    on = stack(b, 28.49, Y_N, "n", 1.0, [0.13] * 2, contacts=[1], gates="each")
    op = stack(b, 28.49, Y_P, "p", 3.0, [0.13] * 9, contacts=range(1, 9), gates="each",
               gate_side="bottom", well=False)
    # 3 um pads of 0.31 um at 0.2 um spacing would need the 0.22 um wide-line space
    narrow_pads(b, op["nodes"].values())
    vss_drop(b, *on["nodes"][1])
    for k in (0, 6):
        vertical(b, "Metal1", op["nodes"][k][0], op["nodes"][k][1], Y_VDD + 0.2, 0.2)
    pair_column(b, "Metal1", on["gates"][0][0], on["gates"][0][1], op["gates"][0][1], 3)
    pair_column(b, "Metal1", on["gates"][1][0], on["gates"][1][1], op["gates"][1][1], 1)
    # gates 1 to 4 reach DRIVEN through the column at gate 1
    for first, last, t in ((1, 4, None), (5, 6, 3), (7, 8, 1)):
        (ax, gy), (bx, _) = op["gates"][first], op["gates"][last]
        b.rect("Metal1", ax - 0.155, gy - 0.155, bx + 0.155, gy + 0.155)
        if t is not None:
            gate_to_track(b, (ax + bx) / 2, gy, t)
    track(b, 1, driven_x, op["gates"][8][0])
    for nodes, y in (((1, 5, 7), Y_P + 2.55), ((2, 4, 8), Y_P + 1.95)):
        for k in nodes:
            via1(b, op["nodes"][k][0], y)
        b.rect("Metal2", op["nodes"][nodes[0]][0] - 0.145, y - 0.1,
               op["nodes"][nodes[-1]][0] + 0.145, y + 0.1)
    node_to_track(b, *on["nodes"][0], 0)
    node_to_track(b, *on["nodes"][2], 0)
    for k in (3, 9):
        node_to_track(b, op["nodes"][k][0], Y_P + 0.4, 0)
    track(b, 0, on["nodes"][0][0], EDGE_X)
    edge_port(b, "RESET_N", TRACK[0])

    # PB to the long PMOS gates
    for gate in (xh["gates"][0], xq1["gates"][0]):
        via1(b, *gate)
    pb_y = xh["gates"][0][1]
    b.rect("Metal2", xh["gates"][0][0] - 0.15, pb_y - 0.1, EDGE_X + 0.15, pb_y + 0.1)
    edge_port(b, "PB", pb_y)

    return b


# ---- macro ----

SCHMITT_X, SCHMITT_Y = 97.5, 37.5
BOD_X = 138.0
TRACKS = {"RESET_N": 132.3, "CLRN": 133.1, "NB": 133.9, "PB": 134.7, "NG3H": 135.5,
          "CLR": 136.3, "GOOD": 137.1}


def spot(block, name):
    layer, x, y = block.ports[name][0]
    return x, y


def draw_top(layout):
    top = Block(layout, "aitset_por")
    top.place(draw_core(layout), 0, 0)
    top.place(draw_schmitt(layout), SCHMITT_X, SCHMITT_Y)
    top.place(draw_bod(layout), BOD_X, 0)
    c = {net: spot(top, "aitset_core." + net) for net in ("TNODE", "RANGE", "NG3H", "PB", "NB", "CLRN")}
    s = {net: spot(top, "aitset_schmitt." + net)
         for net in ("TNODE", "NG3H", "RESET_N", "CLR", "NB", "GOOD", "PB")}
    d = {net: spot(top, "aitset_bod." + net) for net in ("CLRN", "CLR", "GOOD", "NG3H", "NB")}

    def up(point):
        top.via(point[0], point[1], "Metal3", "Metal4")

    def stub(point, x):
        """Metal4 from a port pad to a channel track."""
        up(point)
        up((x, point[1]))
        top.wire("Metal4", [point, (x, point[1])])

    def channel_track(net, y1, y2):
        x = TRACKS[net]
        top.wire("Metal3", [(x, y1), (x, y2)])

    # timing node, straight across on Metal4
    up(c["TNODE"])
    up(s["TNODE"])
    top.wire("Metal4", [c["TNODE"], s["TNODE"]])

    # bias lines from the core to the channel, and up it to the detector and trigger
    for net in ("NB", "PB", "NG3H"):
        stub(c[net], TRACKS[net])
    stub(d["NB"], TRACKS["NB"])
    channel_track("NB", c["NB"][1], d["NB"][1])
    stub(s["NB"], TRACKS["NB"])
    stub(s["PB"], TRACKS["PB"])
    channel_track("PB", c["PB"][1], s["PB"][1])
    stub(d["NG3H"], TRACKS["NG3H"])
    channel_track("NG3H", c["NG3H"][1], d["NG3H"][1])

    # NG3H also to the trigger's left edge
    riser = 95.5
    top.via(riser, c["NG3H"][1], "Metal3", "Metal4")
    top.wire("Metal3", [(riser, c["NG3H"][1]), (riser, s["NG3H"][1]), s["NG3H"]])

    # detector to trigger
    for net in ("CLR", "GOOD"):
        stub(s[net], TRACKS[net])
        stub(d[net], TRACKS[net])
        channel_track(net, d[net][1], s[net][1])

    # CLRN from the detector over the top of the trigger to the core's left edge
    x = TRACKS["CLRN"]
    stub(d["CLRN"], x)
    over = 53.0
    left = -1.5
    top.wire("Metal3", [(x, d["CLRN"][1]), (x, over), (left, over), (left, c["CLRN"][1]), c["CLRN"]])

    # outputs and strap on the bottom edge
    range_x = 96.5
    up(c["RANGE"])
    up((range_x, c["RANGE"][1]))
    top.wire("Metal4", [c["RANGE"], (range_x, c["RANGE"][1])])
    top.wire("Metal3", [(range_x, c["RANGE"][1]), (range_x, 0.0)])
    top.label("RANGE", "Metal3", range_x, 0.3)
    up(s["RESET_N"])
    up((TRACKS["RESET_N"], s["RESET_N"][1]))
    top.wire("Metal4", [s["RESET_N"], (TRACKS["RESET_N"], s["RESET_N"][1])])
    top.wire("Metal3", [(TRACKS["RESET_N"], s["RESET_N"][1]), (TRACKS["RESET_N"], 0.0)])
    top.label("RESET_N", "Metal3", TRACKS["RESET_N"], 0.3)

    # VSS: the core's and detector's rails joined on Metal2, the trigger's rail down to it
    top.rect("Metal3", 93.0, 0.0, 94.7, 1.0)
    top.rect("Metal3", BOD_X - 1.2, 0.0, BOD_X + 0.5, 1.0)
    top.rect("Metal2", 93.8, 0.0, BOD_X - 0.3, 1.0)
    for vx in (94.2, BOD_X - 0.7):
        for vy in (0.25, 0.75):
            top.box("Via2", vx, vy, 0.19, 0.19)
    strap = 100.0
    top.wire("Metal3", [(strap, 0.25), (strap, SCHMITT_Y + 0.5)], 0.5)
    for vy in (0.25, 0.75):
        top.box("Via2", strap, vy, 0.19, 0.19)
    top.label("VSS", "Metal3", 10.0, 0.5)

    # VDD: the core's rail to the trigger's, and up over the core to the detector's top rail
    core_vdd_y = CORE_HEIGHT - 0.5
    schmitt_vdd_y = SCHMITT_Y + SCHMITT_HEIGHT - 0.5
    top.wire("Metal3", [(93.0, core_vdd_y), (96.3, core_vdd_y), (96.3, schmitt_vdd_y),
                        (SCHMITT_X + 0.5, schmitt_vdd_y)], 0.5)
    riser_x = 50.0
    vdd_y = BOD_HEIGHT - 0.5
    for vy in (core_vdd_y - 0.25, core_vdd_y + 0.25):
        top.box("Via3", riser_x, vy, 0.19, 0.19)
    top.rect("Metal3", BOD_X - 0.5, vdd_y - 0.5, BOD_X + 0.5, vdd_y + 0.5)
    for vy in (vdd_y - 0.25, vdd_y + 0.25):
        top.box("Via3", BOD_X, vy, 0.19, 0.19)
    top.wire("Metal4", [(riser_x, core_vdd_y), (riser_x, vdd_y), (BOD_X, vdd_y)], 0.8)
    top.label("VDD", "Metal3", BOD_X, vdd_y)
    return top


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/aitset_por.gds"
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = draw_top(layout)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    top.cell.write(out)


if __name__ == "__main__":
    main()
