# ============================================================================
# mixer_core.py: gdstk layout of the mixer core
# ============================================================================
import argparse
import os

import gdstk

GRID = 0.005

LAYERS = {
    "dnwell":  (64, 18),
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "npc":     (95, 20),
    "nsdm":    (93, 44),
    "lvtn":    (125, 44),
    "psdm":    (94, 20),
    "rpm":     (86, 20),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
}

LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# ----------------------------------------------------------------------------
# rules (um)
# ----------------------------------------------------------------------------
GATE_L      = 0.15
SD_WIDTH    = 0.29
PITCH       = GATE_L + SD_WIDTH
CUT         = 0.17
LICON_SPACE = 0.17
MCON_SPACE  = 0.19
VIA1        = 0.15
VIA1_SPACE  = 0.17
VIA2        = 0.20
VIA2_SPACE  = 0.20
VIA3        = 0.20
VIA3_SPACE  = 0.20
STRIP       = 0.26
BAR_GAP     = 0.40
BAR_HEIGHT  = 0.37
TAP_WIDTH   = 0.41
IMPLANT     = 0.125
LVT_CLEAR   = 0.30
RING_CLEAR  = 1.00


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0 = snap(min(x0, x1)), snap(min(y0, y1))
        self.x1, self.y1 = snap(max(x0, x1)), snap(max(y0, y1))

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2


class Canvas:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)

    def rect(self, layer, box):
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1),
                                      layer=number, datatype=kind))
        return box

    def cuts(self, layer, box, size, space):
        # centred array of square cuts inside box
        count_x = int((box.x1 - box.x0 + space) / (size + space) + 1e-6)
        count_y = int((box.y1 - box.y0 + space) / (size + space) + 1e-6)
        if count_x < 1 or count_y < 1:
            raise ValueError(f"no room for {layer} in {vars(box)}")
        span_x = count_x * size + (count_x - 1) * space
        span_y = count_y * size + (count_y - 1) * space
        start_x = snap(box.cx - span_x / 2)
        start_y = snap(box.cy - span_y / 2)
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * (size + space)
                y = start_y + j * (size + space)
                self.rect(layer, Box(x, y, x + size, y + size))
        return Box(start_x, start_y, start_x + span_x, start_y + span_y)

    def via1(self, box):
        self.cuts("via1", box.grow(-0.055), VIA1, VIA1_SPACE)

    def via2(self, box):
        self.cuts("via2", box.grow(-0.065), VIA2, VIA2_SPACE)

    def via3(self, box):
        self.cuts("via3", box.grow(-0.065), VIA3, VIA3_SPACE)

    def stack(self, box, lower, upper):
        # via stack between two metal levels over one box
        order = ["met1", "met2", "met3", "met4"]
        for level in range(order.index(lower), order.index(upper)):
            self.rect(order[level], box)
            self.rect(order[level + 1], box)
            [self.via1, self.via2, self.via3][level](box)

    def label(self, layer, text, x, y):
        number, kind = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.library.write_gds(path)


