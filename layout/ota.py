import math
import sys
from collections import namedtuple
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layers import *  # noqa: E402,F403

Block = namedtuple("Block", "cell ports width height")

# RULES (um)
GRID = 0.005
CUT = 0.17  # licon and mcon
LICON_SPACE = 0.17
MCON_SPACE = 0.19
VIA1_SIZE = 0.15
VIA2_SIZE = 0.2
GATE_TO_CONTACT = 0.055
DIFF_END = 0.06  # diffusion beyond the outer contact column
ENDCAP = 0.13
POLY_SPACE = 0.21
CONTACT_RISE = 0.3  # diffusion edge to a gate contact
IMPLANT = 0.125
WELL = 0.18
LVT = 0.18
TRACK = 0.26  # metal 2 track under via 1
TRACK_PITCH = 0.48
TAP_ROOM = 0.68  # a 0.41 um tap strip and its spacing to diffusion


def snap(value):
    return round(value / GRID) * GRID


def kit_name(kind):
    """Accept sky130_fd_pr__nfet_01v8 or nfet_01v8 (and the pfet and lvt kinds)."""
    short = kind.removeprefix("sky130_fd_pr__")
    assert short in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"), kind
    return short


def is_p(kind):
    return kit_name(kind).startswith("pfet")


# SHAPES

def box(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))
    return (x1, y1, x2, y2)


