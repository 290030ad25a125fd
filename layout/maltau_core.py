import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import layers  # noqa: E402
import ota  # noqa: E402
from ota import box, snap  # noqa: E402

GRID = 0.005

# MIM UNIT (um)
UNIT = 3.01           # capm side, w = l of every unit
PLATE = 0.14          # metal 3 bottom plate around the capm
REACH = 0.45          # bottom plate beyond the capm on the via side
PITCH_X = 6.6         # one switch cell under every bank unit
GAP_Y = 1.5
CLEAR = 1.4           # unrelated metal 3 to any capm
ROWS = 15
COLUMNS = 17
CENTRE_ROW = 7
SIDE_COLUMNS = (1, 2, 3, 4, 5, 11, 12, 13, 14, 15)

# Bits of the bank row from column 1 to 15, symmetric about the centre column
BITS = (3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3)

# LOOP-BREAK WIRE
RESISTOR_WIDTH = 1.0
RESISTOR_LENGTH = 2.5

# SWITCH ROW
BUS_PITCH = 0.6
UPPER_BUS = ["phi2n", "phi2en"]
LOWER_BUS = ["phi2", "phi2e"]
DROP_X = (1.5, 2.2)
CAP_OVER_ROW = 15.8   # bank unit above the switch row's lower edge, clear of the upper phase lines
ROW_OVER_CAP = 6.6    # switch row's lower edge above the next unit row, clear of the lower phase lines


# SHAPES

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


def via_stack(cell, x, y, low, high):
    """Vias from metal `low` to metal `high` (1 to 4) at one point, with landing pads."""
    metals = [layers.MET1, layers.MET2, layers.MET3, layers.MET4]
    cuts = [(layers.VIA1, 0.15), (layers.VIA2, 0.2), (layers.VIA3, 0.2)]
    for level in range(low, high):
        cut(cell, cuts[level - 1][0], x, y, cuts[level - 1][1])
    for level in range(low, high + 1):
        half = 0.325 if level == 3 else 0.2  # metal 3 needs 0.24 um2
        box(cell, metals[level - 1], x - half, y - 0.2, x + half, y + 0.2)


def middle_x(rect):
    return (rect[0] + rect[2]) / 2


def middle_y(rect):
    return (rect[1] + rect[3]) / 2


# ARRAY MAP

def role(row, column):
    if row in (0, ROWS - 1) or column in (0, COLUMNS - 1):
        return "dummy"
    if row == CENTRE_ROW:
        return "bank"
    if column in SIDE_COLUMNS and row == CENTRE_ROW - 1:
        return "comp"
    if column in SIDE_COLUMNS and row == CENTRE_ROW + 1:
        return "dummy"
    return "cint"


def lift():
    """Distance from the bank row to the nearest unit row on either side, the same both ways."""
    return snap(CAP_OVER_ROW + ROW_OVER_CAP + UNIT)


def unit_x(column):
    return column * PITCH_X


def unit_y(row):
    level = CENTRE_ROW - row
    if level == 0:
        return 0.0
    step = lift() + (abs(level) - 1) * (UNIT + GAP_Y)
    return step if level > 0 else -step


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
    """The 15 x 17 array with its lanes and trunks. Returns the places the assembly connects to."""
    places = {"bank": {}}
    for row in range(ROWS):
        for column in range(COLUMNS):
            kind = role(row, column)
            x, y = unit_x(column), unit_y(row)
            if kind in ("cint", "comp"):
                mim_unit(cell, x, y, "left")
            elif kind == "bank":
                places["bank"][column] = mim_unit(cell, x, y, "right")
            else:
                via_x = mim_unit(cell, x, y, "right")
                box(cell, layers.MET4, via_x - 0.2, y + 0.1, x + UNIT + REACH, y + UNIT - 0.1)
            if kind == "dummy":
                for vx, vy in plate_vias(x, y):
                    cut(cell, layers.VIA3, vx, vy, 0.2)
            if kind == "cint":
                for vx, vy in plate_vias(x, y):
                    cut(cell, layers.VIA2, vx, vy, 0.2)

    # vss bottom plates, bridged across the gaps of the bank row in the outer columns
    grounded = ("dummy", "comp")
    for row in range(ROWS):
        for column in range(COLUMNS):
            if role(row, column) not in grounded:
                continue
            x, y = unit_x(column), unit_y(row)
            if column + 1 < COLUMNS and role(row, column + 1) in grounded:
                box(cell, layers.MET3, x + UNIT, y + 0.6, unit_x(column + 1), y + UNIT - 0.6)
            if row + 1 < ROWS and role(row + 1, column) in grounded:
                box(cell, layers.MET3, x + 0.6, y, x + UNIT - 0.6, unit_y(row + 1) + UNIT)

    # trunks above and below the array
    top = unit_y(0) + UNIT + PLATE
    bottom = unit_y(ROWS - 1) - PLATE
    syn_trunk = (top + 0.8, top + 1.8)
    vint_trunk = (top + 2.4, top + 3.4)
    syn_low_trunk = (bottom - 1.8, bottom - 0.8)
    vint_low_trunk = (bottom - 3.4, bottom - 2.4)
    out_trunk = (unit_y(CENTRE_ROW - 1) - 2.6, unit_y(CENTRE_ROW - 1) - 1.6)

    # lanes
    for column in range(1, COLUMNS - 1):
        x = unit_x(column)
        upper = [r for r in range(CENTRE_ROW) if role(r, column) == "cint"]
        lower = [r for r in range(CENTRE_ROW + 1, ROWS) if role(r, column) == "cint"]
        box(cell, layers.MET4, x + 0.04, unit_y(max(upper)), x + 0.44, syn_trunk[1])
        box(cell, layers.MET2, x + UNIT + 0.065, unit_y(max(upper)), x + UNIT + 0.435, vint_trunk[1])
        box(cell, layers.MET4, x + 0.04, unit_y(min(lower)) + UNIT, x + 0.44, syn_low_trunk[0])
        box(cell, layers.MET2, x + UNIT + 0.065, unit_y(min(lower)) + UNIT, x + UNIT + 0.435, vint_low_trunk[0])
        if role(CENTRE_ROW - 1, column) == "comp":
            box(cell, layers.MET4, x + 0.04, out_trunk[0], x + 0.44, unit_y(CENTRE_ROW - 1) + UNIT)
    left, right = unit_x(1), unit_x(COLUMNS - 2) + UNIT + REACH
    places["syn"] = box(cell, layers.MET4, left, syn_trunk[0], right, syn_trunk[1])
    places["vint"] = box(cell, layers.MET2, left, vint_trunk[0], right, vint_trunk[1])
    places["syn_low"] = box(cell, layers.MET4, left, syn_low_trunk[0], right, syn_low_trunk[1])
    places["vint_low"] = box(cell, layers.MET2, left, vint_low_trunk[0], right, vint_low_trunk[1])
    places["ota_out"] = box(cell, layers.MET4, left, out_trunk[0], unit_x(COLUMNS - 2) + 1.0, out_trunk[1])
    return places