# ----------------------------------------------------------------------------
# multi-finger nfet
# ----------------------------------------------------------------------------
def mosfet(canvas, x, y, width, sd_nets, gate_sides, buses, reach):
    """Fingers share source and drain regions; each finger's gate goes to the
    poly bar on its side. buses: (net, bottom, top) met2 rows over the diff,
    reach: net -> (left, right) x ends of its row."""
    fingers = len(gate_sides)
    diff = Box(x, y, x + fingers * PITCH + SD_WIDTH, y + width)
    canvas.rect("diff", diff)
    canvas.rect("nsdm", diff.grow(IMPLANT))

    # source and drain strips: li along the whole finger, met1 only under the
    # row of the strip's own net. Full-height met1 doubled the drain-source
    # wiring capacitance of M5 and M8 and cost 0.2 dB of gain.
    strips = []
    for index, net in enumerate(sd_nets):
        centre = x + index * PITCH + SD_WIDTH / 2
        column = Box(centre - CUT / 2, y + 0.1, centre + CUT / 2, y + width - 0.1)
        canvas.cuts("licon", column, CUT, LICON_SPACE)
        canvas.rect("li", Box(centre - CUT / 2, y + 0.04, centre + CUT / 2, y + width - 0.04))
        for row_net, bottom, top in buses:
            if row_net != net:
                continue
            mcons = canvas.cuts("mcon", Box(column.x0, max(column.y0, y + bottom), column.x1,
                                            min(column.y1, y + top)), CUT, MCON_SPACE)
            strip = canvas.rect("met1", Box(centre - STRIP / 2, mcons.y0 - 0.06,
                                            centre + STRIP / 2, mcons.y1 + 0.06))
            strips.append((net, strip))

    # gate fingers and poly bars
    bars = {}
    for side in ("top", "bottom"):
        members = [i for i, s in enumerate(gate_sides) if s == side]
        if not members:
            continue
        left = x + SD_WIDTH + members[0] * PITCH
        right = x + SD_WIDTH + members[-1] * PITCH + GATE_L
        if side == "top":
            bar = Box(left, y + width + BAR_GAP, right, y + width + BAR_GAP + BAR_HEIGHT)
        else:
            bar = Box(left, y - BAR_GAP - BAR_HEIGHT, right, y - BAR_GAP)
        canvas.rect("poly", bar)
        contacts = Box(bar.x0 + 0.05, bar.cy - CUT / 2, bar.x1 - 0.05, bar.cy + CUT / 2)
        canvas.cuts("licon", contacts, CUT, LICON_SPACE)
        canvas.rect("npc", contacts.grow(0.1))
        canvas.rect("li", Box(bar.x0, bar.cy - CUT / 2, bar.x1, bar.cy + CUT / 2))
        canvas.cuts("mcon", Box(bar.x0 + 0.06, bar.cy - CUT / 2, bar.x1 - 0.06, bar.cy + CUT / 2),
                    CUT, MCON_SPACE)
        if side == "top":
            metal = Box(bar.x0, bar.cy - 0.115, bar.x1, bar.cy + 0.385)
        else:
            metal = Box(bar.x0, bar.cy - 0.385, bar.x1, bar.cy + 0.115)
        bars[side] = canvas.rect("met1", metal)
        for i in members:
            finger_x = x + SD_WIDTH + i * PITCH
            if side == "top":
                canvas.rect("poly", Box(finger_x, y - 0.13, finger_x + GATE_L, bar.y0))
            else:
                canvas.rect("poly", Box(finger_x, bar.y1, finger_x + GATE_L, y + width + 0.13))

    # met2 rows, joined to every strip of their net
    rows, row_list = {}, []
    for net, bottom, top in buses:
        left, right = reach.get(net, (diff.x0, diff.x1))
        row = canvas.rect("met2", Box(left, y + bottom, right, y + top))
        rows.setdefault(net, row)
        row_list.append((net, row))
        for strip_net, strip in strips:
            if strip_net == net and strip.y0 < row.y1 and strip.y1 > row.y0:
                canvas.cuts("via1", Box(strip.x0 + 0.055, max(row.y0, strip.y0) + 0.085,
                                        strip.x1 - 0.055, min(row.y1, strip.y1) - 0.085),
                            VIA1, VIA1_SPACE)

    outline = Box(diff.x0, bars.get("bottom", Box(0, y - 0.13, 0, y)).y0,
                  diff.x1, bars.get("top", Box(0, y + width, 0, y + width + 0.13)).y1)
    return {"diff": diff, "bars": bars, "rows": rows, "row_list": row_list, "outline": outline}


