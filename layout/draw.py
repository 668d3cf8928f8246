#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw.py  drawn analog cells from kit device units
# ----------------------------------------------------------------------------
"""Places the units written by units.tcl and wires them with straight shapes.

Run `make gds`, which first runs Magic on layout/units.tcl. Each cell is
written to build/gds/CELL.gds.
"""

import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
UNITS = ROOT / "build" / "gds" / "units"
OUT = ROOT / "build" / "gds"

# ----------------------------------------------------------------------------
# layers
# ----------------------------------------------------------------------------
TAP  = (65, 44)
LI   = (67, 20)
MET1 = (68, 20)
MET2 = (69, 20)
MET3 = (70, 20)
MET4 = (71, 20)
BOUNDARY = (235, 4)

METALS = [LI, MET1, MET2, MET3, MET4]
MIM_GAP = 1.2
MIM_BAR = 0.6
CUTS = {
    # layer below: cut layer, cut size, pad below, pad above
    LI:   ((67, 44), 0.17, 0.33, 0.32),
    MET1: ((68, 44), 0.15, 0.32, 0.40),
    MET2: ((69, 44), 0.20, 0.40, 0.40),
    MET3: ((70, 44), 0.20, 0.40, 0.40),
}

# ----------------------------------------------------------------------------
# units
# ----------------------------------------------------------------------------
_loaded = {}


def load_unit(name):
    """The device cell of UNITS/NAME.gds, centred as the generator drew it."""
    if name not in _loaded:
        library = gdstk.read_gds(str(UNITS / f"{name}.gds"))
        top = library.top_level()[0]
        device = top.references[0].cell.copy(name)
        device.filter([BOUNDARY])
        _loaded[name] = device
    return _loaded[name]


def boxes(unit, layer):
    """Bounding boxes of a unit's shapes on one layer, as (x0, y0, x1, y1)."""
    found = []
    for polygon in unit.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


def ring_pitch(unit):
    """Pitch at which two units share one side of their guard rings."""
    taps = boxes(unit, TAP)
    width = max(b[2] for b in taps) - min(b[0] for b in taps)
    side = min(min(b[2] - b[0], b[3] - b[1]) for b in taps)
    return round(width - side, 3)


def mos_pins(unit):
    """Source, drain and gate pads of a one-finger MOS unit, and its ring."""
    strips, others = [], []
    for b in boxes(unit, MET1):
        (strips if b[3] - b[1] > 5 * (b[2] - b[0]) else others).append(b)
    strips.sort()
    pins = {"S": strips[0], "D": strips[-1]}
    for b in others:
        pins["G" if b[1] > 0 else "ring_met1"] = b
    gate = pins["G"]
    for b in boxes(unit, LI):
        if b[0] <= gate[0] and b[2] >= gate[2] and b[1] > 0 and b[3] - b[1] < 0.5:
            if b[1] < gate[3] and b[3] > gate[1]:
                pins["G_li"] = b
            else:
                pins["ring_top"] = b
    return pins


def resistor_pins(unit):
    """Heads of each bar of a resistor array, left to right, and its ring."""
    top = sorted(b for b in boxes(unit, MET1) if b[1] > 0)
    bottom = sorted(b for b in boxes(unit, MET1) if b[1] < 0)
    li_top = sorted(b for b in boxes(unit, LI) if b[1] > 0 and b[2] - b[0] < 1)
    li_bottom = sorted(b for b in boxes(unit, LI) if b[3] < 0 and b[2] - b[0] < 1)
    rings = [b for b in boxes(unit, LI) if b[2] - b[0] > 1]
    return {
        "top": top,
        "bottom": bottom,
        "li_top": li_top,
        "li_bottom": li_bottom,
        "ring_top": max(rings, key=lambda b: b[1]),
        "ring_bottom": min(rings, key=lambda b: b[1]),
    }


