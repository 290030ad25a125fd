import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import layers  # noqa: E402
import ota  # noqa: E402

GRID = 0.005

# MIM UNIT (um)
UNIT = 3.01           # capm side, w = l of every unit
PLATE = 0.14          # metal 3 bottom plate around the capm
REACH = 0.45          # bottom plate beyond the capm on the via side
GAP_X = 1.8
GAP_Y = 1.5
CLEAR = 1.4           # unrelated metal 3 to any capm
ROWS = 17
COLUMNS = 15
BANK_COLUMN = 7

# LOOP-BREAK WIRE
RESISTOR_WIDTH = 1.0
RESISTOR_LENGTH = 2.5

# CHANNEL
TRACK = 0.33
TRACK_PITCH = 0.9  # 0.57 um from plate wire to shield
GROUPS = 15
SIDE_TRACKS = 4 * 8 + 1  # the wider channel carries eight units

# Rows of the bank column are offsets from the array centre. Each bit is symmetric about it.
BIT_OF_OFFSET = {0: 0, -4: 1, 4: 1, -2: 2, 2: 2, -6: 2, 6: 2,
                 -1: 3, 1: 3, -3: 3, 3: 3, -5: 3, 5: 3, -7: 3, 7: 3}
CENTRE_ROW = 8


def snap(value):
    return round(value / GRID) * GRID


# SHAPES

def box(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))
    return (x1, y1, x2, y2)