# ----------------------------------------------------------------------------
# tap ring and isolated p-well
# ----------------------------------------------------------------------------
def tap_ring(canvas, outer, implant):
    inner = outer.grow(-TAP_WIDTH)
    sides = [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
             Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]
    for side in sides:
        canvas.rect("tap", side)
        canvas.rect("li", side)
        canvas.rect("met1", side)
    for side in sides[:2]:
        row = Box(side.x0 + 0.3, side.y0 + 0.12, side.x1 - 0.3, side.y1 - 0.12)
        canvas.cuts("licon", row, CUT, LICON_SPACE)
        canvas.cuts("mcon", row, CUT, MCON_SPACE)
    for side in sides[2:]:
        column = Box(side.x0 + 0.12, side.y0 + 0.3, side.x1 - 0.12, side.y1 - 0.3)
        canvas.cuts("licon", column, CUT, LICON_SPACE)
        canvas.cuts("mcon", column, CUT, MCON_SPACE)
    implant_outer = outer.grow(IMPLANT)
    implant_inner = inner.grow(-IMPLANT)
    for box in [Box(implant_outer.x0, implant_outer.y0, implant_outer.x1, implant_inner.y0),
                Box(implant_outer.x0, implant_inner.y1, implant_outer.x1, implant_outer.y1),
                Box(implant_outer.x0, implant_inner.y0, implant_inner.x0, implant_inner.y1),
                Box(implant_inner.x1, implant_inner.y0, implant_outer.x1, implant_inner.y1)]:
        canvas.rect(implant, box)
    return sides


def isolated_well(canvas, pring, deep=True):
    """Deep n-well under a p-tap ring, closed by an n-well ring with its own
    n-tap ring. Returns the n-tap ring sides and the n-well outline."""
    hole = pring.grow(0.6)
    dnwell = hole.grow(1.1)
    outer = dnwell.grow(0.45)
    if deep:
        canvas.rect("dnwell", dnwell)
    for box in [Box(outer.x0, outer.y0, outer.x1, hole.y0), Box(outer.x0, hole.y1, outer.x1, outer.y1),
                Box(outer.x0, hole.y0, hole.x0, hole.y1), Box(hole.x1, hole.y0, outer.x1, hole.y1)]:
        canvas.rect("nwell", box)
    nring = tap_ring(canvas, hole.grow(0.55 + TAP_WIDTH), "nsdm")
    return nring, outer


def isolated_nfet(canvas, x, y, width, sd_nets, gate_sides, buses, reach, deep=True):
    device = mosfet(canvas, x, y, width, sd_nets, gate_sides, buses, reach)
    pring = device["outline"].grow(RING_CLEAR + TAP_WIDTH)
    device["pring"] = tap_ring(canvas, pring, "psdm")
    device["nring"], device["well"] = isolated_well(canvas, pring, deep)
    return device


def tie(canvas, row, ring_side):
    # via1 where a met2 row crosses a ring side
    canvas.via1(Box(max(row.x0, ring_side.x0), max(row.y0, ring_side.y0),
                    min(row.x1, ring_side.x1), min(row.y1, ring_side.y1)))


# ----------------------------------------------------------------------------
# poly resistors and MIM capacitor
# ----------------------------------------------------------------------------
def res_generic_po(canvas, x, y, width, length, pad=1.0):
    """Horizontal N+ poly resistor, body from x to x + length. Returns the
    left and right terminal met1 pads."""
    canvas.rect("poly", Box(x - 0.5, y, x + length + 0.5, y + width))
    canvas.rect("polyres", Box(x, y, x + length, y + width))
    pads = []
    for head in (Box(x - 0.37, y + 0.15, x - 0.2, y + width - 0.15),
                 Box(x + length + 0.2, y + 0.15, x + length + 0.37, y + width - 0.15)):
        canvas.cuts("licon", head, CUT, LICON_SPACE)
        canvas.rect("npc", Box(head.x0 - 0.1, y - 0.1, head.x1 + 0.1, y + width + 0.1))
        canvas.rect("li", Box(head.x0, y + 0.07, head.x1, y + width - 0.07))
        canvas.cuts("mcon", head, CUT, MCON_SPACE)
        outward = -pad if head.x0 < x else pad
        pads.append(canvas.rect("met1", Box(head.cx - 0.13 + min(outward, 0), y + 0.07,
                                            head.cx + 0.13 + max(outward, 0), y + width - 0.07)))
    return pads