def mim_pins(unit):
    """Bottom plate (met3) and top plate (the larger met4 shape) of a MIM unit."""
    plates = sorted(boxes(unit, MET4), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    return {"bottom": boxes(unit, MET3)[0], "top": plates[-1]}


# ----------------------------------------------------------------------------
# placement
# ----------------------------------------------------------------------------
class Placed:
    """A unit placed in a cell; maps the unit's own coordinates to the cell's."""

    def __init__(self, cell, unit, x, y, rotation=0, mirror=False):
        self.cell = cell
        self.origin = (x, y)
        self.rotation = rotation
        self.mirror = mirror
        # mirror is about the y axis, which GDS writes as a reflection and a half turn
        angle = rotation + (180 if mirror else 0)
        cell.add(gdstk.Reference(unit, (x, y), rotation=math.radians(angle), x_reflection=mirror))

    def point(self, x, y):
        if self.mirror:
            x = -x
        for _ in range(self.rotation // 90 % 4):
            x, y = -y, x
        return (round(self.origin[0] + x, 4), round(self.origin[1] + y, 4))

    def box(self, b):
        (ax, ay), (bx, by) = self.point(b[0], b[1]), self.point(b[2], b[3])
        return (min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))

    def centre(self, b):
        x0, y0, x1, y1 = self.box(b)
        return ((x0 + x1) / 2, (y0 + y1) / 2)

    def rect(self, layer, b):
        rect(self.cell, layer, *self.box(b))


# ----------------------------------------------------------------------------
# wiring
# ----------------------------------------------------------------------------
def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def wire(cell, layer, start, end, width, extend=True):
    """A straight horizontal or vertical wire, by default extended by half its width."""
    half = width / 2
    (x0, y0), (x1, y1) = start, end
    along = half if extend else 0
    if x0 == x1:
        rect(cell, layer, x0 - half, min(y0, y1) - along, x0 + half, max(y0, y1) + along)
    else:
        rect(cell, layer, min(x0, x1) - along, y0 - half, max(x0, x1) + along, y0 + half)


def via(cell, x, y, low, high):
    """A stack of single cuts from metal LOW up to metal HIGH, with pads."""
    for level in range(METALS.index(low), METALS.index(high)):
        cut, size, below, above = CUTS[METALS[level]]
        rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        rect(cell, METALS[level], x - below / 2, y - below / 2, x + below / 2, y + below / 2)
        rect(cell, METALS[level + 1], x - above / 2, y - above / 2, x + above / 2, y + above / 2)


def label(cell, layer, text, x, y):
    """A port name on the label purpose of a drawn layer."""
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=5))


def track(cell, net_pins, axis, position, layer=MET2, width=0.4, stub=MET1, stub_width=0.25):
    """Joins pins to one straight track.

    net_pins are the points where each pin ends on STUB. A stub runs
    from the pin across to the track at POSITION (x for a vertical track
    when axis is "y", y for a horizontal one), where a via lands on the track.
    """
    ends = []
    for x, y in net_pins:
        end = (position, y) if axis == "y" else (x, position)
        wire(cell, stub, (x, y), end, stub_width, extend=False)
        via(cell, *end, stub, layer)
        ends.append(end)
    ends.sort()
    wire(cell, layer, ends[0], ends[-1], width)


def mim_array(cell, unit, columns, rows, x, y, mirror=False):
    """A columns by rows array of MIM units with its lower left plate corner at (x, y).

    The bottom plates merge into one met3 plate. The top plates are tied by
    met4 bars between the rows, above the array and below it. Returns the
    lower bar and the plate as (x0, y0, x1, y1). With mirror the array is
    drawn flipped left to right about its own centre.
    """
    pins = mim_pins(unit)
    bottom, top = pins["bottom"], pins["top"]
    pitch_x = bottom[2] - bottom[0] + MIM_GAP
    pitch_y = bottom[3] - bottom[1] + MIM_GAP
    width = columns * pitch_x - MIM_GAP
    height = rows * pitch_y - MIM_GAP

    # The lower bar keeps its via to met3 1.34 um clear of capm (capm.11).
    bars = [y - 2.0] + [y + row * pitch_y - MIM_GAP / 2 for row in range(1, rows + 1)]
    inset = min(2.0, (top[2] - top[0]) / 4)
    for bar_y in bars:
        rect(cell, MET4, x, bar_y - MIM_BAR / 2, x + width, bar_y + MIM_BAR / 2)

    for column in range(columns):
        for row in range(rows):
            if mirror:
                centre_x = x + width - column * pitch_x + bottom[0]
            else:
                centre_x = x + column * pitch_x - bottom[0]
            placed = Placed(cell, unit, centre_x, y + row * pitch_y - bottom[1], mirror=mirror)
            plate = placed.box(top)
            tab = placed.box((top[0] + inset, top[1], top[2] - inset, top[3]))
            rect(cell, MET4, tab[0], bars[row], tab[2], plate[1] + 0.1)
            rect(cell, MET4, tab[0], plate[3] - 0.1, tab[2], bars[row + 1])

    rect(cell, MET3, x, y, x + width, y + height)
    lower_bar = (x, bars[0] - MIM_BAR / 2, x + width, bars[0] + MIM_BAR / 2)
    return lower_bar, (x, y, x + width, y + height)


# ----------------------------------------------------------------------------
# sq_det
# ----------------------------------------------------------------------------
# M1 row, left half; the right half is its mirror image, and a dummy ends
# each side. a and b are M1a and M1b, r the replica, d the bias diodes.
SQ_DET_ROW = "rabrrbardrabrrbard"