# SWITCH ROW

def bus_y(row_y, height, name, bit):
    """Height of the per-bit phase line of `name` above (upper) or below (lower) the switch row."""
    if name in UPPER_BUS:
        return row_y + height + 0.75 + (4 * UPPER_BUS.index(name) + bit) * BUS_PITCH
    return row_y - 0.75 - (4 * LOWER_BUS.index(name) + bit) * BUS_PITCH


def draw_switch_row(cell, switch, x0, y0, right):
    """The 15 switch cells, one under each bank unit, with their per-bit phase lines run out to `right`."""
    for position in range(len(BITS)):
        cell.add(gdstk.Reference(switch.cell, (x0 + position * switch.width, y0)))
    ports = {}
    for names in (UPPER_BUS, LOWER_BUS):
        for name, drop in zip(names, DROP_X):
            track = y0 + middle_y(switch.ports[name][1])
            for bit in range(4):
                y = bus_y(y0, switch.height, name, bit)
                xs = [x0 + position * switch.width + drop for position, b in enumerate(BITS) if b == bit]
                ports[f"{name}_{bit}"] = box(cell, layers.MET2, min(xs) - 0.3, y - 0.15, right, y + 0.15)
                for x in xs:
                    via2(cell, x, y)
                    via2(cell, x, track)
                    box(cell, layers.MET3, x - 0.165, min(y, track), x + 0.165, max(y, track))
    end = x0 + len(BITS) * switch.width
    for name in ("phi1", "phi1n", "phi1e", "phi1en"):
        rect = switch.ports[name][1]
        ports[name] = box(cell, layers.MET2, end - 0.2, y0 + rect[1], right, y0 + rect[3])
    return ports


def draw_plates(cell, switch, x0, y0, bank):
    """Each bank unit straight onto the strips of the switch cell below it.

    The top plate must not see the phase lines of the other bits, because their edges reach syn in
    proportion to the code. A vdd shield on metal 3, with metal 4 walls beside the wire, covers the
    lines it crosses, and a metal 3 strip beside the cell's own top-plate strip screens the next cell.
    """
    row_top = y0 + switch.height
    rail_y = y0 + middle_y(switch.ports["vdd"][1])
    for position in range(len(BITS)):
        left = x0 + position * switch.width
        bottom_x = left + middle_x(switch.ports["bottom"][1])
        top_x = left + middle_x(switch.ports["top"][1])
        assert abs(bank[position + 1] - top_x) < GRID
        box(cell, layers.MET3, bottom_x - 0.15, row_top - 0.5, bottom_x + 0.15, unit_y(CENTRE_ROW))
        via3(cell, top_x, row_top - 0.3)
        box(cell, layers.MET4, top_x - 0.2, row_top - 0.5, top_x + 0.2, unit_y(CENTRE_ROW) + UNIT - 0.1)
        shield_top = unit_y(CENTRE_ROW) - CLEAR
        box(cell, layers.MET3, top_x - 1.37, row_top + 0.4, top_x + 2.35, shield_top)
        for side in (-1, 1):
            box(cell, layers.MET4, top_x + side * 1.05, row_top + 0.3, top_x + side * 1.35, shield_top)
            via3(cell, top_x + side * 1.17, row_top + 0.6)
            via3(cell, top_x + side * 1.17, shield_top - 0.3)
        box(cell, layers.MET3, top_x + 0.6, y0 + switch.ports["phi1n"][1][1] - 0.3, top_x + 1.2, row_top + 0.4)
        via_stack(cell, top_x + 1.0, rail_y, 1, 3)