def res_high_po(canvas, x, y, width, length, head=2.3):
    """Vertical P+ poly resistor, body from y to y + length. Returns the bottom
    and top terminal met1 pads."""
    poly = canvas.rect("poly", Box(x, y - head, x + width, y + length + head))
    canvas.rect("polyres", Box(x, y, x + width, y + length))
    pads = []
    for start in (y - head + 0.2, y + length + 0.1):
        slots = Box(x + 0.2, start, x + width - 0.2, start + 2.0)
        count = int((slots.x1 - slots.x0 + 0.35) // (0.19 + 0.35))
        span = count * 0.19 + (count - 1) * 0.35
        for i in range(count):
            left = snap(slots.cx - span / 2 + i * 0.54)
            canvas.rect("licon", Box(left, slots.y0, left + 0.19, slots.y1))
        canvas.rect("li", slots.grow(0.08))
        canvas.cuts("mcon", slots.grow(-0.05), CUT, MCON_SPACE)
        pads.append(canvas.rect("met1", slots.grow(0.03)))
    return poly, pads


def mim(canvas, x, y, side):
    """cap_mim_m3_1: met3 bottom plate, met4 top plate over capm."""
    capm = canvas.rect("capm", Box(x, y, x + side, y + side))
    plate = canvas.rect("met3", capm.grow(0.3))
    top = canvas.rect("met4", capm)
    pitch = 2.0
    count = int((side - 1.0) // pitch) + 1
    offset = (side - (count - 1) * pitch - VIA3) / 2
    for i in range(count):
        for j in range(count):
            cx = x + offset + i * pitch
            cy = y + offset + j * pitch
            canvas.rect("via3", Box(cx, cy, cx + VIA3, cy + VIA3))
    return plate, top


# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------
RING      = RING_CLEAR + TAP_WIDTH
WELL      = RING + 0.6 + 1.1
X_TAIL    = 32.5
X_GATE    = 34.5
X_SIDE    = 36.5
X_PAIR    = 3.25 + WELL
X_INPUT   = 3.25 + WELL
Y_QUAD    = 20.16
Y_MIRROR  = -13.07
QUAD_W    = 4.0
INPUT_W   = 5.0
QUAD_ROWS = [("TAIL", 0.15, 0.85), ("IFP_I", 1.15, 1.85), ("IFN_I", 2.15, 2.85), ("TAIL", 3.15, 3.85)]


def strap(canvas, x, bottom_row, top_row, width=1.0):
    """Vertical met3 between two met2 rows, with via2 at both ends."""
    left, right = x - width / 2, x + width / 2
    canvas.rect("met3", Box(left, bottom_row.y0, right, top_row.y1))
    for row in (bottom_row, top_row):
        canvas.via2(Box(left, row.y0, right, row.y1))


def quad_pair(canvas, side):
    """One quad pair, ABBA by units of two fingers around a shared drain.
    On the left (side -1) the A units are M1 (IFP_I, LOP_I on the top bar);
    the right pair is the mirror image, with M3 in the A units on the bottom
    bar, so LOP_I and LON_I each keep one straight bar line across both."""
    pattern = "ABBA" * 4
    tail = "TAILA" if side < 0 else "TAILB"
    sd_nets, gate_sides = [], []
    for unit, kind in enumerate(pattern):
        sd_nets += [tail, "IFP_I" if kind == "A" else "IFN_I"]
        top = (kind == "A") == (side < 0)
        gate_sides += ["top" if top else "bottom"] * 2
    sd_nets.append(tail)
    width = len(gate_sides) * PITCH + SD_WIDTH
    x0 = -X_PAIR - width if side < 0 else X_PAIR
    x1 = x0 + width
    if side < 0:
        reach = {tail: (-X_TAIL - 0.5, x1 + RING), "IFP_I": (x0, 0), "IFN_I": (x0, 0)}
    else:
        reach = {tail: (x0 - RING, X_TAIL + 0.5), "IFP_I": (0, x1), "IFN_I": (0, x1)}
    rows = [(tail if net == "TAIL" else net, bottom, top) for net, bottom, top in QUAD_ROWS]
    device = isolated_nfet(canvas, x0, Y_QUAD, QUAD_W, sd_nets, gate_sides, rows, reach)
    device["tails"] = [row for net, row in device["row_list"] if net == tail]
    for row in device["tails"]:
        for ring_side in device["pring"][2:]:
            tie(canvas, row, ring_side)
    return device


def input_device(canvas, side):
    """M5 (left) or M8 (right): 48 low-threshold fingers, body on the source, mirrored."""
    fingers = 48
    width = fingers * PITCH + SD_WIDTH
    x0 = -X_INPUT - width if side < 0 else X_INPUT
    x1 = x0 + width
    source, drain = ("S5", "TAILA") if side < 0 else ("D7", "TAILB")
    sd_nets = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    if side < 0:
        reach = {source: (-X_SIDE - 4.0, x1 + RING), drain: (-X_TAIL - 0.5, x1)}
    else:
        reach = {source: (x0 - RING, X_SIDE + 0.5), drain: (x0, X_TAIL + 0.5)}
    rows = [(source, 0.25, 2.3), (drain, 2.7, 4.75)]
    device = isolated_nfet(canvas, x0, 0, INPUT_W, sd_nets, ["top"] * fingers, rows, reach)
    canvas.rect("lvtn", device["outline"].grow(LVT_CLEAR))
    for ring_side in device["pring"][2:]:
        tie(canvas, device["rows"][source], ring_side)
    bar = device["bars"]["top"]
    if side < 0:
        line = canvas.rect("met2", Box(-X_GATE - 0.5, bar.y0, bar.x1, bar.y1))
    else:
        line = canvas.rect("met2", Box(bar.x0, bar.y0, X_GATE + 0.5, bar.y1))
    canvas.via1(bar)
    device["gate_line"] = line
    return device


def mirror_pair(canvas):
    """M6 and M7 in common centroid (ABBA by units), low threshold, one dummy
    at each end with gate, source and body on VSS."""
    pattern = "ABBA" * 12
    sd_nets, gate_sides = ["VSS", "VSS"], ["bottom"]
    for kind in pattern:
        sd_nets += ["G6" if kind == "A" else "D7", "VSS"]
        gate_sides += ["top", "top"]
    sd_nets.append("VSS")
    gate_sides.append("bottom")
    width = len(gate_sides) * PITCH + SD_WIDTH
    x0, x1 = -width / 2, width / 2
    reach = {"VSS": (x0 - RING, x1 + RING), "D7": (x0, X_SIDE + 0.5), "G6": (-X_SIDE - 0.5, x1)}
    rows = [("VSS", 0.25, 1.5), ("D7", 1.85, 3.1), ("G6", 3.45, 4.75)]
    device = mosfet(canvas, x0, Y_MIRROR, INPUT_W, sd_nets, gate_sides, rows, reach)
    canvas.rect("lvtn", device["outline"].grow(LVT_CLEAR))
    diff = device["diff"]
    ring = tap_ring(canvas, device["outline"].grow(RING), "psdm")
    for ring_side in ring[2:]:
        tie(canvas, device["rows"]["VSS"], ring_side)

    # diode: gate bar down to the G6 row, left of the diffusion
    top = device["bars"]["top"]
    drop = canvas.rect("met1", Box(diff.x0 - 0.6, device["rows"]["G6"].y0, diff.x0 - 0.2, top.y1))
    canvas.rect("met1", Box(drop.x0, top.y0, top.x0, top.y1))
    canvas.via1(Box(drop.x0, device["rows"]["G6"].y0, drop.x1, device["rows"]["G6"].y1))

    # dummy gates up to the VSS row, right of the diffusion
    bottom = device["bars"]["bottom"]
    rise = canvas.rect("met1", Box(diff.x1 + 0.2, bottom.y0, diff.x1 + 0.6, device["rows"]["VSS"].y1))
    canvas.rect("met1", Box(bottom.x1, bottom.y0, rise.x1, bottom.y1))
    canvas.via1(Box(rise.x0, device["rows"]["VSS"].y0, rise.x1, device["rows"]["VSS"].y1))
    device["ring"] = ring
    return device


def loads(canvas, y):
    """RL1 (IFP_I) and RL2 (IFN_I) as two units each, interdigitated A B B A
    between two dummies, all six on one RPM window. Returns each unit's net
    and its bottom and top pads, and the VDD line over the top pads."""
    width, length, pitch = 2.0, 2.85, 3.0
    nets = ["dummy", "IFP_I", "IFN_I", "IFN_I", "IFP_I", "dummy"]
    centres = [(index - (len(nets) - 1) / 2) * pitch for index in range(len(nets))]
    units = []
    for centre, net in zip(centres, nets):
        _, (bottom, top) = res_high_po(canvas, centre - width / 2, y, width, length)
        units.append((net, bottom, top))
    window = Box(centres[0] - width / 2, y - 2.3, centres[-1] + width / 2, y + length + 2.3)
    canvas.rect("rpm", window.grow(0.2))
    canvas.rect("psdm", window.grow(0.2))
    canvas.rect("npc", window.grow(0.1))

    # dummies shorted, all tops on VDD
    for net, bottom, top in units:
        if net == "dummy":
            canvas.rect("met1", Box(bottom.x0, bottom.y0, bottom.x1, top.y1))
    tops = units[0][2]
    line = canvas.rect("met2", Box(window.x0, tops.y0, window.x1, tops.y1))
    for net, bottom, top in units:
        canvas.via1(top)
    return units, line


def draw(path):
    canvas = Canvas("mixer_core")

    # quad, input devices and mirror
    pair_a, pair_b = quad_pair(canvas, -1), quad_pair(canvas, 1)
    m5, m8 = input_device(canvas, -1), input_device(canvas, 1)
    mirror = mirror_pair(canvas)

    # equal tail routes, M5 to TAILA and M8 to TAILB
    for x, device, pair, net in ((-X_TAIL, m5, pair_a, "TAILA"), (X_TAIL, m8, pair_b, "TAILB")):
        strap(canvas, x, device["rows"][net], pair["tails"][1])
        canvas.via2(Box(x - 0.5, pair["tails"][0].y0, x + 0.5, pair["tails"][0].y1))

    # LO bar lines across both pairs
    lines = {}
    for side, net in (("top", "LOP_I"), ("bottom", "LON_I")):
        bar_a, bar_b = pair_a["bars"][side], pair_b["bars"][side]
        lines[net] = canvas.rect("met2", Box(bar_a.x0, bar_a.y0, bar_b.x1, bar_a.y1))
        canvas.via1(bar_a)
        canvas.via1(bar_b)

    # loads above the quad, one strap a unit down to its IF row
    load_y = pair_a["well"].y1 + 2.5 + 2.3
    units, vdd_line = loads(canvas, load_y)
    for net, bottom, top in units:
        if net == "dummy":
            continue
        row = pair_a["rows"][net]
        stub = Box(bottom.cx - 0.5, bottom.y0, bottom.cx + 0.5, bottom.y1)
        canvas.stack(stub, "met1", "met3")
        canvas.rect("met3", Box(stub.x0, row.y0, stub.x1, stub.y1))
        canvas.via2(Box(stub.x0, row.y0, stub.x1, row.y1))

    # supply: n-well rings and loads on one spine
    quad_vdd = pair_a["nring"][1]
    quad_vdd = canvas.rect("met2", Box(quad_vdd.x0, quad_vdd.y0, pair_b["nring"][1].x1, quad_vdd.y1))
    input_vdd = m5["nring"][0]
    input_vdd = canvas.rect("met2", Box(input_vdd.x0, input_vdd.y0, m8["nring"][0].x1, input_vdd.y1))
    for device in (pair_a, pair_b):
        tie(canvas, quad_vdd, device["nring"][1])
    for device in (m5, m8):
        tie(canvas, input_vdd, device["nring"][0])
    spine = canvas.rect("met3", Box(-0.4, input_vdd.y0, 0.4, vdd_line.y1))
    for line in (input_vdd, quad_vdd, vdd_line):
        canvas.via2(Box(spine.x0, line.y0, spine.x1, line.y1))

    # R1 and R2 stacked, RF on the left; 12 um wide for matching
    r1 = res_generic_po(canvas, -46.2, -0.5, 12.0, 7.2)
    r2 = res_generic_po(canvas, -46.2, -13.0, 12.0, 7.2)
    rf = canvas.rect("met1", Box(-49.3, r2[0].y0, r1[0].x0 + 0.5, r1[0].y1))
    canvas.via1(Box(r1[1].x0, m5["rows"]["S5"].y0, r1[1].x1, m5["rows"]["S5"].y1))
    g6_stub = canvas.rect("met2", Box(r2[1].x0, r2[1].cy - 0.75, -X_SIDE + 0.5, r2[1].cy + 0.75))
    canvas.via1(Box(r2[1].x0, g6_stub.y0, r2[1].x1, g6_stub.y1))
    strap(canvas, -X_SIDE, mirror["rows"]["G6"], g6_stub)
    strap(canvas, X_SIDE, mirror["rows"]["D7"], m8["rows"]["D7"])

    # bypass capacitors under the mirror
    cap_top = mirror["ring"][0].y0 - 3.0
    plate_b, top_b = mim(canvas, -50.0, cap_top - 0.3 - 55.0, 55.0)
    plate_c, top_c = mim(canvas, 8.5, cap_top - 0.3 - 40.0, 40.0)
    for device, plate, top, x in ((m5, plate_b, top_b, -X_GATE), (m8, plate_c, top_c, X_GATE)):
        line = device["gate_line"]
        landing = Box(x - 0.5, plate.y1 + 1.5, x + 0.5, plate.y1 + 2.5)
        canvas.rect("met3", Box(landing.x0, landing.y0, landing.x1, line.y1))
        canvas.via2(Box(landing.x0, line.y0, landing.x1, line.y1))
        canvas.rect("met4", Box(landing.x0, top.y1 - 1.0, landing.x1, landing.y1))
        canvas.via3(landing)

    # VSS: mirror ring to both bottom plates
    ring_bottom = mirror["ring"][0]
    vss_line = canvas.rect("met2", ring_bottom)
    canvas.via1(ring_bottom)
    for plate, x in ((plate_b, -10.0), (plate_c, 20.0)):
        canvas.rect("met3", Box(x - 1.0, plate.y1 - 1.0, x + 1.0, ring_bottom.y1))
        canvas.via2(Box(x - 1.0, ring_bottom.y0, x + 1.0, ring_bottom.y1))

    # ports
    canvas.label("met1", "RF", rf.x0 + 0.5, rf.cy)
    canvas.label("met2", "VB", m5["gate_line"].x0 + 0.3, m5["gate_line"].cy)
    canvas.label("met2", "VC", m8["gate_line"].x1 - 0.3, m8["gate_line"].cy)
    canvas.label("met2", "LOP_I", -1.5, lines["LOP_I"].cy)
    canvas.label("met2", "LON_I", -1.5, lines["LON_I"].cy)
    canvas.label("met2", "IFP_I", -1.5, pair_a["rows"]["IFP_I"].cy)
    canvas.label("met2", "IFN_I", -1.5, pair_a["rows"]["IFN_I"].cy)
    canvas.label("met2", "VDD", vdd_line.x0 + 0.5, vdd_line.cy)
    canvas.label("met1", "VSS", ring_bottom.x0 + 1.0, ring_bottom.cy)
    canvas.write(path)
    return canvas


def main():
    parser = argparse.ArgumentParser(description="Draw the mixer core")
    parser.add_argument("--out", default="build/gds/mixer_core.gds")
    args = parser.parse_args()
    draw(args.out)


if __name__ == "__main__":
    main()