# RL bars left to right; x are dummies
SQ_DET_RL = "xabbaabbax"
SQ_DET_STRINGS = {"a": ["VDD", "RA1", "RA2", "RA3", "DP"], "b": ["VDD", "RR1", "RR2", "RR3", "DN"]}

# heights of the buses
Y_NS, Y_NR = 6.0, 2.0
Y_GATE = {"a": 18.0, "b": 19.0, "r": 20.0, "d": 20.0}
Y_RB, Y_CC, Y_CAS, Y_CF, Y_RL = 24.5, 31.0, -30.0, -42.5, -56.0
Y_DP, Y_DN = -47.5, -48.5


def draw_sq_det():
    cell = gdstk.Cell("sq_det")
    unit = load_unit("nfet_w32_l1")
    cascode = load_unit("nfet_w16_l0p5")
    rl_unit = load_unit("rhp_l170_x10")
    rb_unit = load_unit("rhp_l58p3_x4")
    cc_unit = load_unit("mim_w30")
    cf_unit = load_unit("mim_w4")

    # ---------------------------------------------------------------- M1 row
    order = "x" + SQ_DET_ROW + SQ_DET_ROW[::-1] + "x"
    pitch = ring_pitch(unit)
    pins = mos_pins(unit)
    source, drain, gate, ring_bar = pins["S"], pins["D"], pins["G"], pins["ring_met1"]
    centre = (len(order) - 1) * pitch / 2
    left, right = -pitch / 2, centre * 2 + pitch / 2
    drain_bus = {"a": Y_NS, "b": Y_NS, "r": Y_NR}
    gate_pins = {"a": [], "b": [], "r": []}

    for slot, kind in enumerate(order):
        placed = Placed(cell, unit, slot * pitch, 0)
        placed.rect(MET1, (source[0], ring_bar[3] - 0.1, source[2], source[1] + 0.1))
        if kind == "x":
            tie_dummy(placed, pins)
        elif kind == "d":
            placed.rect(MET1, (gate[2] - 0.2, drain[3] - 0.1, drain[2], gate[3]))
            gate_pins["r"].append(placed.centre(gate))
        else:
            via(cell, placed.centre(drain)[0], drain_bus[kind], MET1, MET2)
            gate_pins[kind].append(placed.centre(gate))

    rect(cell, MET1, left + 0.2, ring_bar[1], right - 0.2, ring_bar[3])
    for y_bus in (Y_NS, Y_NR):
        rect(cell, MET2, left, y_bus - 0.25, right, y_bus + 0.25)
    for kind in ("a", "b", "r"):
        track(cell, gate_pins[kind], "x", Y_GATE[kind], width=0.5, stub_width=0.3)
    label(cell, LI, "VSS", left, 0)

    # ---------------------------------------------------------------- gate buses
    x_ga, x_gb = centre - 5.0, centre + 5.0
    x_rb = {"GA": centre - 34.0, "IDET_left": centre - 33.0,
            "IDET_right": centre + 33.0, "GB": centre + 34.0}
    rect(cell, MET2, left, Y_GATE["a"] - 0.25, right, Y_GATE["a"] + 0.25)
    rect(cell, MET2, left, Y_GATE["b"] - 0.25, right, Y_GATE["b"] + 0.25)
    rect(cell, MET2, left, Y_GATE["r"] - 0.25, right, Y_GATE["r"] + 0.25)
    label(cell, MET2, "IDET", centre, Y_GATE["r"])

    # ---------------------------------------------------------------- Rb
    # Bar 1 holds GA at its left head, bar 2 GB at its right head.
    rb = Placed(cell, rb_unit, centre, Y_RB, rotation=90)
    rb_pins = resistor_pins(rb_unit)
    for bar_index in (0, 3):
        dummy_straps(rb, rb_pins, bar_index)
    heads = [
        (1, "top", x_rb["GA"], Y_GATE["a"]),
        (2, "top", x_rb["IDET_left"], Y_GATE["r"]),
        (1, "bottom", x_rb["IDET_right"], Y_GATE["r"]),
        (2, "bottom", x_rb["GB"], Y_GATE["b"]),
    ]
    for bar_index, end, x_drop, y_bus in heads:
        head_x, head_y = rb.centre(rb_pins[end][bar_index])
        wire(cell, MET1, (head_x, head_y), (x_drop, head_y), 0.25)
        via(cell, x_drop, head_y, MET1, MET3)
        wire(cell, MET3, (x_drop, head_y), (x_drop, y_bus), 0.4)
        via(cell, x_drop, y_bus, MET2, MET3)

    # ---------------------------------------------------------------- Cc
    plate = mim_pins(cc_unit)["bottom"]
    cc_width = 4 * (plate[2] - plate[0] + MIM_GAP) - MIM_GAP
    bar_a, plate_a = mim_array(cell, cc_unit, 4, 4, centre - 2.0 - cc_width, Y_CC)
    bar_b, plate_b = mim_array(cell, cc_unit, 4, 4, centre + 2.0, Y_CC, mirror=True)
    for bar, x_drop, y_bus in ((bar_a, x_ga, Y_GATE["a"]), (bar_b, x_gb, Y_GATE["b"])):
        y_bar = (bar[1] + bar[3]) / 2
        via(cell, x_drop, y_bar, MET3, MET4)
        wire(cell, MET3, (x_drop, y_bar), (x_drop, y_bus), 0.4)
        via(cell, x_drop, y_bus, MET2, MET3)
    label(cell, MET3, "IFP", (plate_a[0] + plate_a[2]) / 2, (plate_a[1] + plate_a[3]) / 2)
    label(cell, MET3, "IFN", (plate_b[0] + plate_b[2]) / 2, (plate_b[1] + plate_b[3]) / 2)

    # ---------------------------------------------------------------- cascodes
    cas_pitch = ring_pitch(cascode)
    cas_pins = mos_pins(cascode)
    vcas_pins, ends = [], {}
    for side, offset in (("a", -cas_pitch / 2), ("r", cas_pitch / 2)):
        placed = Placed(cell, cascode, centre + offset, Y_CAS)
        vcas_pins.append(placed.centre(cas_pins["G"]))
        ends[side] = (placed.centre(cas_pins["S"])[0], placed.centre(cas_pins["D"])[0])
    y_vcas = Y_CAS + 10.5
    track(cell, vcas_pins, "x", y_vcas, width=0.5, stub_width=0.3)
    label(cell, MET2, "VCAS", centre, y_vcas)

    for side, y_bus in (("a", Y_NS), ("r", Y_NR)):
        x_source = ends[side][0]
        via(cell, x_source, y_bus, MET2, MET3)
        wire(cell, MET3, (x_source, y_bus), (x_source, Y_CAS), 0.4)
        via(cell, x_source, Y_CAS, MET1, MET3)

    # ---------------------------------------------------------------- Cf
    # DN runs into the bottom plate. The plate keeps 1.2 um from the DP wire
    # (capm.2b), so it starts 0.3 um left of DN.
    x_dp, x_dn = ends["a"][1], ends["r"][1]
    cf_pins = mim_pins(cf_unit)
    cf = Placed(cell, cf_unit, x_dn - cf_pins["bottom"][0] - 0.3, Y_CF)
    for x_drain, y_line in ((x_dp, Y_DP), (x_dn, Y_DN)):
        via(cell, x_drain, Y_CAS - 4.0, MET1, MET3)
        wire(cell, MET3, (x_drain, Y_CAS - 4.0), (x_drain, y_line), 0.4)
        via(cell, x_drain, y_line, MET2, MET3)
    rect(cell, MET4, x_dp - 0.2, Y_CF - 0.3, cf.box(cf_pins["top"])[0] + 0.5, Y_CF + 0.3)
    via(cell, x_dp, Y_CF, MET3, MET4)

    # ---------------------------------------------------------------- RL
    rl = Placed(cell, rl_unit, centre, Y_RL, rotation=90)
    # DN lies inside DP, so that the two lines to the cascodes never cross.
    columns = {"top": ["DN", "DP", "VDD", "RA2", "RR2"], "bottom": ["RA1", "RR1", "RA3", "RR3"]}
    x_track, y_head = resistor_strings(cell, rl, resistor_pins(rl_unit), SQ_DET_RL,
                                       SQ_DET_STRINGS, columns)
    for net, x_drain, y_line in (("DP", x_dp, Y_DP), ("DN", x_dn, Y_DN)):
        wire(cell, MET2, (x_track[net], y_head[net]), (x_track[net], y_line), 0.4)
        wire(cell, MET2, (x_track[net], y_line), (x_drain, y_line), 0.4)
        label(cell, MET2, net, (x_track[net] + x_drain) / 2, y_line)
    label(cell, MET2, "VDD", x_track["VDD"], y_head["VDD"])

    return cell