def cut(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pin(cell, layer, text, x1, y1, x2, y2):
    box(cell, layer, x1, y1, x2, y2)
    box(cell, layers.PIN[layer], x1, y1, x2, y2)
    cell.add(gdstk.Label(text, (snap((x1 + x2) / 2), snap((y1 + y2) / 2)),
                         layer=layers.LABEL[layer][0], texttype=layers.LABEL[layer][1]))


def via2(cell, x, y):
    cut(cell, layers.VIA2, x, y, 0.2)
    cut(cell, layers.MET2, x, y, 0.37)
    cut(cell, layers.MET3, x, y, 0.37)


def via3(cell, x, y):
    cut(cell, layers.VIA3, x, y, 0.2)
    cut(cell, layers.MET3, x, y, 0.38)
    cut(cell, layers.MET4, x, y, 0.38)


# ARRAY MAP

def role(row, column):
    if row in (0, ROWS - 1) or column in (0, COLUMNS - 1):
        return "dummy"
    if column == BANK_COLUMN:
        return "bank"
    if (row == 15 and column < BANK_COLUMN) or (row == 14 and 3 <= column < BANK_COLUMN):
        return "comp"
    if (row == 1 and column > BANK_COLUMN) or (row == 2 and 8 <= column <= 11):
        return "dummy"
    return "cint"


def side_of(row):
    """Channel of a bank row: odd rows leave to the right of the bank column, even rows to the left."""
    return 1 if row % 2 else -1


def side_rows(side):
    """Bank rows of one channel, lowest first. The lowest unit takes the tracks next to the column."""
    return sorted((row for row in range(1, ROWS - 1) if side_of(row) == side), reverse=True)


def group_of(row):
    return side_rows(side_of(row)).index(row)


def channel_width():
    return 2 * CLEAR + (SIDE_TRACKS - 1) * TRACK_PITCH + TRACK - GAP_X


def unit_x(column):
    return column * (UNIT + GAP_X) + channel_width() * ((column >= BANK_COLUMN) + (column > BANK_COLUMN))


def unit_y(row):
    return (ROWS - 1 - row) * (UNIT + GAP_Y)


def track_x(side, index):
    edge = unit_x(BANK_COLUMN) + (UNIT if side > 0 else 0)
    return edge + side * (CLEAR + TRACK / 2 + index * TRACK_PITCH)


def band(row, level):
    """Height of a horizontal channel line of a bank row, level 0 (lowest) to 4."""
    return unit_y(row) + UNIT / 2 + (level - 2) * TRACK_PITCH


# MIM UNIT

def mim_unit(cell, x, y, contact):
    """One 3.01 x 3.01 unit at (x, y), its top-plate vias on the left or right edge of the capm."""
    box(cell, layers.CAPM, x, y, x + UNIT, y + UNIT)
    box(cell, layers.MET3, x - PLATE, y - PLATE, x + UNIT + REACH, y + UNIT + PLATE)
    via_x = x + 0.24 if contact == "left" else x + UNIT - 0.24
    for index in range(7):
        cut(cell, layers.VIA3, via_x, y + 0.305 + 0.4 * index, 0.2)
    return via_x


def plate_vias(x, y):
    """Centres of the vias on the bottom-plate reach, outside the capm."""
    return [(x + UNIT + 0.25, y + offset) for offset in (0.4, 1.5, 2.6)]


# ARRAY

def draw_array(cell):
    """The 17 x 15 array with its lanes and trunks. Returns the places the assembly connects to."""
    places = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            kind = role(row, column)
            x, y = unit_x(column), unit_y(row)
            if kind in ("cint", "comp"):
                mim_unit(cell, x, y, "left")
            elif kind == "bank":
                via_x = mim_unit(cell, x, y, "right" if side_of(row) > 0 else "left")
                box(cell, layers.MET4, via_x - 0.2, y + 0.1, via_x + 0.2, y + UNIT - 0.1)
            else:
                via_x = mim_unit(cell, x, y, "right")
                box(cell, layers.MET4, via_x - 0.2, y + 0.1, x + UNIT + REACH, y + UNIT - 0.1)
            if kind == "dummy":
                for vx, vy in plate_vias(x, y):
                    cut(cell, layers.VIA3, vx, vy, 0.2)
            if kind == "cint":
                for vx, vy in plate_vias(x, y):
                    cut(cell, layers.VIA2, vx, vy, 0.2)

    # vss bottom plates
    grounded = ("dummy", "comp")
    for row in range(ROWS):
        for column in range(COLUMNS):
            if role(row, column) not in grounded:
                continue
            x, y = unit_x(column), unit_y(row)
            if column + 1 < COLUMNS and role(row, column + 1) in grounded:
                if not (row == ROWS - 1 and column in (BANK_COLUMN - 1, BANK_COLUMN)):
                    box(cell, layers.MET3, x + UNIT, y + 0.6, unit_x(column + 1), y + UNIT - 0.6)
            if row + 1 < ROWS and role(row + 1, column) in grounded:
                box(cell, layers.MET3, x + 0.6, y, x + UNIT - 0.6, unit_y(row + 1) + UNIT)

    # lanes and trunks
    top = unit_y(0) + UNIT + PLATE
    bottom = unit_y(ROWS - 1) - PLATE
    syn_trunk = (top + 0.8, top + 1.8)
    vint_trunk = (top + 2.4, top + 3.4)
    out_trunk = (bottom - 1.8, bottom - 0.8)
    vint_low_trunk = (bottom - 3.4, bottom - 2.4)
    columns = [c for c in range(1, COLUMNS - 1) if c != BANK_COLUMN]
    for column in columns:
        x = unit_x(column)
        rows = [r for r in range(ROWS) if role(r, column) == "cint"]
        box(cell, layers.MET4, x + 0.04, unit_y(max(rows)), x + 0.44, syn_trunk[1])
        low = unit_y(max(rows))
        if column < BANK_COLUMN:
            comp = [r for r in range(ROWS) if role(r, column) == "comp"]
            box(cell, layers.MET4, x + 0.04, out_trunk[0], x + 0.44, unit_y(min(comp)) + UNIT)
            low = vint_low_trunk[0]
        box(cell, layers.MET2, x + UNIT + 0.065, low, x + UNIT + 0.435, vint_trunk[1])
    left, right = unit_x(1), unit_x(COLUMNS - 2) + UNIT + REACH
    places["syn"] = box(cell, layers.MET4, left, syn_trunk[0], right, syn_trunk[1])
    places["vint"] = box(cell, layers.MET2, left, vint_trunk[0], right, vint_trunk[1])
    middle = unit_x(BANK_COLUMN - 1) + UNIT + REACH
    places["ota_out"] = box(cell, layers.MET4, left, out_trunk[0], middle, out_trunk[1])
    places["vint_low"] = box(cell, layers.MET2, left, vint_low_trunk[0], middle, vint_low_trunk[1])
    places["bottom"] = bottom
    return places


# CHANNELS AND FAN-OUT

def track_role(index):
    """Metal 3 and metal 4 of a channel track: a plate wire (bottom, top), a vss shield or nothing."""
    return {1: ("bottom", None), 3: (None, "top")}.get(index % 4, ("shield", "shield"))


def turn_ranks(targets):
    """Order of the turns below the array, 0 highest. Outer tracks turn first, so none cross."""
    keys = sorted(targets, key=lambda key: track_x(*key))
    left = [key for key in keys if targets[key] < track_x(*key)]
    right = [key for key in keys if targets[key] >= track_x(*key)][::-1]
    ranks = {key: rank for rank, key in enumerate(left)}
    ranks.update({key: rank for rank, key in enumerate(right)})
    return ranks


def draw_channels(cell, targets, fan_top, pin_top):
    """Bank plates from the bank column to the switch row, each between vss shields.

    Group g of a channel holds four tracks, counted outwards: shield, bottom plate on metal 3,
    shield, top plate on metal 4. Shields take both metals over a metal 2 plane.
    """
    x0 = unit_x(BANK_COLUMN)
    starts = {}
    for row in range(1, ROWS - 1):
        side, group = side_of(row), group_of(row)
        edge = x0 + (UNIT if side > 0 else 0)
        last = group == len(side_rows(side)) - 1
        for level in range(5):
            index = 4 * group + level
            x = track_x(side, index)
            y = band(row, level)
            if level == 1:
                metal3 = edge + (0.3 if side > 0 else 0.0)  # from inside the bottom plate
            else:
                metal3 = edge + side * CLEAR
            metal4 = edge - side * 0.44 if level == 3 else edge + side * 0.26
            roles = track_role(index)
            if roles[0]:
                box(cell, layers.MET3, metal3, y - TRACK / 2, x + side * TRACK / 2, y + TRACK / 2)
            if roles[1]:
                box(cell, layers.MET4, metal4, y - TRACK / 2, x + side * TRACK / 2, y + TRACK / 2)
            if level < 4 or last:
                starts[(side, index)] = y

    ranks = turn_ranks(targets)
    shield_end = fan_top - max(ranks.values()) * TRACK_PITCH - 1.5
    for key, top in starts.items():
        x, target = track_x(*key), targets[key]
        turn = fan_top - ranks[key] * TRACK_PITCH
        roles = track_role(key[1])
        for layer, net in zip((layers.MET3, layers.MET4), roles):
            if net is None:
                continue
            end = shield_end if net == "shield" else pin_top + 0.1
            box(cell, layer, x - TRACK / 2, turn - TRACK / 2, x + TRACK / 2, top + TRACK / 2)
            box(cell, layer, min(x, target) - TRACK / 2, turn - TRACK / 2, max(x, target) + TRACK / 2,
                turn + TRACK / 2)
            box(cell, layer, target - TRACK / 2, end, target + TRACK / 2, turn + TRACK / 2)
        if roles == ("shield", "shield"):
            cut(cell, layers.VIA3, target, shield_end + 0.3, 0.2)
        if roles[0] == "shield":
            cut(cell, layers.VIA2, target, shield_end + 0.8, 0.2)
        if roles[1] == "top":
            via3(cell, target, pin_top + 0.3)
            box(cell, layers.MET3, target - TRACK / 2, pin_top - 0.5, target + TRACK / 2, pin_top + 0.3)
        if roles[0] == "bottom":
            box(cell, layers.MET3, target - TRACK / 2, pin_top - 0.5, target + TRACK / 2, pin_top + 0.1)

    # metal 2 plane under the channels and the fan-out, tied to the corner dummies of the bank column
    box(cell, layers.MET2, unit_x(BANK_COLUMN - 1) + UNIT + 0.735, fan_top, unit_x(BANK_COLUMN + 1) - CLEAR,
        unit_y(0) + 2.6)
    box(cell, layers.MET2, min(targets.values()) - 1.0, shield_end + 0.5, max(targets.values()) + 1.0,
        fan_top + 0.5)
    for row in (0, ROWS - 1):
        for vx, vy in plate_vias(x0, unit_y(row))[:2]:
            via2(cell, vx, vy + 0.55)
    return shield_end


# SWITCH ROW

BUS_PITCH = 0.6
UPPER_BUS = ["phi2n", "phi2en"]
LOWER_BUS = ["phi2", "phi2e"]
DROP_X = (0.9, 1.8)


def middle_y(rect):
    return (rect[1] + rect[3]) / 2


def middle_x(rect):
    return (rect[0] + rect[2]) / 2


def cell_rows():
    """Bank rows in switch-row order: the left channel's groups outermost first, then the right's."""
    return side_rows(-1)[::-1] + side_rows(1)


def cell_x(switch, left, row, x):
    """A cell coordinate in the row. Cells of the left channel are mirrored, so top stays outside."""
    return left + (x if side_of(row) > 0 else switch.width - x)


def switch_targets(switch, x0):
    """Where each channel track lands: plate wires on the cell's strips, shields between them."""
    targets = {}
    for position, row in enumerate(cell_rows()):
        side, group = side_of(row), group_of(row)
        left = x0 + position * switch.width
        bottom = cell_x(switch, left, row, middle_x(switch.ports["bottom"][1]))
        top = cell_x(switch, left, row, middle_x(switch.ports["top"][1]))
        targets[(side, 4 * group)] = bottom - side * TRACK_PITCH
        targets[(side, 4 * group + 1)] = bottom
        targets[(side, 4 * group + 2)] = (bottom + top) / 2
        targets[(side, 4 * group + 3)] = top
        if group == len(side_rows(side)) - 1:
            targets[(side, 4 * group + 4)] = top + side * TRACK_PITCH
    return {key: snap(x) for key, x in targets.items()}


def bus_y(row_y, height, name, bit):
    """Height of the per-bit phase line of `name` above (upper) or below (lower) the switch row."""
    if name in UPPER_BUS:
        return row_y + height + 0.75 + (4 * UPPER_BUS.index(name) + bit) * BUS_PITCH
    return row_y - 0.75 - (4 * LOWER_BUS.index(name) + bit) * BUS_PITCH


def draw_switch_row(cell, switch, x0, y0, right):
    """The 15 switch cells in channel order, with their per-bit phase lines run out to `right`."""
    rows = cell_rows()
    for position, row in enumerate(rows):
        left = x0 + position * switch.width
        if side_of(row) > 0:
            cell.add(gdstk.Reference(switch.cell, (left, y0)))
        else:
            cell.add(gdstk.Reference(switch.cell, (left + switch.width, y0), rotation=math.pi, x_reflection=True))
    ports = {}
    for names in (UPPER_BUS, LOWER_BUS):
        for name, drop in zip(names, DROP_X):
            track = y0 + middle_y(switch.ports[name][1])
            for bit in range(4):
                y = bus_y(y0, switch.height, name, bit)
                xs = [cell_x(switch, x0 + position * switch.width, row, drop) for position, row in enumerate(rows)
                      if BIT_OF_OFFSET[row - CENTRE_ROW] == bit]
                ports[f"{name}_{bit}"] = box(cell, layers.MET2, min(xs) - 0.3, y - 0.15, right, y + 0.15)
                for x in xs:
                    via2(cell, x, y)
                    via2(cell, x, track)
                    box(cell, layers.MET3, x - 0.165, min(y, track), x + 0.165, max(y, track))
    end = x0 + GROUPS * switch.width
    for name in ("phi1", "phi1n", "phi1e", "phi1en"):
        rect = switch.ports[name][1]
        ports[name] = box(cell, layers.MET2, end - 0.2, y0 + rect[1], right, y0 + rect[3])
    return ports


# ASSEMBLY

def via_stack(cell, x, y, low, high):
    """Vias from metal `low` to metal `high` (1 to 4) at one point, with landing pads."""
    metals = [layers.MET1, layers.MET2, layers.MET3, layers.MET4]
    cuts = [(layers.VIA1, 0.15), (layers.VIA2, 0.2), (layers.VIA3, 0.2)]
    for level in range(low, high):
        cut(cell, cuts[level - 1][0], x, y, cuts[level - 1][1])
    for level in range(low, high + 1):
        half = 0.325 if level == 3 else 0.2  # metal 3 needs 0.24 um2
        box(cell, metals[level - 1], x - half, y - 0.2, x + half, y + 0.2)


def placed(rect, origin, mirror=False):
    """A cell rectangle in the parent, for a cell placed at origin, mirrored about y = 0 if asked."""
    x1, y1, x2, y2 = rect
    ox, oy = origin
    if mirror:
        return (ox + x1, oy - y2, ox + x2, oy - y1)
    return (ox + x1, oy + y1, ox + x2, oy + y2)


def assemble(cell, switch, amplifier):
    places = draw_array(cell)

    # switch row under the channel
    row_x = snap(unit_x(BANK_COLUMN) + UNIT / 2 - len(side_rows(-1)) * switch.width)
    targets = switch_targets(switch, row_x)
    fan_top = snap(places["bottom"] - 4.4)
    shield_end = fan_top - max(turn_ranks(targets).values()) * TRACK_PITCH - 1.5
    row_top = snap(shield_end - 5.6)
    row_y = snap(row_top - switch.height)
    right = snap(max(row_x + GROUPS * switch.width, unit_x(COLUMNS - 1) + UNIT + REACH) + 2.0)
    draw_channels(cell, targets, fan_top, row_top)
    phases = draw_switch_row(cell, switch, row_x, row_y, right)

    def track(name):
        return placed(switch.ports[name][1], (row_x, row_y))

    # OTA left of the array, mirrored so that its vdd rail lines up with the row's
    amp_right = -6.5
    vdd_rail = amplifier.ports["vdd"][1]
    origin = (snap(amp_right - amplifier.width), snap(track("vdd")[1] + vdd_rail[3]))
    cell.add(gdstk.Reference(amplifier.cell, origin, x_reflection=True))
    amp = {name: placed(rect, origin, True) for name, (layer, rect) in amplifier.ports.items()}
    amp_left = origin[0]
    left = snap(amp_left - 3.0)
    syn_x = amp_right + 2.0
    vint_x = amp_right + 4.0
    out_x = amp_right + 5.0

    # syn from the top trunk to the OTA and the row
    top_edge = places["vint"][3]
    syn_low = middle_y(track("syn"))
    box(cell, layers.MET4, syn_x - 0.4, places["syn"][1], places["syn"][0], places["syn"][3])
    box(cell, layers.MET4, syn_x - 0.4, syn_low - 0.4, syn_x + 0.4, top_edge)
    box(cell, layers.MET4, syn_x - 0.4, syn_low - 0.4, row_x - 0.8, syn_low + 0.4)
    via_stack(cell, row_x - 1.0, syn_low, 2, 4)
    box(cell, layers.MET2, row_x - 1.2, track("syn")[1], row_x + 0.2, track("syn")[3])

    # vint from the lower trunk to the row, and the loop-break wire from the OTA output
    trunk = places["vint_low"]
    box(cell, layers.MET2, vint_x - 0.2, trunk[1], trunk[0], trunk[3])
    vint_y, vref_y = middle_y(track("vint")), middle_y(track("vref"))
    box(cell, layers.MET2, vint_x - 0.2, track("vint")[1], row_x + 0.2, track("vint")[3])
    if vref_y > vint_y:
        # metal 3 bridge where vint comes down across the vref line
        box(cell, layers.MET2, vint_x - 0.2, vref_y + 0.5, vint_x + 0.2, trunk[3])
        box(cell, layers.MET2, vint_x - 0.2, vint_y, vint_x + 0.2, vref_y - 0.5)
        via2(cell, vint_x, vref_y + 0.7)
        via2(cell, vint_x, vref_y - 0.7)
        box(cell, layers.MET3, vint_x - 0.185, vref_y - 0.7, vint_x + 0.185, vref_y + 0.7)
    else:
        box(cell, layers.MET2, vint_x - 0.2, vint_y, vint_x + 0.2, trunk[3])
    resistor_y = snap(places["bottom"] - 8.0)
    spine_x = middle_x(amp["out"])
    box(cell, layers.MET3, spine_x - 0.15, resistor_y - 0.2, amp_right + 0.8, resistor_y + 0.2)
    via_stack(cell, amp_right + 0.6, resistor_y, 1, 3)
    box(cell, layers.MET1, amp_right + 0.4, resistor_y - RESISTOR_WIDTH / 2, vint_x + 0.2,
        resistor_y + RESISTOR_WIDTH / 2)
    box(cell, layers.MET1RES, vint_x - 0.4 - RESISTOR_LENGTH, resistor_y - RESISTOR_WIDTH / 2, vint_x - 0.4,
        resistor_y + RESISTOR_WIDTH / 2)
    via_stack(cell, vint_x, resistor_y, 1, 2)

    # OTA output to the compensation units
    out = places["ota_out"]
    box(cell, layers.MET4, out_x - 0.2, out[1], out[0], out[3])
    via3(cell, out_x, middle_y(out))
    box(cell, layers.MET3, spine_x - 0.15, out[1], out_x, out[3])

    # vref, vdd and vss along the left edge and into the row
    for name, layer in (("vref", layers.MET2), ("vdd", layers.MET1), ("vss", layers.MET1)):
        rect = track(name)
        box(cell, layer, left, rect[1], row_x + 0.2, rect[3])
    ring_x = unit_x(1) + 0.7
    box(cell, layers.MET3, ring_x - 0.3, middle_y(track("vss")), ring_x + 0.3, places["bottom"] + 0.5)
    via_stack(cell, ring_x, middle_y(track("vss")), 1, 3)

    # OTA inputs and its vss rail, which is on top once mirrored
    inp = amp["inp"]
    vref_x = amp_left - 2.0
    box(cell, layers.MET3, vref_x - 0.2, vref_y, vref_x + 0.2, middle_y(inp))
    via2(cell, vref_x, vref_y)
    via2(cell, vref_x, middle_y(inp))
    box(cell, layers.MET2, vref_x, inp[1], inp[0] + 0.3, inp[3])
    inn = amp["inn"]
    box(cell, layers.MET2, inn[2] - 0.3, inn[1], syn_x + 0.2, inn[3])
    via_stack(cell, syn_x, middle_y(inn), 2, 4)
    rail = amp["vss"]
    ground_x = amp_left - 1.0
    box(cell, layers.MET1, ground_x - 0.4, rail[1], rail[0] + 0.5, rail[3] + 1.0)
    via_stack(cell, ground_x, rail[3] + 0.6, 1, 3)
    box(cell, layers.MET3, ground_x - 0.3, middle_y(track("vss")), ground_x + 0.3, rail[3] + 0.6)
    via_stack(cell, ground_x, middle_y(track("vss")), 1, 3)

    # ports
    for name in ("nbias", "ncas", "pbias", "pcas"):
        rect = amp[name]
        pin(cell, layers.MET2, name, left, rect[1], rect[0] + 0.3, rect[3])
    for name in ("vdd", "vss", "vref"):
        rect = track(name)
        layer = layers.MET2 if name == "vref" else layers.MET1
        pin(cell, layer, name, left, rect[1], left + 1.0, rect[3])
    pin(cell, layers.MET4, "syn", syn_x - 0.4, top_edge - 1.0, syn_x + 0.4, top_edge)
    vint = places["vint"]
    pin(cell, layers.MET2, "vint", vint[2] - 2.0, vint[1], vint[2], vint[3])
    cell.add(gdstk.Label("ota_out", (snap(out[0] + 0.5), snap(middle_y(out))), layer=layers.LABEL[layers.MET4][0],
                         texttype=layers.LABEL[layers.MET4][1]))
    for name, rect in phases.items():
        pin(cell, layers.MET2, name, right - 1.0, rect[1], right, rect[3])


def main():
    library = gdstk.Library("maltau_core")
    cell = library.new_cell("maltau_core")
    switch = ota.switch_cell()
    amplifier = ota.ota_cell()
    library.add(switch.cell, *switch.cell.dependencies(True))
    library.add(amplifier.cell, *amplifier.cell.dependencies(True))
    assemble(cell, switch, amplifier)
    out = Path("build/gds/maltau_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main()