def pin(cell, layer, text, rect):
    x1, y1, x2, y2 = rect
    box(cell, PIN[layer], x1, y1, x2, y2)
    cell.add(gdstk.Label(text, (snap((x1 + x2) / 2), snap((y1 + y2) / 2)),
                         layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def spread(low, high, size, space):
    """Centres of as many cuts as fit between low and high, centred."""
    count = max(1, int(math.floor((high - low + space) / (size + space) + 1e-9)))
    span = count * size + (count - 1) * space
    start = (low + high) / 2 - span / 2 + size / 2
    return [start + index * (size + space) for index in range(count)]


def hwire(cell, layer, x1, x2, y, width):
    return box(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width):
    return box(cell, layer, x - width / 2, y1, x + width / 2, y2)


def via1(cell, x, y):
    half = VIA1_SIZE / 2
    box(cell, VIA1, x - half, y - half, x + half, y + half)
    box(cell, MET1, x - half - 0.055, y - half - 0.085, x + half + 0.055, y + half + 0.085)
    box(cell, MET2, x - half - 0.085, y - half - 0.055, x + half + 0.085, y + half + 0.055)


def via2(cell, x, y):
    half = VIA2_SIZE / 2
    box(cell, VIA2, x - half, y - half, x + half, y + half)
    box(cell, MET2, x - half - 0.085, y - half - 0.085, x + half + 0.085, y + half + 0.085)
    box(cell, MET3, x - half - 0.065, y - half - 0.065, x + half + 0.065, y + half + 0.065)


# FINGER STRIPS

class Row:
    """Geometry of one drawn strip of fingers, in the parent's coordinates."""

    def __init__(self, w, x0, y0, gates, columns, flip, pitches):
        self.w = w
        self.x0 = x0
        self.y0 = y0
        self.gates = gates
        self.columns = columns
        self.flip = flip
        self.column_x = [snap(x0 + DIFF_END + CUT / 2)]
        for pitch in pitches:
            self.column_x.append(snap(self.column_x[-1] + pitch))
        self.gate_x = [snap(x + pitch / 2) for x, pitch in zip(self.column_x, pitches)]
        self.x1 = snap(self.column_x[-1] + CUT / 2 + DIFF_END)
        self.sd_middle = snap(y0 + w / 2)

    def y(self, offset):
        """A height offset from the diffusion edge on the gate side, outwards."""
        return snap(self.y0 - offset) if self.flip else snap(self.y0 + self.w + offset)

    def y_far(self, offset):
        """A height offset from the diffusion edge away from the gates, outwards."""
        return snap(self.y0 + self.w + offset) if self.flip else snap(self.y0 - offset)

    @property
    def pad_inner(self):
        return self.y(CONTACT_RISE - 0.06)

    @property
    def pad_middle(self):
        return self.y(CONTACT_RISE + CUT / 2)


def row_pitch(length, separate_gates):
    pitch = length + CUT + 2 * GATE_TO_CONTACT
    if separate_gates:
        pitch = max(pitch, 0.27 + POLY_SPACE)
    return snap(pitch)


def strip_width(lengths, gates):
    separate = len(set(gates)) > 1
    return snap(2 * DIFF_END + CUT + sum(row_pitch(length, separate) for length in lengths))


def finger_row(cell, kind, w, l, x0, y0, gates, columns, flip=False, implant=True):
    """Draw fingers of width w on one diffusion whose lower left corner is (x0, y0).

    gates holds the gate net of each finger and columns the net of each source or drain column
    between them. l is one length or one per finger. Gates are contacted above the diffusion
    (below with flip), by one bar when they share a net, else finger by finger. implant is True,
    False or the rectangle of the select implant.
    """
    assert len(columns) == len(gates) + 1
    common = len(set(gates)) == 1
    lengths = list(l) if isinstance(l, (list, tuple)) else [l] * len(gates)
    row = Row(w, x0, y0, gates, columns, flip, [row_pitch(length, not common) for length in lengths])
    y1, y2 = y0, y0 + w

    # diffusion and implants
    box(cell, DIFF, x0, y1, row.x1, y2)
    if implant is True:
        implant = (x0 - IMPLANT, y1 - IMPLANT, row.x1 + IMPLANT, y2 + IMPLANT)
    if implant:
        box(cell, PSDM if is_p(kind) else NSDM, *implant)
    if kit_name(kind).endswith("lvt"):
        box(cell, LVTN, x0 - LVT, y1 - LVT, row.x1 + LVT, y2 + LVT)

    # source and drain columns
    licon_y = spread(y1 + DIFF_END, y2 - DIFF_END, CUT, LICON_SPACE)
    mcon_y = spread(licon_y[0] - CUT / 2, licon_y[-1] + CUT / 2, CUT, MCON_SPACE)
    for x in row.column_x:
        for cy in licon_y:
            box(cell, LICON, x - CUT / 2, cy - CUT / 2, x + CUT / 2, cy + CUT / 2)
        box(cell, LI, x - CUT / 2, licon_y[0] - CUT / 2 - 0.08, x + CUT / 2, licon_y[-1] + CUT / 2 + 0.08)
        for cy in mcon_y:
            box(cell, MCON, x - CUT / 2, cy - CUT / 2, x + CUT / 2, cy + CUT / 2)
        box(cell, MET1, x - 0.13, mcon_y[0] - CUT / 2 - 0.06, x + 0.13, mcon_y[-1] + CUT / 2 + 0.06)

    # gates
    contact_low = row.y(CONTACT_RISE)
    contact_high = row.y(CONTACT_RISE + CUT)
    pad_low = row.y(CONTACT_RISE - 0.08)
    pad_high = row.y(CONTACT_RISE + CUT + 0.08)
    for x, length in zip(row.gate_x, lengths):
        box(cell, POLY, x - length / 2, row.y_far(ENDCAP), x + length / 2, pad_low)
    if common:
        left = min(row.gate_x[0] - lengths[0] / 2, row.gate_x[0] - 0.135)
        right = max(row.gate_x[-1] + lengths[-1] / 2, row.gate_x[-1] + 0.135)
        box(cell, POLY, left, pad_low, right, pad_high)
        licon_x = spread(left + 0.05, right - 0.05, CUT, LICON_SPACE)
        for cx in licon_x:
            box(cell, LICON, cx - CUT / 2, contact_low, cx + CUT / 2, contact_high)
        box(cell, NPC, licon_x[0] - CUT / 2 - 0.1, row.y(CONTACT_RISE - 0.1),
            licon_x[-1] + CUT / 2 + 0.1, row.y(CONTACT_RISE + CUT + 0.1))
        li_left = licon_x[0] - CUT / 2 - 0.08
        li_right = licon_x[-1] + CUT / 2 + 0.08
        box(cell, LI, li_left, contact_low, li_right, contact_high)
        mcon_x = spread(li_left, li_right, CUT, MCON_SPACE)
        for cx in mcon_x:
            box(cell, MCON, cx - CUT / 2, contact_low, cx + CUT / 2, contact_high)
        row.gate_bar = box(cell, MET1, min(mcon_x[0] - CUT / 2 - 0.06, row.gate_x[0] - 0.13),
                           row.y(CONTACT_RISE - 0.06),
                           max(mcon_x[-1] + CUT / 2 + 0.06, row.gate_x[-1] + 0.13),
                           row.y(CONTACT_RISE + CUT + 0.06))
    else:
        for x, length in zip(row.gate_x, lengths):
            half = max(0.135, length / 2)
            box(cell, POLY, x - half, pad_low, x + half, pad_high)
            box(cell, LICON, x - CUT / 2, contact_low, x + CUT / 2, contact_high)
            box(cell, LI, x - CUT / 2, pad_low, x + CUT / 2, pad_high)
            box(cell, MCON, x - CUT / 2, contact_low, x + CUT / 2, contact_high)
            box(cell, MET1, x - 0.13, row.y(CONTACT_RISE - 0.06), x + 0.13, row.y(CONTACT_RISE + CUT + 0.06))
        box(cell, NPC, row.gate_x[0] - 0.185, row.y(CONTACT_RISE - 0.1), row.gate_x[-1] + 0.185,
            row.y(CONTACT_RISE + CUT + 0.1))
        row.gate_bar = None
    return row


def drop(cell, positions, names, net, start, y):
    """Run metal 1 from start to height y at every position of one net and land it on metal 2 there."""
    xs = [x for x, name in zip(positions, names) if name == net]
    for x in xs:
        vwire(cell, MET1, x, start, y, 0.26)
        via1(cell, x, y)
    return xs


def drop_columns(cell, row, net, y):
    return drop(cell, row.column_x, row.columns, net, row.sd_middle, y)


def drop_gates(cell, row, net, y):
    return drop(cell, row.gate_x, row.gates, net, row.pad_inner, y)


def track(cell, y, xs):
    return hwire(cell, MET2, min(xs) - 0.16, max(xs) + 0.16, y, TRACK)


def tie_dummy(cell, row, finger, column):
    """Short a dummy finger's gate to one of its own columns in metal 1."""
    x_gate = row.gate_x[finger]
    x_column = row.column_x[column]
    vwire(cell, MET1, x_column, row.sd_middle, row.pad_middle + 0.145, 0.26)
    box(cell, MET1, min(x_gate, x_column) - 0.13, row.pad_middle - 0.145,
        max(x_gate, x_column) + 0.13, row.pad_middle + 0.145)


def spine(cell, x, ys):
    """A vertical metal 3 wire at x, landed by via 2 on the metal 2 at each height in ys."""
    for y in ys:
        via2(cell, x, y)
    return vwire(cell, MET3, x, min(ys) - 0.165, max(ys) + 0.165, 0.33)


# TAPS

def tap_row(cell, kind, x1, x2, y1, rail=0.48, implant=None):
    """A 0.41 um high tap from y1 under a metal 1 rail. kind "p" taps the substrate, "n" a well."""
    y2 = y1 + 0.41
    box(cell, TAP, x1, y1, x2, y2)
    if implant is None:
        implant = (x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    box(cell, PSDM if kind == "p" else NSDM, *implant)
    licon_x = spread(x1 + 0.12, x2 - 0.12, CUT, LICON_SPACE)
    middle = (y1 + y2) / 2
    for cx in licon_x:
        box(cell, LICON, cx - CUT / 2, middle - CUT / 2, cx + CUT / 2, middle + CUT / 2)
    # li runs to both ends, so neighbours that abut merge their li instead of spacing it
    box(cell, LI, min(x1, licon_x[0] - CUT / 2 - 0.08), middle - CUT / 2,
        max(x2, licon_x[-1] + CUT / 2 + 0.08), middle + CUT / 2)
    for cx in spread(licon_x[0] - CUT / 2, licon_x[-1] + CUT / 2, CUT, MCON_SPACE):
        box(cell, MCON, cx - CUT / 2, middle - CUT / 2, cx + CUT / 2, middle + CUT / 2)
    return hwire(cell, MET1, x1, x2, middle, rail)


def tap_strip(cell, kind, x1, y1, x2, y2, implant, inset=0.12):
    """A tap with li over one line of contacts along its long side. Returns the li."""
    box(cell, TAP, x1, y1, x2, y2)
    box(cell, PSDM if kind == "p" else NSDM, *implant)
    if x2 - x1 >= y2 - y1:
        middle = (y1 + y2) / 2
        for cx in spread(x1 + inset, x2 - inset, CUT, LICON_SPACE):
            box(cell, LICON, cx - CUT / 2, middle - CUT / 2, cx + CUT / 2, middle + CUT / 2)
        return box(cell, LI, x1, middle - CUT / 2, x2, middle + CUT / 2)
    middle = (x1 + x2) / 2
    for cy in spread(y1 + inset, y2 - inset, CUT, LICON_SPACE):
        box(cell, LICON, middle - CUT / 2, cy - CUT / 2, middle + CUT / 2, cy + CUT / 2)
    return box(cell, LI, middle - CUT / 2, y1, middle + CUT / 2, y2)


def contact_columns(cell, row, net, li):
    """Tie the columns of one net to the li of a tap strip that runs along the row."""
    middle = (li[1] + li[3]) / 2
    end = middle + (0.145 if middle > row.sd_middle else -0.145)
    for x, name in zip(row.column_x, row.columns):
        if name == net:
            vwire(cell, MET1, x, row.sd_middle, end, 0.26)
            box(cell, MCON, x - CUT / 2, middle - CUT / 2, x + CUT / 2, middle + CUT / 2)


# SINGLE TRANSISTOR

def mos(name, kind, w, l, fingers, tap=True):
    """One transistor of `fingers` fingers, total width w, with a body tap below it.

    Ports d and s are metal 2 tracks under the diffusion, g is the metal 1 gate bar above it
    and b the metal 1 rail over the tap.
    """
    cell = gdstk.Cell(name)
    finger_w = snap(w / fingers)
    columns = ["s" if index % 2 == 0 else "d" for index in range(fingers + 1)]
    y0 = 2.0
    row = finger_row(cell, kind, finger_w, l, 0.0, y0, ["g"] * fingers, columns)
    drain_y = snap(y0 - 0.45)
    source_y = snap(drain_y - TRACK_PITCH)
    ports = {
        "d": (MET2, track(cell, drain_y, drop_columns(cell, row, "d", drain_y))),
        "s": (MET2, track(cell, source_y, drop_columns(cell, row, "s", source_y))),
        "g": (MET1, row.gate_bar),
    }
    if tap:
        tap_y = snap(source_y - 0.9)
        ports["b"] = (MET1, tap_row(cell, "n" if is_p(kind) else "p", 0.0, row.x1, tap_y))
        if is_p(kind):
            box(cell, NWELL, -WELL, tap_y - WELL, row.x1 + WELL, y0 + finger_w + WELL)
    for net, (layer, rect) in ports.items():
        pin(cell, layer, net, rect)
    (x1, y1), (x2, y2) = cell.bounding_box()
    return Block(cell, ports, snap(x2 - x1), snap(y2 - y1))


def mos_spice(name, kind, w, l, fingers):
    """The one-device schematic of a mos() cell, for LVS."""
    finger_w = snap(w / fingers)
    drains = fingers // 2 if fingers % 2 == 0 else (fingers + 1) // 2
    sources = fingers + 1 - drains
    area = finger_w * 0.29
    perimeter = 2 * (finger_w + 0.29)
    return (f".subckt {name} d g s b\n"
            f"xm1 d g s b sky130_fd_pr__{kit_name(kind)} w={w} l={l} nf={fingers} "
            f"ad={drains * area:.4g} as={sources * area:.4g} pd={drains * perimeter:.4g} "
            f"ps={sources * perimeter:.4g}\n"
            f".ends {name}\n")


# BANK SWITCH CELL

SWITCH_PORTS = ["vdd", "vss", "vref", "syn", "vint", "top", "bottom", "phi1", "phi1n", "phi1e", "phi1en",
                "phi2", "phi2n", "phi2e", "phi2en"]


# Passes KLayout and Magic DRC and LVS, alone and as an abutted row of three.
def switch_cell(name="maltau_bank_switch"):
    """The eight switches of one maltau_bank_unit, drawn to abut in a row.

    vdd and vss (metal 1) and vref, syn, vint, phi1, phi1n, phi1e and phi1en (metal 2) run from
    edge to edge. phi2, phi2n, phi2e and phi2en are metal 2 tracks that stop 0.07 um short of
    both edges. The parent bridges them between the units of one bit only. top and bottom are
    metal 3 strips ending on the upper edge.
    """
    cell = gdstk.Cell(name)
    margin = 0.64  # half the 1.27 um well spacing, kept free on each side for the neighbours
    vint_tap_x = margin + WELL
    s2_x = snap(vint_tap_x + TAP_ROOM)
    strip_x = snap(s2_x + 0.92 + 2 * WELL + 1.27)
    n_y = 2.9
    p_y = 4.7

    # transistors
    nmos_s2 = finger_row(cell, "nfet_01v8_lvt", 1.2, 0.35, s2_x, n_y, ["phi2"], ["vint", "bottom"], flip=True)
    nmos = finger_row(cell, "nfet_01v8", 0.7, 0.15, strip_x, n_y, ["phi1", "phi1e", "phi2e"],
                      ["bottom", "vref", "top", "syn"], flip=True)
    implant_edge = snap(s2_x - 0.135)
    pmos_s2 = finger_row(cell, "pfet_01v8_lvt", 1.2, 0.35, s2_x, p_y, ["phi2n"], ["vint", "bottom"],
                         implant=(implant_edge, p_y - IMPLANT, snap(nmos_s2.x1 + IMPLANT), p_y + 1.2 + IMPLANT))
    pmos = finger_row(cell, "pfet_01v8", 0.7, 0.15, strip_x, p_y, ["phi1n", "phi1en", "phi2en"],
                      ["bottom", "vref", "top", "syn"])
    box(cell, LVTN, s2_x - LVT, n_y + 1.2, nmos_s2.x1 + LVT, p_y)
    width = snap(pmos.x1 + WELL + margin)

    # rails and wells
    vss = tap_row(cell, "p", 0.0, width, 0.035)
    tap_y = 8.555
    tap_row(cell, "n", pmos.x0, pmos.x1, tap_y)
    vdd = hwire(cell, MET1, 0.0, width, tap_y + 0.205, 0.48)
    height = snap(tap_y + 0.41 + WELL)
    box(cell, NWELL, pmos.x0 - WELL, p_y - WELL, pmos.x1 + WELL, height)
    # S2p sits in its own well, tied to vint beside its source
    vint_li = tap_strip(cell, "n", vint_tap_x, p_y + 0.1, vint_tap_x + 0.41, p_y + 1.2,
                        (vint_tap_x - IMPLANT, p_y + 0.1 - IMPLANT, implant_edge, p_y + 1.2 + IMPLANT))
    box(cell, LI, vint_li[0], p_y + 0.5, pmos_s2.column_x[0], p_y + 0.7)
    box(cell, NWELL, margin, p_y - WELL, pmos_s2.x1 + WELL, p_y + 1.2 + WELL)

    # columns from NMOS to PMOS
    for lower, upper in ((nmos_s2, pmos_s2), (nmos, pmos)):
        for x in lower.column_x:
            vwire(cell, MET1, x, lower.sd_middle, upper.sd_middle, 0.26)

    ports = {"vss": (MET1, vss), "vdd": (MET1, vdd)}

    # syn runs between vint and vref, away from the phase lines, and vint (driven by the OTA) takes
    # the coupling of phi1
    for net, y in {"vint": 3.35, "syn": 3.83, "vref": 4.31}.items():
        for row in (nmos_s2, nmos):
            for x, column in zip(row.column_x, row.columns):
                if column == net:
                    via1(cell, x, y)
        ports[net] = (MET2, hwire(cell, MET2, 0.0, width, y, TRACK))

    # plates
    local_y = 4.79
    bottom_x = [nmos_s2.column_x[1], nmos.column_x[0]]
    for x in bottom_x:
        via1(cell, x, local_y)
    hwire(cell, MET2, bottom_x[0] - 0.16, bottom_x[1] + 0.16, local_y, TRACK)
    top_x = nmos.column_x[2]
    via1(cell, top_x, local_y)
    for net, x in (("bottom", snap((bottom_x[0] + bottom_x[1]) / 2)), ("top", top_x)):
        via2(cell, x, local_y)
        ports[net] = (MET3, vwire(cell, MET3, x, local_y - 0.165, height, 0.3))

    # gate tracks
    n_track = {"phi1": 2.22, "phi1e": 1.74, "phi2": 1.26, "phi2e": 0.78}
    p_track = {"phi1n": 6.75, "phi1en": 7.23, "phi2n": 7.71, "phi2en": 8.19}
    for tracks, rows in ((n_track, (nmos_s2, nmos)), (p_track, (pmos_s2, pmos))):
        for net, y in tracks.items():
            for row in rows:
                if net in row.gates:
                    drop_gates(cell, row, net, y)
            inset = 0.07 if net.startswith("phi2") else 0.0
            ports[net] = (MET2, hwire(cell, MET2, inset, width - inset, y, TRACK))

    for net, (layer, (x1, y1, x2, y2)) in ports.items():
        if layer == MET3:
            pin(cell, layer, net, (x1, y2 - 0.6, x2, y2))
        else:
            pin(cell, layer, net, (x1 + 0.1, y1, x1 + 0.6, y2))
    return Block(cell, ports, width, height)


def switch_spice(name="maltau_bank_switch"):
    """The switches of maltau_bank_unit without its capacitors, for LVS of switch_cell()."""
    small = "w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98"
    lvt = "w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98"
    return "\n".join([
        f".subckt {name} " + " ".join(SWITCH_PORTS),
        f"xs1n bottom phi1 vref vss sky130_fd_pr__nfet_01v8 {small}",
        f"xs1p bottom phi1n vref vdd sky130_fd_pr__pfet_01v8 {small}",
        f"xs2n bottom phi2 vint vss sky130_fd_pr__nfet_01v8_lvt {lvt}",
        f"xs2p bottom phi2n vint vint sky130_fd_pr__pfet_01v8_lvt {lvt}",
        f"xs3n top phi1e vref vss sky130_fd_pr__nfet_01v8 {small}",
        f"xs3p top phi1en vref vdd sky130_fd_pr__pfet_01v8 {small}",
        f"xs4n top phi2e syn vss sky130_fd_pr__nfet_01v8 {small}",
        f"xs4p top phi2en syn vdd sky130_fd_pr__pfet_01v8 {small}",
        f".ends {name}", ""])


# OTA

OTA_PORTS = ["vdd", "vss", "inp", "inn", "out", "nbias", "ncas", "pbias", "pcas"]


def paired(order, drains, source, gate, dummy=None):
    """Columns and gates of fingers taken two at a time around a shared drain.

    order names the device of each pair, a key of drains and gate. With dummy, a shorted finger
    whose gate is on the net dummy is added at each end.
    """
    columns = [source]
    gates = []
    for device in order:
        columns += [drains[device], source]
        gates += [gate[device]] * 2
    if dummy:
        columns = [source] + columns + [source]
        gates = [dummy] + gates + [dummy]
    return columns, gates


def ota_cell(name="maltau_ota_mos"):
    """The transistors of maltau_ota, without its compensation capacitors.

    From the bottom: the vss rail, the NMOS band (cascode a, the sinks, cascode b), the input
    pair in its cs well, the two tail strips and the mirror band under the vdd rail. Every strip
    lands its nets on metal 2 tracks in the channel beside it, and metal 3 spines at both sides
    join the channels.
    """
    cell = gdstk.Cell(name)

    # STRIPS
    centroid = ["a", "b", "b", "a"]
    pair_columns, pair_gates = paired(centroid * 3, {"a": "fa", "b": "fb"}, "cs", {"a": "inp", "b": "inn"}, "cs")
    sink_columns, sink_gates = paired(centroid, {"a": "fa", "b": "fb"}, "vss", {"a": "nbias", "b": "nbias"}, "vss")
    mirror_columns, mirror_gates = paired(centroid, {"a": "ma", "b": "mb"}, "vdd", {"a": "mg", "b": "mg"}, "vdd")
    casa_columns = ["fa", "mg"] * 2 + ["fa"]
    casb_columns = ["fb", "out"] * 2 + ["fb"]
    mca_columns = ["ma", "mg"] * 4 + ["ma"]
    mcb_columns = ["mb", "out"] * 4 + ["mb"]
    # each tail source is stacked with its cascode on one diffusion: vdd, tail, cs, tail, vdd
    stack = ["vdd", "tail", "cs", "tail"]
    tail_columns = [stack[index % 4] for index in range(19)]
    tail_gates = ["pbias" if index % 4 in (0, 3) else "pcas" for index in range(18)]
    tail_lengths = [2.0 if gate == "pbias" else 0.5 for gate in tail_gates]

    pair_width = strip_width([1.0] * len(pair_gates), pair_gates) + 2 * TAP_ROOM
    tail_width = strip_width(tail_lengths, tail_gates) + TAP_ROOM
    sink_width = strip_width([2.0] * len(sink_gates), sink_gates)
    cascode_width = strip_width([0.5] * 4, ["ncas"] * 4)
    mca_width = strip_width([0.5] * 8, ["pcas"] * 8)
    mirror_width = strip_width([0.5] * len(mirror_gates), mirror_gates)
    gap = 1.0

    # SPINE PLACES
    outer = ["mg", "fa", "cs"]  # outermost first, beside the input pair
    upper = ["pcas", "pbias", "vdd", "tail"]  # beside the tail strips only
    margin = snap(0.4 + 0.8 * len(outer))
    width = snap(2 * margin + pair_width)
    middle = width / 2
    spine_x = {}
    for index, net in enumerate(outer):
        spine_x[net] = [snap(0.4 + 0.8 * index), snap(width - 0.4 - 0.8 * index)]
    for index, net in enumerate(upper):
        spine_x[net] = [snap(middle - tail_width / 2 - 0.5 - 0.8 * index),
                        snap(middle + tail_width / 2 + 0.5 + 0.8 * index)]
    spine_x["fb"] = [spine_x["fa"][1]]
    spine_x["fa"] = spine_x["fa"][:1]
    spine_x["out"] = [spine_x["mg"][1]]
    spine_x["mg"] = spine_x["mg"][:1]
    assert spine_x["tail"][0] - spine_x["cs"][0] >= 0.8

    # HEIGHTS
    y_ncas, y_nbias = 0.8, 1.28
    y_nmos = 2.3
    c2 = {"fa": 19.7, "fb": 20.18, "mg": 20.66, "out": 20.66}
    c3 = {"fa": 21.2, "cs": 21.68, "fb": 22.16}
    y_pair = 22.6
    c4 = {"inp": 43.4, "inn": 43.88}
    c5 = {"vdd": 44.4, "tail": 44.88, "cs": 45.36}
    y_tail1 = 46.1
    c6a = {"pbias": 58.9, "pcas": 59.38}
    c6b = {"pcas": 60.0, "pbias": 60.48}
    y_tail2 = 61.2
    c7 = {"cs": 73.6, "tail": 74.08, "vdd": 74.56}
    c8 = {"pcas": 75.1, "mg": 75.58}
    y_mirror = 76.4
    c9 = {"ma": 88.8, "mb": 89.28, "mg": 89.76, "out": 89.76}
    y_top_tap = 90.1

    # NMOS BAND
    x = middle - (cascode_width * 2 + sink_width + 2 * gap) / 2
    casa = finger_row(cell, "nfet_01v8", 16.0, 0.5, x, y_nmos, ["ncas"] * 4, casa_columns, flip=True)
    x = snap(casa.x1 + gap)
    sink_top = y_nmos + 17.0
    sinks = finger_row(cell, "nfet_01v8", 17.0, 2.0, x, y_nmos, sink_gates, sink_columns, flip=True,
                       implant=(x - IMPLANT, y_nmos - IMPLANT, x + sink_width + IMPLANT, sink_top + 0.135))
    casb = finger_row(cell, "nfet_01v8", 16.0, 0.5, snap(sinks.x1 + gap), y_nmos, ["ncas"] * 4, casb_columns,
                      flip=True)
    tie_dummy(cell, sinks, 0, 0)
    tie_dummy(cell, sinks, len(sink_gates) - 1, len(sink_columns) - 1)
    low = snap(sink_top + 0.27)
    sink_li = tap_strip(cell, "p", casa.x0, low, casb.x1, low + 0.41,
                        (casa.x0 - IMPLANT, sink_top + 0.135, casb.x1 + IMPLANT, low + 0.41 + IMPLANT))
    contact_columns(cell, sinks, "vss", sink_li)

    # INPUT PAIR
    x = snap(middle - pair_width / 2 + TAP_ROOM)
    pair_end = snap(x + pair_width - 2 * TAP_ROOM)
    top = y_pair + 20.0
    pair = finger_row(cell, "pfet_01v8_lvt", 20.0, 1.0, x, y_pair, pair_gates, pair_columns,
                      implant=(x - 0.135, y_pair - 0.135, pair_end + 0.135, top + IMPLANT))
    tie_dummy(cell, pair, 0, 0)
    tie_dummy(cell, pair, len(pair_gates) - 1, len(pair_columns) - 1)

    # cs tap ring
    left = snap(x - TAP_ROOM)
    right = snap(pair.x1 + TAP_ROOM)
    ring_low = snap(y_pair - TAP_ROOM)
    ring_high = snap(top + 0.75 + 0.41)
    bottom_li = tap_strip(cell, "n", left, ring_low, right, ring_low + 0.41,
                          (left - IMPLANT, ring_low - IMPLANT, right + IMPLANT, y_pair - 0.135))
    tap_strip(cell, "n", left, ring_high - 0.41, right, ring_high,
              (left - IMPLANT, ring_high - 0.41 - IMPLANT, right + IMPLANT, ring_high + IMPLANT))
    for tap_x, column in ((left, 0), (pair.x1 + 0.27, len(pair_columns) - 1)):
        inner = x - 0.135 if column == 0 else pair.x1 + 0.135
        implant = (min(tap_x - IMPLANT, inner), ring_low - IMPLANT, max(tap_x + 0.41 + IMPLANT, inner),
                   ring_high + IMPLANT)
        li = tap_strip(cell, "n", tap_x, ring_low, tap_x + 0.41, ring_high, implant, inset=0.8)
        column_x = pair.column_x[column]
        box(cell, LI, min(li[0], column_x - CUT / 2), y_pair + 9.9, max(li[2], column_x + CUT / 2), y_pair + 10.1)
    contact_columns(cell, pair, "cs", bottom_li)
    box(cell, NWELL, left - WELL, ring_low - WELL, right + WELL, ring_high + WELL)

    # TAIL STRIPS
    x = snap(middle - tail_width / 2 + TAP_ROOM)
    tail1 = finger_row(cell, "pfet_01v8", 12.0, tail_lengths, x, y_tail1, tail_gates, tail_columns)
    tail2 = finger_row(cell, "pfet_01v8", 12.0, tail_lengths[::-1], snap(middle - tail_width / 2), y_tail2,
                       tail_gates[::-1], tail_columns[::-1], flip=True)
    for row, tap_x, column in ((tail1, tail1.x0 - TAP_ROOM, 0), (tail2, tail2.x1 + 0.27, len(tail_columns) - 1)):
        if row is tail1:
            low, high = snap(row.y0 - TAP_ROOM), snap(row.y0 + 12.0)
            strip = (tap_x, low, row.x1, low + 0.41)
        else:
            low, high = row.y0, snap(row.y0 + 12.0 + TAP_ROOM)
            strip = (row.x0, high - 0.41, tap_x + 0.41, high)
        li = tap_strip(cell, "n", tap_x, low, tap_x + 0.41, high,
                       (tap_x - IMPLANT, low - IMPLANT, tap_x + 0.41 + IMPLANT, high + IMPLANT), inset=0.8)
        column_x = row.column_x[column]
        box(cell, LI, min(li[0], column_x - CUT / 2), row.y0 + 5.9, max(li[2], column_x + CUT / 2), row.y0 + 6.1)
        strip_li = tap_strip(cell, "n", *strip,
                             (strip[0] - IMPLANT, strip[1] - IMPLANT, strip[2] + IMPLANT, strip[3] + IMPLANT))
        contact_columns(cell, row, "vdd", strip_li)

    # MIRROR BAND
    x = middle - (mca_width * 2 + mirror_width + 2 * gap) / 2
    mca = finger_row(cell, "pfet_01v8", 12.0, 0.5, x, y_mirror, ["pcas"] * 8, mca_columns, flip=True)
    mirror = finger_row(cell, "pfet_01v8", 8.0, 0.5, snap(mca.x1 + gap), y_mirror, mirror_gates, mirror_columns,
                        flip=True)
    mcb = finger_row(cell, "pfet_01v8", 12.0, 0.5, snap(mirror.x1 + gap), y_mirror, ["pcas"] * 8, mcb_columns,
                     flip=True)
    tie_dummy(cell, mirror, 0, 0)
    tie_dummy(cell, mirror, len(mirror_gates) - 1, len(mirror_columns) - 1)

    well_left = snap(middle - tail_width / 2 - WELL)
    well_right = snap(middle + tail_width / 2 + WELL)
    tap_row(cell, "n", well_left + WELL, well_right - WELL, y_top_tap)
    height = snap(y_top_tap + 0.41 + WELL)
    box(cell, NWELL, well_left, y_tail1 - TAP_ROOM - WELL, well_right, height)

    # RAILS
    vss = tap_row(cell, "p", 0.0, width, 0.035)
    vdd_y = y_top_tap + 0.205
    vdd = hwire(cell, MET1, 0.0, width, vdd_y, 0.48)
    for x, net in zip(sinks.column_x, sinks.columns):
        if net == "vss":
            vwire(cell, MET1, x, vss[1] + 0.1, sinks.sd_middle, 0.26)
    for x, net in zip(mirror.column_x, mirror.columns):
        if net == "vdd":
            vwire(cell, MET1, x, mirror.sd_middle, vdd[3] - 0.1, 0.26)

    # CHANNELS
    reach = {}  # x that each track must cover, by (channel, net)

    def land(channel, net, xs):
        reach.setdefault((channel, net), []).extend(xs)

    for row in (casa, casb):
        land("c1", "ncas", drop_gates(cell, row, "ncas", y_ncas))
    land("c1", "nbias", drop_gates(cell, sinks, "nbias", y_nbias))
    for row in (casa, sinks, casb):
        for net in sorted(set(row.columns) - {"vss"}):
            land("c2", net, drop_columns(cell, row, net, c2[net]))
    for channel, drop_row, row, tracks in (("c3", drop_columns, pair, c3), ("c4", drop_gates, pair, c4),
                                           ("c5", drop_columns, tail1, c5), ("c6a", drop_gates, tail1, c6a),
                                           ("c6b", drop_gates, tail2, c6b), ("c7", drop_columns, tail2, c7)):
        for net, y in tracks.items():
            land(channel, net, drop_row(cell, row, net, y))
    for row in (mca, mcb):
        land("c8", "pcas", drop_gates(cell, row, "pcas", c8["pcas"]))
    land("c8", "mg", drop_gates(cell, mirror, "mg", c8["mg"]))
    for row in (mca, mirror, mcb):
        for net in sorted(set(row.columns) - {"vdd"}):
            land("c9", net, drop_columns(cell, row, net, c9[net]))
    heights = {"c1": {"ncas": y_ncas, "nbias": y_nbias}, "c2": c2, "c3": c3, "c4": c4, "c5": c5, "c6a": c6a,
               "c6b": c6b, "c7": c7, "c8": c8, "c9": c9}

    # SPINES
    stops = {
        "mg": ["c2", "c8", "c9"],
        "out": ["c2", "c9"],
        "fa": ["c2", "c3"],
        "fb": ["c2", "c3"],
        "cs": ["c3", "c5", "c7"],
        "tail": ["c5", "c7"],
        "vdd": ["c5", "c7"],
        "pbias": ["c6a", "c6b"],
        "pcas": ["c6a", "c6b", "c8"],
    }
    spines = {}
    for net, channels in stops.items():
        for x in spine_x[net]:
            ys = [heights[channel][net] for channel in channels]
            if net == "vdd":
                via1(cell, x, vdd_y)
                ys.append(vdd_y)
            spines.setdefault(net, []).append(spine(cell, x, ys))
            for channel in channels:
                reach[(channel, net)].append(x)

    # port ends of the bias and input tracks
    for key in (("c1", "ncas"), ("c1", "nbias"), ("c4", "inp"), ("c6a", "pbias"), ("c6a", "pcas")):
        reach[key].append(0.2)
    reach[("c4", "inn")].append(width - 0.2)

    tracks = {}
    for (channel, net), xs in reach.items():
        tracks[(channel, net)] = hwire(cell, MET2, min(xs) - 0.16, max(xs) + 0.16, heights[channel][net], TRACK)

    ports = {
        "vdd": (MET1, vdd),
        "vss": (MET1, vss),
        "inp": (MET2, tracks[("c4", "inp")]),
        "inn": (MET2, tracks[("c4", "inn")]),
        "out": (MET3, spines["out"][0]),
        "nbias": (MET2, tracks[("c1", "nbias")]),
        "ncas": (MET2, tracks[("c1", "ncas")]),
        "pbias": (MET2, tracks[("c6a", "pbias")]),
        "pcas": (MET2, tracks[("c6a", "pcas")]),
    }
    for net, (layer, (x1, y1, x2, y2)) in ports.items():
        if layer == MET3:
            pin(cell, layer, net, (x1, c4["inn"] - 0.3, x2, c4["inn"] + 0.3))
        elif net == "inn":
            pin(cell, layer, net, (x2 - 0.6, y1, x2 - 0.1, y2))
        else:
            pin(cell, layer, net, (x1 + 0.1, y1, x1 + 0.6, y2))
    return Block(cell, ports, width, height)


def ota_spice(name="maltau_ota_mos"):
    """The transistors of spice/maltau_ota.spice as one subcircuit, for LVS of ota_cell()."""
    source = Path(__file__).resolve().parent.parent / "spice" / "maltau_ota.spice"
    devices = [line for line in source.read_text().splitlines() if line.startswith("x") and "fet_01v8" in line]
    return "\n".join([f".subckt {name} " + " ".join(OTA_PORTS)] + devices + [f".ends {name}", ""])


# STANDALONE CELLS

if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    for block, netlist in ((switch_cell(), switch_spice()), (ota_cell(), ota_spice())):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(block.cell)
        library.write_gds(folder / f"{block.cell.name}.gds")
        (folder / f"{block.cell.name}.spice").write_text(netlist)
        print(f"{block.cell.name}: {block.width:.3f} x {block.height:.3f} um")