def tie_dummy(placed, pins):
    """Ties source and drain of a dummy MOS unit to its ring bar, and its gate to the ring."""
    ring_bar, ring_top, gate = pins["ring_met1"], pins["ring_top"], pins["G_li"]
    for strip in (pins["S"], pins["D"]):
        placed.rect(MET1, (strip[0], ring_bar[3] - 0.1, strip[2], strip[1] + 0.1))
    placed.rect(LI, (gate[0], gate[3] - 0.05, gate[2], ring_top[1] + 0.05))


def resistor_strings(cell, placed, pins, pattern, strings, columns):
    """Wires the bars of a resistor array turned a quarter turn into series strings.

    pattern gives the string of each bar, x for a dummy, and strings the nets
    along each string. Every net gets a met2 track beside its heads, the
    first of each column nearest to the array. After the quarter turn the top
    heads are on the left. Returns the x of each track and the y of the
    first head of each net.
    """
    segments = dict.fromkeys(strings, 0)
    nets = {}
    for bar_index, kind in enumerate(pattern):
        if kind == "x":
            dummy_straps(placed, pins, bar_index)
            continue
        segment = segments[kind]
        segments[kind] += 1
        string = strings[kind][segment:segment + 2]
        heads = ("top", "bottom") if segment % 2 == 0 else ("bottom", "top")
        for end, net in zip(heads, string):
            nets.setdefault((end, net), []).append(placed.centre(pins[end][bar_index]))

    x_head = {"top": placed.box(pins["top"][0])[0], "bottom": placed.box(pins["bottom"][0])[2]}
    x_track, y_head = {}, {}
    for end, column in columns.items():
        step = -1.0 if end == "top" else 1.0
        for index, net in enumerate(column):
            x_track[net] = x_head[end] + step * (1.5 + index)
            y_head[net] = nets[(end, net)][0][1]
            track(cell, nets[(end, net)], "y", x_track[net])
    return x_track, y_head