# ASSEMBLY

def placed(rect, origin, mirror=False):
    """A cell rectangle in the parent, for a cell placed at origin, mirrored about y = 0 if asked."""
    x1, y1, x2, y2 = rect
    ox, oy = origin
    if mirror:
        return (ox + x1, oy - y2, ox + x2, oy - y1)
    return (ox + x1, oy + y1, ox + x2, oy + y2)


def assemble(cell, switch, amplifier):
    places = draw_array(cell)

    # switch row under the bank row, each top-plate strip under its unit's vias
    row_x = snap(places["bank"][1] - middle_x(switch.ports["top"][1]))
    row_y = snap(unit_y(CENTRE_ROW) - CAP_OVER_ROW)
    right = snap(max(row_x + len(BITS) * switch.width, unit_x(COLUMNS - 1) + UNIT + REACH) + 2.0)
    phases = draw_switch_row(cell, switch, row_x, row_y, right)
    draw_plates(cell, switch, row_x, row_y, places["bank"])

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
    top_edge = max(origin[1] + 1.0, places["vint"][3])
    syn_x = amp_right + 2.0
    vint_x = amp_right + 4.0
    out_x = amp_right + 5.0

    # syn spine joining both trunks, the row and the OTA
    syn_y = middle_y(track("syn"))
    box(cell, layers.MET4, syn_x - 0.4, places["syn_low"][1], syn_x + 0.4, top_edge)
    for trunk in (places["syn"], places["syn_low"]):
        box(cell, layers.MET4, syn_x - 0.4, trunk[1], trunk[0], trunk[3])
    box(cell, layers.MET4, syn_x - 0.4, syn_y - 0.4, row_x - 0.8, syn_y + 0.4)
    via_stack(cell, row_x - 1.0, syn_y, 2, 4)
    box(cell, layers.MET2, row_x - 1.2, track("syn")[1], row_x + 0.2, track("syn")[3])

    # vint spine joining both trunks and the row
    vint_y, vref_y = middle_y(track("vint")), middle_y(track("vref"))
    for trunk in (places["vint"], places["vint_low"]):
        box(cell, layers.MET2, vint_x - 0.2, trunk[1], trunk[0], trunk[3])
    box(cell, layers.MET2, vint_x - 0.2, track("vint")[1], row_x + 0.2, track("vint")[3])
    box(cell, layers.MET2, vint_x - 0.2, places["vint_low"][1], vint_x + 0.2, vref_y - 0.5)
    box(cell, layers.MET2, vint_x - 0.2, vref_y + 0.5, vint_x + 0.2, places["vint"][3])
    # metal 3 bridge where vint crosses the vref line
    via2(cell, vint_x, vref_y + 0.7)
    via2(cell, vint_x, vref_y - 0.7)
    box(cell, layers.MET3, vint_x - 0.185, vref_y - 0.7, vint_x + 0.185, vref_y + 0.7)

    # OTA output to the compensation units, and the loop-break wire to vint
    out = places["ota_out"]
    spine_x = middle_x(amp["out"])
    box(cell, layers.MET4, out_x - 0.2, out[1], out[0], out[3])
    via3(cell, out_x, middle_y(out))
    box(cell, layers.MET3, spine_x - 0.15, out[1], out_x, out[3])
    resistor_y = snap(middle_y(out) - 3.0)
    box(cell, layers.MET3, spine_x - 0.15, resistor_y - 0.2, amp_right + 0.8, resistor_y + 0.2)
    via_stack(cell, amp_right + 0.6, resistor_y, 1, 3)
    box(cell, layers.MET1, amp_right + 0.4, resistor_y - RESISTOR_WIDTH / 2, vint_x + 0.2,
        resistor_y + RESISTOR_WIDTH / 2)
    box(cell, layers.MET1RES, vint_x - 0.4 - RESISTOR_LENGTH, resistor_y - RESISTOR_WIDTH / 2, vint_x - 0.4,
        resistor_y + RESISTOR_WIDTH / 2)
    via_stack(cell, vint_x, resistor_y, 1, 2)

    # vref, vdd and vss along the left edge and into the row, vss also up the ring
    for name, layer in (("vref", layers.MET2), ("vdd", layers.MET1), ("vss", layers.MET1)):
        rect = track(name)
        box(cell, layer, left, rect[1], row_x + 0.2, rect[3])
    via_stack(cell, unit_x(0) + UNIT / 2, middle_y(track("vss")), 1, 3)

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
    box(cell, layers.MET2, vint[2] - 0.5, vint[1], right, vint[3])
    pin(cell, layers.MET2, "vint", right - 2.0, vint[1], right, vint[3])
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