def dummy_straps(placed, pins, bar_index):
    """Ties both heads of a dummy resistor bar to its guard ring in li."""
    top, bottom = pins["li_top"][bar_index], pins["li_bottom"][bar_index]
    placed.rect(LI, (top[0], top[3] - 0.05, top[2], pins["ring_top"][1] + 0.05))
    placed.rect(LI, (bottom[0], pins["ring_bottom"][3] - 0.05, bottom[2], bottom[1] + 0.05))


# ----------------------------------------------------------------------------
# bb_amp
# ----------------------------------------------------------------------------
# a and b are the BBP and BBN halves of the pair, t the tail units, x dummies
BB_PAIR_ROW = "xabbaabbax"
BB_TAIL_ROW = "xttxttx"
BB_RL = "x" + "abba" * 5 + "x"
BB_STRINGS = {
    "a": ["VDD"] + [f"RP{index}" for index in range(1, 10)] + ["BBP"],
    "b": ["VDD"] + [f"RN{index}" for index in range(1, 10)] + ["BBN"],
}

# heights, with the pair row at y = 0
Y_BB_DRAIN = {"a": 8.0, "b": 6.0}
Y_TAIL_BUS = -6.0
Y_BB_GATE = {"a": 18.0, "b": 19.0}
Y_FAST_CAPS, Y_BB_RL, Y_SWITCH, Y_BANK = 27.0, 58.0, 83.0, 93.0
Y_TAIL_ROW = -19.7
Y_TAIL_RS, Y_COMMON = -30.0, 20.0

# the tail source bus leaves the row at -x, the VSS drops lie outside the row at +x
X_TS_DROP, X_VSS_DROP, X_COMMON = -35.0, 34.5, 40.0

# the output spines, the bank lines and the switch columns, at -x for BBP and +x for BBN
X_SPINE, X_BANK_LINE, X_SWITCH = 36.0, 32.0, 34.0


def mim_pair(cell, unit, columns, rows, y, reach):
    """Two arrays about x = 0, the right one mirrored, with their plates crossed.

    Net one is the top plate of the left array and the bottom plate of the
    right one, net two the other two plates. Their met2 buses run below the
    arrays and reach out to reach[0] and reach[1], where a via lands on met3.
    Returns the heights of the two buses.
    """
    bottom = mim_pins(unit)["bottom"]
    width = columns * (bottom[2] - bottom[0] + MIM_GAP) - MIM_GAP
    bar_left, plate_left = mim_array(cell, unit, columns, rows, -2.0 - width, y)
    bar_right, plate_right = mim_array(cell, unit, columns, rows, 2.0, y, mirror=True)
    y_bar = (bar_left[1] + bar_left[3]) / 2
    # drops as (x, top of the met3 drop, from a top-plate bar)
    drops = [
        [(bar_left[0] + 1.0, y_bar, True), (plate_right[0] + 1.0, y, False)],
        [(plate_left[2] - 1.0, y, False), (bar_right[2] - 1.0, y_bar, True)],
    ]
    heights = (y - 4.0, y - 5.0)
    for net_drops, y_bus, x_reach in zip(drops, heights, reach):
        for x, y_top, from_bar in net_drops:
            if from_bar:
                via(cell, x, y_top, MET3, MET4)
            wire(cell, MET3, (x, y_top), (x, y_bus), 0.4)
            via(cell, x, y_bus, MET2, MET3)
        xs = [drop[0] for drop in net_drops] + [x_reach]
        wire(cell, MET2, (min(xs), y_bus), (max(xs), y_bus), 0.5)
        via(cell, x_reach, y_bus, MET2, MET3)
    return heights


def mos_row(cell, unit, order, y, rotation=0):
    """A row of units sharing their guard rings, centred on x = 0, one bar for the rings."""
    pitch = ring_pitch(unit)
    pins = mos_pins(unit)
    start = -(len(order) - 1) * pitch / 2
    placed = []
    for slot, kind in enumerate(order):
        device = Placed(cell, unit, start + slot * pitch, y, rotation)
        if kind == "x":
            tie_dummy(device, pins)
        placed.append(device)
    first, last = placed[0].box(pins["ring_met1"]), placed[-1].box(pins["ring_met1"])
    rect(cell, MET1, first[0], first[1], last[2], last[3])
    return placed, pins


def draw_bb_amp():
    cell = gdstk.Cell("bb_amp")
    spine = {"BBP": [], "BBN": []}

    # ---------------------------------------------------------------- input pair
    pair, pins = mos_row(cell, load_unit("nfet_w32_l2"), BB_PAIR_ROW, 0.0)
    gates = {"a": [], "b": []}
    for device, kind in zip(pair, BB_PAIR_ROW):
        if kind == "x":
            continue
        via(cell, device.centre(pins["D"])[0], Y_BB_DRAIN[kind], MET1, MET2)
        via(cell, device.centre(pins["S"])[0], Y_TAIL_BUS, MET1, MET2)
        gates[kind].append(device.centre(pins["G"]))
    row_left, row_right = pair[0].box(pins["ring_top"])[0], pair[-1].box(pins["ring_top"])[2]
    wire(cell, MET2, (-X_SPINE, Y_BB_DRAIN["a"]), (row_right, Y_BB_DRAIN["a"]), 0.5)
    wire(cell, MET2, (row_left, Y_BB_DRAIN["b"]), (X_SPINE, Y_BB_DRAIN["b"]), 0.5)
    wire(cell, MET2, (row_left, Y_TAIL_BUS), (row_right, Y_TAIL_BUS), 0.5)
    for net, sign, kind in (("BBP", -1, "a"), ("BBN", 1, "b")):
        via(cell, sign * X_SPINE, Y_BB_DRAIN[kind], MET2, MET3)
        spine[net].append(Y_BB_DRAIN[kind])
    for kind, net in (("a", "DP"), ("b", "DN")):
        track(cell, gates[kind], "x", Y_BB_GATE[kind], width=0.5, stub_width=0.3)
        label(cell, MET2, net, 0.0, Y_BB_GATE[kind])

    # ---------------------------------------------------------------- tail
    # Turned a half turn, so that its ring bar faces the ring bar of the pair.
    tail, tail_pins = mos_row(cell, load_unit("nfet_w2_l8"), BB_TAIL_ROW, Y_TAIL_ROW, rotation=180)
    ring_pair, ring_tail = pair[0].box(pins["ring_met1"]), tail[0].box(tail_pins["ring_met1"])
    rect(cell, MET1, row_left, ring_tail[1], row_right, ring_pair[3])
    label(cell, MET1, "VSS", 0.0, (ring_tail[3] + ring_pair[1]) / 2)
    gates, sources = [], []
    y_tail_drain = tail[0].centre(tail_pins["D"])[1]
    source, drain = tail_pins["S"], tail_pins["D"]
    # The source bus runs along the far ends of the source strips, clear of
    # the drain bus through their middles.
    y_source = tail[0].box(source)[1] + 0.25
    for device, kind in zip(tail, BB_TAIL_ROW):
        if kind == "x":
            continue
        via(cell, device.centre(drain)[0], y_tail_drain, MET1, MET2)
        x_source = device.centre(source)[0]
        via(cell, x_source, y_source, MET1, MET2)
        sources.append(x_source)
        gates.append(device.centre(tail_pins["G"]))
    tail_left, tail_right = tail[0].box(tail_pins["ring_top"]), tail[-1].box(tail_pins["ring_top"])
    wire(cell, MET2, (tail_left[0], y_tail_drain), (tail_right[2], y_tail_drain), 0.5)
    via(cell, 0.0, y_tail_drain, MET2, MET3)
    via(cell, 0.0, Y_TAIL_BUS, MET2, MET3)
    wire(cell, MET3, (0.0, Y_TAIL_BUS), (0.0, y_tail_drain), 0.4)
    y_gate = Y_TAIL_ROW - 3.5
    track(cell, gates, "x", y_gate, width=0.5, stub_width=0.3)
    label(cell, MET2, "NTAIL", 0.0, y_gate)

    # RS, three bars in series below the row
    rs_unit = load_unit("rhp_l53p83_x3")
    rs_pins = resistor_pins(rs_unit)
    rs = Placed(cell, rs_unit, 0.0, Y_TAIL_RS, rotation=90)
    heads = {end: [rs.box(b) for b in rs_pins[end]] for end in ("top", "bottom")}
    for end, bars in (("bottom", (0, 1)), ("top", (1, 2))):
        first, second = heads[end][bars[0]], heads[end][bars[1]]
        rect(cell, MET1, min(first[0], second[0]), min(first[1], second[1]),
             max(first[2], second[2]), max(first[3], second[3]))
    x_in, y_in = rs.centre(rs_pins["top"][0])
    x_out, y_out = rs.centre(rs_pins["bottom"][2])
    wire(cell, MET2, (X_TS_DROP, y_source), (max(sources), y_source), 0.4)
    wire(cell, MET2, (X_TS_DROP, y_source), (X_TS_DROP, y_in), 0.4)
    wire(cell, MET2, (X_TS_DROP, y_in), (x_in, y_in), 0.4)
    via(cell, x_in, y_in, MET1, MET2)
    y_vss = (ring_tail[1] + ring_tail[3]) / 2
    wire(cell, MET1, (x_out, y_out), (X_VSS_DROP, y_out), 0.3)
    wire(cell, MET1, (X_VSS_DROP, y_out), (X_VSS_DROP, y_vss), 0.3)
    wire(cell, MET1, (tail_right[2] - 0.2, y_vss), (X_VSS_DROP, y_vss), 0.23)

    # ---------------------------------------------------------------- output balance
    # The top plate is BBN, the bottom plate goes to the ring bar of the tail row.
    cbal_unit = load_unit("mim_w4p5")
    bar, plate = mim_array(cell, cbal_unit, 1, 1, X_SPINE + 2.0, Y_TAIL_ROW + 4.0)
    y_bar = (bar[1] + bar[3]) / 2
    via(cell, bar[0] + 0.5, y_bar, MET3, MET4)
    wire(cell, MET3, (X_SPINE, y_bar), (bar[0] + 0.5, y_bar), 0.4)
    spine["BBN"].append(y_bar)
    x_vss = plate[2] - 0.5
    wire(cell, MET3, (x_vss, plate[1]), (x_vss, y_vss), 0.4)
    via(cell, x_vss, y_vss, MET1, MET3)
    wire(cell, MET1, (tail_right[2] - 0.2, y_vss), (x_vss, y_vss), 0.23)

    # ---------------------------------------------------------------- common-mode capacitors
    # BBP left and BBN right, outside the spines. The top plates reach the
    # spines from their lower bars; the bottom plates drop to VSS at the
    # height of the tail ring.
    cg_unit = load_unit("mim_w22")
    cg_width = mim_pins(cg_unit)["bottom"][2] - mim_pins(cg_unit)["bottom"][0]
    for net, sign in (("BBP", -1), ("BBN", 1)):
        x0 = X_COMMON if sign > 0 else -X_COMMON - cg_width
        bar, plate = mim_array(cell, cg_unit, 1, 1, x0, Y_COMMON)
        y_bar = (bar[1] + bar[3]) / 2
        x_bar = bar[0] + 0.5 if sign > 0 else bar[2] - 0.5
        via(cell, x_bar, y_bar, MET3, MET4)
        wire(cell, MET3, (sign * X_SPINE, y_bar), (x_bar, y_bar), 0.4)
        spine[net].append(y_bar)
        x_drop = plate[2] - 0.5 if sign > 0 else plate[0] + 0.5
        wire(cell, MET3, (x_drop, plate[1]), (x_drop, y_vss), 0.4)
        via(cell, x_drop, y_vss, MET1, MET3)
        x_ring = x_vss if sign > 0 else tail_left[0] + 0.2
        wire(cell, MET1, (x_ring, y_vss), (x_drop, y_vss), 0.23)

    # ---------------------------------------------------------------- fast-range capacitor
    for net, y_bus in zip(("BBP", "BBN"), mim_pair(cell, load_unit("mim_w16"), 1, 1, Y_FAST_CAPS,
                                                   (-X_SPINE, X_SPINE))):
        spine[net].append(y_bus)

    # ---------------------------------------------------------------- RL
    rl_unit = load_unit("rhp_l97_x22")
    rl = Placed(cell, rl_unit, 0.0, Y_BB_RL, rotation=90)
    columns = {
        "top": ["BBN", "BBP", "VDD"] + [f"R{side}{index}" for index in (2, 4, 6, 8) for side in "PN"],
        "bottom": [f"R{side}{index}" for index in (1, 3, 5, 7, 9) for side in "PN"],
    }
    x_track, y_head = resistor_strings(cell, rl, resistor_pins(rl_unit), BB_RL, BB_STRINGS, columns)
    # Each line leaves its track above the heads of the tracks inside it.
    for net, sign, y_line in (("BBN", 1, Y_BB_RL + 11.0), ("BBP", -1, Y_BB_RL + 12.0)):
        wire(cell, MET2, (x_track[net], y_head[net]), (x_track[net], y_line), 0.4)
        wire(cell, MET2, (x_track[net], y_line), (sign * X_SPINE, y_line), 0.4)
        via(cell, sign * X_SPINE, y_line, MET2, MET3)
        spine[net].append(y_line)

    # ---------------------------------------------------------------- range switches
    # The outer strip leaves from its top for the output spine and the inner
    # one from its foot for the bank line, so that their via pads stay apart.
    n_unit, p_unit = load_unit("nfet_w2_l0p15"), load_unit("pfet_w4_l0p15")
    n_pins, p_pins = mos_pins(n_unit), mos_pins(p_unit)
    y_pfet = Y_SWITCH - 7.0
    gates = {"FASTB": [], "FAST": []}
    bank_line = {"BANKP": [], "BANKN": []}
    vdd_taps = []
    for net, bank, sign in (("BBP", "BANKP", -1), ("BBN", "BANKN", 1)):
        x = sign * X_SWITCH
        nfet = Placed(cell, n_unit, x, Y_SWITCH)
        pfet = Placed(cell, p_unit, x, y_pfet, rotation=180)
        for device, unit_pins, gate_net in ((nfet, n_pins, "FASTB"), (pfet, p_pins, "FAST")):
            strips = sorted((device.box(unit_pins["S"]), device.box(unit_pins["D"])),
                            key=lambda b: abs(b[0] + b[2]))
            inner, outer = strips
            for strip, y, x_line, ends in ((outer, outer[3] - 0.16, sign * X_SPINE, spine[net]),
                                           (inner, inner[1] + 0.16, sign * X_BANK_LINE, bank_line[bank])):
                x_strip = (strip[0] + strip[2]) / 2
                via(cell, x_strip, y, MET1, MET2)
                wire(cell, MET2, (x_strip, y), (x_line, y), 0.3)
                via(cell, x_line, y, MET2, MET3)
                ends.append(y)
            gates[gate_net].append(device.centre(unit_pins["G"]))
        vdd_taps.append(pfet.centre(p_pins["ring_met1"]))
    for gate_net, y_track in (("FASTB", Y_SWITCH + 3.5), ("FAST", y_pfet - 4.5)):
        track(cell, gates[gate_net], "x", y_track, width=0.4, stub_width=0.25)
        label(cell, MET2, gate_net, 0.0, y_track)

    # VDD from the RL track to the n-well rings of the p switches
    y_vdd = vdd_taps[0][1]
    for x, y in vdd_taps:
        via(cell, x, y, MET1, MET2)
    wire(cell, MET2, (x_track["VDD"], y_head["VDD"]), (x_track["VDD"], y_vdd), 0.4)
    wire(cell, MET2, (x_track["VDD"], y_vdd), (X_SWITCH, y_vdd), 0.4)
    label(cell, MET2, "VDD", x_track["VDD"], y_head["VDD"])

    # ---------------------------------------------------------------- sensitive-range bank
    y_buses = mim_pair(cell, load_unit("mim_w28"), 2, 3, Y_BANK, (-X_BANK_LINE, X_BANK_LINE))
    for bank, sign, y_bus in (("BANKP", -1, y_buses[0]), ("BANKN", 1, y_buses[1])):
        wire(cell, MET3, (sign * X_BANK_LINE, min(bank_line[bank])), (sign * X_BANK_LINE, y_bus), 0.4)

    # ---------------------------------------------------------------- output spines
    for net, sign in (("BBP", -1), ("BBN", 1)):
        wire(cell, MET3, (sign * X_SPINE, min(spine[net])), (sign * X_SPINE, max(spine[net])), 0.4)
        label(cell, MET3, net, sign * X_SPINE, Y_FAST_CAPS)

    return cell


# ----------------------------------------------------------------------------
# output
# ----------------------------------------------------------------------------
CELLS = {"sq_det": draw_sq_det, "bb_amp": draw_bb_amp}


def main(names):
    OUT.mkdir(parents=True, exist_ok=True)
    for name in names or CELLS:
        _loaded.clear()
        top = CELLS[name]()
        library = gdstk.Library(name)
        library.add(top, *top.dependencies(True))
        library.write_gds(str(OUT / f"{name}.gds"))
        print(f"wrote {OUT / name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
