"""Sumskew core layout"""

import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# Slope finger, width and length in um
FINGER_CASCODE = (8.4, 0.15)
FINGER_SOURCE = (10.4, 0.7)
FINGER_SWITCH = (4.2, 0.15)
FINGER_RANGE = (8.4, 0.15)
FINGER_KEEPER = (0.42, 2.0)
FINGER_PARK = (0.42, 0.15)
FINGERS = 8

# Rest of the slope control
RESET = (5.04, 0.15)
OUT_INVERTER = (0.42, 0.42, 1.0)
LOGIC_N = 0.42
LOGIC_P = 0.84
LINE_SWITCH = (0.42, 0.15)
LINE_CAP = (40.0, 20.0)
CASCODE_CAP = (10.0, 20.0)

# Mirror
PIN_DIODE = (2.0, 1.0)
PIN_COPY = (0.5, 1.0)
PFET_DIODE = (1.0, 1.0)
PFET_CAP = (10.0, 10.0)
REFERENCE_HALF = (3.6, 1.0)
CASCODE_HALF = (1.0, 1.0)
UNIT = ((0.46, 0.15), (0.56, 0.7), (0.42, 0.15), (0.46, 0.15))
CASCODE_DIODE = (0.42, 8.0)
REFERENCE_CAP = (20.0, 10.0)
ICAS_CAP = (10.0, 5.0)

CUT = 0.17
CONTACTED = 0.29
PAD_WIDTH = 0.27
PAD_HEIGHT = 0.33

# Interpolator cell grid
CELL_PITCH = 2.40
DIFF_START = 0.20
INNER = 0.45
ENABLE_PAD = 0.73
NFET_BOTTOM = 1.01
LOWER_PAD = 2.125
UPPER_PAD = 2.665
PFET_BOTTOM = 2.99
CELL_HEIGHT = 6.19
TRACK_SA = 3.52
TRACK_SB = 1.43
SB_WIDTH = 0.30
SB_SHIELDS = (0.76, 2.10)
STRAP_VIA = SB_SHIELDS[1]
SB_COLUMN = 3.2
TRACK_SUM = 5.40
SUM_WIDTH = 0.14
SHIELDS = (3.10, 3.94, 4.78)
TRACK_WIDTH = 0.26
PAIRS = 16

# Device rows and their channels
STUB = 0.40
PAD_GAP = 0.40
TRACK_PITCH = 0.42
COLUMN_PITCH = 0.50
MATCHED = ("sa", "sb", "ina", "inb", "line_a", "line_b", "cascode_a", "cascode_b")
SIDE_COLUMNS = ["out_n_a", "join_a", "apart_a", "vss", "ina", "vss", "line_a", "cascode_a", "vss", "iref", "icas",
                "pg"]
ISLAND_GAP = 0.35

class Sheet:
    """Shapes of one cell, in um, at an offset."""

    def __init__(self, layout, cell, dx=0.0, dy=0.0):
        self.layout = layout
        self.cell = cell
        self.dx = dx
        self.dy = dy

    def moved(self, dx, dy):
        return Sheet(self.layout, self.cell, self.dx + dx, self.dy + dy)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        shape = db.DBox(min(x1, x2) + self.dx, min(y1, y2) + self.dy,
                        max(x1, x2) + self.dx, max(y1, y2) + self.dy)
        self.cell.shapes(index).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.DText(text, x + self.dx, y + self.dy))

    def cuts(self, layer, x, y1, y2, pitch, size=CUT, margin=0.0):
        """Column of cuts centred in y1..y2, at least margin from each end."""
        count = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
        start = round(((y1 + y2) / 2 - (count - 1) * pitch / 2) / 0.005) * 0.005
        for n in range(count):
            self.square(layer, x, start + n * pitch, size)
        return [start + n * pitch for n in range(count)]

    def row_cuts(self, layer, x1, x2, y, pitch, size=CUT, margin=0.0):
        count = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
        start = round(((x1 + x2) / 2 - (count - 1) * pitch / 2) / 0.005) * 0.005
        for n in range(count):
            self.square(layer, start + n * pitch, y, size)


# Device pieces

def diffusion_contact(sheet, x, y1, y2, strap=0.08, margin=0.04):
    """Licons over a source or drain, and the li column that joins them."""
    centres = sheet.cuts("licon", x, y1, y2, 0.34, margin=margin)
    sheet.box("li", x - CUT / 2, centres[0] - CUT / 2 - strap, x + CUT / 2, centres[-1] + CUT / 2 + strap)
    return centres


def poly_pad(sheet, x, y):
    """Poly contact with its li landing, centred at x, y."""
    sheet.box("poly", x - PAD_WIDTH / 2, y - PAD_HEIGHT / 2, x + PAD_WIDTH / 2, y + PAD_HEIGHT / 2)
    sheet.square("licon", x, y, CUT)
    sheet.box("li", x - CUT / 2, y - 0.175, x + CUT / 2, y + 0.175)
    sheet.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def mcon_pad(sheet, x, y, width=0.29, height=0.29):
    sheet.square("mcon", x, y, CUT)
    sheet.box("met1", x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via_pad(sheet, x, y, along=False):
    """Via from met1 to met2; the met2 landing is long in x where along is set."""
    sheet.square("via", x, y, 0.15)
    sheet.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    if along:
        sheet.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    else:
        sheet.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2_stack(sheet, x, y):
    """Met1 up to met3."""
    sheet.square("via", x, y, 0.15)
    sheet.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    sheet.square("via2", x, y, 0.20)
    sheet.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    sheet.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def rail(sheet, kind, x1, x2, y, pitch_start):
    """Tap strip under a met1 rail; y is the tap's lower edge."""
    implant = "psdm" if kind == "p" else "nsdm"
    sheet.box("tap", x1 + 0.18, y, x2 - 0.18, y + 0.31)
    sheet.box(implant, x1, y - 0.125, x2, y + 0.435)
    sheet.row_cuts("licon", x1 + 0.18, x2 - 0.18, y + 0.155, 0.34, margin=0.12)
    sheet.box("li", x1, y + 0.07, x2, y + 0.24)
    sheet.row_cuts("mcon", x1 + pitch_start, x2 - pitch_start, y + 0.155, 0.40)


def stack(sheet, x, y, width, gates):
    """One diffusion with gates across it; contacted ends, bare inner regions.

    Returns the gate x positions (left edges) and the source and drain centres."""
    positions = []
    cursor = x + CONTACTED
    for n in range(gates):
        positions.append(cursor)
        cursor += 0.15 + (INNER if n < gates - 1 else 0.0)
    end = cursor + CONTACTED
    sheet.box("diff", x, y, end, y + width)
    source = x + CONTACTED / 2
    drain = cursor + CONTACTED / 2
    diffusion_contact(sheet, source, y, y + width)
    diffusion_contact(sheet, drain, y, y + width)
    return positions, source, drain, end


def fingers(sheet, x, y, width, regions):
    """Diffusion of gates with a contact between every pair; regions are
    widths of the contacted parts, from left to right, one more than gates."""
    cursor = x
    contacts, gates = [], []
    for n, region in enumerate(regions):
        contacts.append(cursor + region / 2)
        cursor += region
        if n < len(regions) - 1:
            gates.append(cursor)
            cursor += 0.15
    sheet.box("diff", x, y, cursor, y + width)
    for centre in contacts:
        diffusion_contact(sheet, centre, y, y + width)
    return gates, contacts, cursor


# Interpolator cell

def draw_picell(sheet):
    pfet_top = PFET_BOTTOM + 2.52
    nfet_top = NFET_BOTTOM + 0.84
    gate_top = pfet_top + 0.13
    gate_bottom = NFET_BOTTOM - 0.13
    upper_pad = UPPER_PAD
    lower_pad = LOWER_PAD
    enable_pad = ENABLE_PAD

    # Draw rails and wells
    rail(sheet, "p", 0, CELL_PITCH, 0.10, 0.20)
    sheet.box("met1", 0, 0, CELL_PITCH, 0.41)
    rail(sheet, "n", 0, CELL_PITCH, pfet_top + 0.27, 0.20)
    sheet.box("met1", 0, pfet_top + 0.27, CELL_PITCH, CELL_HEIGHT)
    sheet.box("nwell", 0, PFET_BOTTOM - 0.18, CELL_PITCH, pfet_top + 0.27 + 0.49)
    sheet.box("psdm", 0, PFET_BOTTOM - 0.125, CELL_PITCH, pfet_top + 0.135)
    sheet.box("nsdm", 0, NFET_BOTTOM - 0.275, CELL_PITCH, nfet_top + 0.125)
    sheet.box("boundary", 0, 0, CELL_PITCH, CELL_HEIGHT)
    sheet.box("npc", 0, lower_pad - 0.185, CELL_PITCH, upper_pad + 0.185)

    # Place both stacks on one gate grid
    gates, source, drain, _ = stack(sheet, DIFF_START, PFET_BOTTOM, 2.52, 3)
    stack(sheet, DIFF_START, NFET_BOTTOM, 0.84, 3)
    centre = [g + 0.075 for g in gates]

    # Run the input gate through both stacks
    sheet.box("poly", gates[0], gate_bottom, gates[0] + 0.15, gate_top)
    poly_pad(sheet, centre[0] + 0.12, upper_pad)

    # Split the cascode gates between the stacks
    sheet.box("poly", gates[1], upper_pad - PAD_HEIGHT / 2, gates[1] + 0.15, gate_top)
    sheet.box("poly", gates[1], gate_bottom, gates[1] + 0.15, lower_pad + PAD_HEIGHT / 2)
    poly_pad(sheet, centre[1], upper_pad)
    poly_pad(sheet, centre[1], lower_pad)

    # Contact the switch gates, enable pad below the nfet
    sheet.box("poly", gates[2], upper_pad - PAD_HEIGHT / 2, gates[2] + 0.15, gate_top)
    sheet.box("poly", gates[2], enable_pad - PAD_HEIGHT / 2, gates[2] + 0.15, nfet_top + 0.13)
    poly_pad(sheet, centre[2] - 0.12, upper_pad)
    poly_pad(sheet, centre[2], enable_pad)

    # Tie the nfet cascode gate to the pfet source
    sheet.box("li", source - CUT / 2, lower_pad - CUT / 2, source + CUT / 2, pfet_top)
    sheet.box("li", source - CUT / 2, lower_pad - CUT / 2, centre[1], lower_pad + CUT / 2)
    sheet.box("li", source - CUT / 2, pfet_top - 0.2, source + CUT / 2, pfet_top + 0.5)
    sheet.box("li", source - CUT / 2, 0.17, source + CUT / 2, NFET_BOTTOM + 0.3)

    # Tie the pfet cascode gate to the vss rail
    sheet.square("mcon", centre[1], upper_pad, CUT)
    sheet.box("met1", centre[1] - 0.115, 0.2, centre[1] + 0.115, upper_pad + 0.145)

    # Join both drains, met1 only up at the trunk
    sheet.box("li", drain - CUT / 2, nfet_top - 0.3, drain + CUT / 2, PFET_BOTTOM + 0.3)
    sheet.square("mcon", drain, TRACK_SUM - 0.15, CUT)
    sheet.box("met1", drain - 0.13, TRACK_SUM - 0.295, drain + 0.13, TRACK_SUM + 0.16)
    sheet.label("met1", "sum", drain, TRACK_SUM)

    # Land the input on met1, the row takes it to its track
    in_x = centre[0] + 0.12
    sheet.square("mcon", in_x, upper_pad, CUT)
    sheet.box("met1", in_x - 0.13, upper_pad - 0.145, in_x + 0.13, upper_pad + 0.145)
    sheet.label("met1", "in", in_x, upper_pad)

    # Take the enables down to the lower edge on met2
    enable_n_x = 2.20
    sheet.square("mcon", centre[2] - 0.12, upper_pad, CUT)
    sheet.box("met1", centre[2] - 0.12 - 0.145, upper_pad - 0.13, enable_n_x + 0.16, upper_pad + 0.13)
    sheet.square("via", enable_n_x, upper_pad, 0.15)
    sheet.box("met2", enable_n_x - 0.13, 0, enable_n_x + 0.13, upper_pad + 0.16)
    sheet.label("met2", "en_n", enable_n_x, 0.5)
    sheet.square("mcon", centre[2], enable_pad, CUT)
    sheet.box("met1", centre[2] - 0.17, enable_pad - 0.13, centre[2] + 0.17, enable_pad + 0.13)
    sheet.square("via", centre[2], enable_pad, 0.15)
    sheet.box("met2", centre[2] - 0.13, 0, centre[2] + 0.13, enable_pad + 0.16)
    sheet.label("met2", "en", centre[2], 0.3)

    sheet.label("met1", "vss", 0.3, 0.2)
    sheet.label("met1", "vdd", 0.3, CELL_HEIGHT - 0.2)
    return {"in": in_x, "sum": drain, "en": centre[2], "en_n": enable_n_x, "tie": centre[1],
            "en_n_pad": centre[2] - 0.12, "upper_pad": upper_pad}


# Output stage above the cell row

def draw_outstage(sheet):
    """Detector, blanking NAND and output driver on the row's vdd rail.

    y = 0 is the row's upper edge; the pfets sit next to the row's n-tap."""
    pfet_bottom = 0.17
    pfet_top = pfet_bottom + 1.68
    pad = 2.21
    nfet_bottom = 2.56
    nfet_top = nfet_bottom + 1.68
    ref_pad = 4.59
    tap = 4.91
    left, right = -0.30, 5.00
    supply = -0.30

    # Wells, implants and the vss rail
    sheet.box("nwell", -0.18, -0.20, 4.89, pfet_top + 0.18)
    sheet.box("psdm", -0.135, pfet_bottom - 0.125, 4.845, pfet_top + 0.125)
    sheet.box("nsdm", -0.135, nfet_bottom - 0.125, 4.845, nfet_top + 0.125)
    sheet.box("npc", -0.20, pad - 0.185, 4.90, pad + 0.185)
    rail(sheet, "p", left, right, tap, 0.25)
    sheet.box("met1", left, tap, right, tap + 0.41)

    def device(x, width, regions, top):
        y = nfet_top - width if top else pfet_bottom
        return fingers(sheet, x, y, width, regions)

    def to_rail(x, top):
        if top:
            sheet.box("li", x - CUT / 2, nfet_top - 0.3, x + CUT / 2, tap + 0.24)
        else:
            sheet.box("li", x - CUT / 2, supply, x + CUT / 2, pfet_bottom + 0.3)

    def through(x, low, high):
        sheet.box("li", x - CUT / 2, low, x + CUT / 2, high)

    def gate(x, low=pfet_bottom - 0.13, high=nfet_top + 0.13):
        sheet.box("poly", x, low, x + 0.15, high)

    # Detector and sharpening inverter
    inverters = [(0.00, 0.84, 0.42, 1.245), (1.00, 1.68, 0.84, 2.785)]
    for x, pwidth, nwidth, following in inverters:
        gates, contacts, _ = device(x, pwidth, [CONTACTED, CONTACTED], False)
        device(x, nwidth, [CONTACTED, CONTACTED], True)
        gate(gates[0])
        poly_pad(sheet, gates[0] + 0.075 - 0.12, pad)
        to_rail(contacts[0], False)
        to_rail(contacts[0], True)
        through(contacts[1], pfet_bottom, nfet_top)
        sheet.box("li", contacts[1] - CUT / 2, pad - CUT / 2, following, pad + CUT / 2)

    # Blanking NAND, ref pad beyond the nfets
    gates, contacts, _ = device(2.00, 1.68, [CONTACTED, 0.39, CONTACTED], False)
    device(2.00, 1.68, [CONTACTED, 0.39, CONTACTED], True)
    gate(gates[0], high=ref_pad + PAD_HEIGHT / 2)
    gate(gates[1])
    poly_pad(sheet, gates[0] + 0.075 + 0.12, ref_pad)
    poly_pad(sheet, gates[1] + 0.075 - 0.12, pad)
    to_rail(contacts[0], False)
    to_rail(contacts[2], False)
    to_rail(contacts[0], True)
    through(contacts[2], pad - CUT / 2, nfet_top)
    mcon_pad(sheet, gates[0] + 0.075 + 0.12, ref_pad)
    sheet.label("met1", "ref", gates[0] + 0.075 + 0.12, ref_pad)
    sheet.box("li", contacts[2] - CUT / 2, pad - CUT / 2, 3.785, pad + CUT / 2)
    sheet.square("mcon", contacts[1], pfet_bottom + 0.84, CUT)
    sheet.square("mcon", contacts[2], pad, CUT)
    sheet.box("met1", contacts[1] - 0.145, pfet_bottom + 0.84 - 0.115, contacts[2] + 0.115, pfet_bottom + 0.84 + 0.115)
    sheet.box("met1", contacts[2] - 0.115, pfet_bottom + 0.84 - 0.115, contacts[2] + 0.115, pad + 0.145)

    # Output driver, two fingers a side
    gates, contacts, _ = device(3.54, 1.68, [CONTACTED, CONTACTED, CONTACTED], False)
    device(3.54, 0.84, [CONTACTED, CONTACTED, CONTACTED], True)
    for x in gates:
        gate(x)
    sheet.box("poly", gates[0], pad - 0.075, gates[1] + 0.15, pad + 0.075)
    poly_pad(sheet, gates[0] + 0.075 - 0.12, pad)
    for x in (contacts[0], contacts[2]):
        to_rail(x, False)
        to_rail(x, True)
    through(contacts[1], pfet_bottom, nfet_top)
    mcon_pad(sheet, contacts[1], pad)
    sheet.label("met1", "out", contacts[1], pad)

    sheet.label("met1", "vss", 0.3, tap + 0.2)
    return {"sum": 0.245, "pad": pad, "rail": tap + 0.205}


# Interpolator

def draw_interp(layout, picell, ports):
    interp = layout.create_cell("interp")
    sheet = Sheet(layout, interp)
    slots = 2 * PAIRS + 2
    width = slots * CELL_PITCH
    pfet_top = PFET_BOTTOM + 2.52
    for slot in range(slots):
        interp.insert(db.DCellInstArray(picell.cell_index(), db.DTrans(slot * CELL_PITCH, 0)))

    # Run sa over the pfets between shields and sb on met3 over the nfets
    # The two inputs then never cross, so neither ramp pulls the other along. The shields
    # keep sa off the summing node and are tied high on the dummies. The summing track is
    # narrow and well clear of its shield, because its load sets the interpolator's
    # linearity.
    middle = width / 2
    sheet.box("met2", CELL_PITCH, TRACK_SA - TRACK_WIDTH / 2, width - CELL_PITCH, TRACK_SA + TRACK_WIDTH / 2)
    sheet.box("met3", CELL_PITCH, TRACK_SB - SB_WIDTH / 2, width - CELL_PITCH, TRACK_SB + SB_WIDTH / 2)
    sheet.box("met2", CELL_PITCH, TRACK_SUM - SUM_WIDTH / 2, width - CELL_PITCH, TRACK_SUM + SUM_WIDTH / 2)
    for y in SHIELDS:
        sheet.box("met2", 0, y - TRACK_WIDTH / 2, width, y + TRACK_WIDTH / 2)
    sheet.label("met2", "sa", CELL_PITCH + 0.3, TRACK_SA)
    sheet.label("met3", "sb", CELL_PITCH + 0.3, TRACK_SB)

    # Shield sb on met3 as the shields on met2 do sa, open where the sb column comes down
    # Each piece is tied to the vss tie of the pfet cascode gate in every eighth cell.
    column = middle + SB_COLUMN
    for y in SB_SHIELDS:
        pieces = [(CELL_PITCH, width - CELL_PITCH)]
        if y > TRACK_SB:
            pieces = [(CELL_PITCH, column - 0.465), (column + 0.465, width - CELL_PITCH)]
        for x1, x2 in pieces:
            sheet.box("met3", x1, y - SB_WIDTH / 2, x2, y + SB_WIDTH / 2)
        for slot in range(3, slots - 1, 8):
            x = slot * CELL_PITCH + ports["tie"]
            if any(x1 + 0.2 < x < x2 - 0.2 for x1, x2 in pieces):
                via2_stack(sheet, x, y)

    # Place the cells, a and b in turn
    for pair in range(PAIRS):
        for side in (0, 1):
            cell = sheet.moved((2 * pair + 1 + side) * CELL_PITCH, 0)
            via_pad(cell, ports["sum"], TRACK_SUM, along=True)

            # Take a up to its track and b down to its own
            # The a riser runs on to the shield above its track, for a like length.
            x, pad = ports["in"], ports["upper_pad"]
            if side:
                cell.box("met1", x - 0.13, TRACK_SB, x + 0.13, pad)
                via2_stack(cell, x, TRACK_SB)
            else:
                cell.box("met1", x - 0.13, pad, x + 0.13, SHIELDS[1] + 0.16)
                via_pad(cell, x, TRACK_SA, along=True)

        # Cross the enables of a pair below the row
        a = sheet.moved((2 * pair + 1) * CELL_PITCH, 0)
        b_offset = CELL_PITCH
        a.box("met2", ports["en"] - 0.13, -1.75, ports["en"] + 0.13, 0.1)
        a.box("met2", ports["en_n"] - 0.13, -1.75, ports["en_n"] + 0.13, 0.1)
        a.box("met2", b_offset + ports["en"] - 0.13, -1.36, b_offset + ports["en"] + 0.13, 0.1)
        a.box("met2", b_offset + ports["en_n"] - 0.13, -0.76, b_offset + ports["en_n"] + 0.13, 0.1)
        via_pad(a, ports["en"], -0.6)
        via_pad(a, b_offset + ports["en_n"], -0.6)
        a.box("met1", ports["en"], -0.73, b_offset + ports["en_n"], -0.47)
        via_pad(a, ports["en_n"], -1.2)
        via_pad(a, b_offset + ports["en"], -1.2)
        a.box("met1", ports["en_n"], -1.33, b_offset + ports["en"], -1.07)
        a.label("met2", f"pair_a{pair}", ports["en"], -1.6)
        a.label("met2", f"pair_a_n{pair}", ports["en_n"], -1.6)

    # Tie the end dummies off: in, sum and en_n high, en low
    for slot in (0, slots - 1):
        cell = sheet.moved(slot * CELL_PITCH, 0)
        cell.box("met1", ports["in"] - 0.16, ports["upper_pad"], ports["in"] + 0.16, pfet_top + 0.4)
        cell.box("met1", ports["sum"] - 0.13, pfet_top - 0.2, ports["sum"] + 0.13, pfet_top + 0.4)
        for y in SHIELDS:
            via_pad(cell, ports["in"], y, along=True)
        cell.box("li", ports["en_n_pad"], ports["upper_pad"] - CUT / 2, ports["sum"], ports["upper_pad"] + CUT / 2)
        cell.square("via", ports["en"], 0.205, 0.15)
        cell.box("met2", ports["en"] - 0.13, 0.0, ports["en"] + 0.13, 0.41)

    # Output stage on the middle of the row, fed by one riser from the trunk
    # The riser sits on the via of the cell left of the middle, 0.4 um off centre.
    riser = PAIRS * CELL_PITCH + ports["sum"]
    stage = sheet.moved(riser - 0.245, CELL_HEIGHT)
    taps = draw_outstage(stage)
    via_pad(stage, taps["sum"], taps["pad"])
    sheet.square("mcon", riser, CELL_HEIGHT + taps["pad"], CUT)
    sheet.box("met2", riser - 0.15, TRACK_SUM - 0.15, riser + 0.15, CELL_HEIGHT + taps["pad"] + 0.16)

    # Join the two vss rails on met3, from met2 above the sb track
    strap = middle + 0.8
    via_pad(sheet, strap, 0.205)
    sheet.box("met2", strap - 0.13, 0.045, strap + 0.13, STRAP_VIA)
    track_stop(sheet, strap, STRAP_VIA)
    via2_stack(sheet, strap, CELL_HEIGHT + taps["rail"])
    sheet.box("met3", strap - 0.165, STRAP_VIA - 0.165, strap + 0.165, CELL_HEIGHT + taps["rail"] + 0.165)

    sheet.label("met1", "vdd", 0.3, CELL_HEIGHT - 0.2)
    sheet.label("met1", "vss", 0.3, 0.2)
    return interp, {"base": CELL_HEIGHT + taps["rail"] - 0.205,
                    "detector": (riser - 0.245 - 0.30, riser - 0.245 + 5.00)}


# Device rows above the output stage

Element = namedtuple("Element", "kind width nodes gates")
SIDES = {"n": "vss", "p": "vdd"}


def mos(kind, size, drain, gate, source):
    return Element(kind, size[0], [drain, source], [(gate, size[1])])


def dummy(element):
    """Copy with every terminal on the rail of its kind, which LVS drops as shorted."""
    if element.kind in ("ntap", "tap"):
        return element
    rail_net = "vss" if element.kind == "n" else "vdd"
    return Element(element.kind, element.width, [rail_net] * len(element.nodes),
                   [(rail_net, length) for _, length in element.gates])


def tap_column(height):
    return Element("tap", height, [], [])


def ntap():
    return Element("ntap", 1.5, ["vdd"], [])


def finger(side, number, enable):
    """One starved finger: cascode, source, switch and range switch in a row, keeper and
    parking pfet beside them."""
    x, y, z = f"x_{side}{number}", f"y_{side}{number}", f"z_{side}{number}"
    out, line, cascode, start = f"s{side}", f"line_{side}", f"cascode_{side}", f"in{side}"
    return [mos("n", FINGER_CASCODE, out, cascode, x),
            mos("n", FINGER_SOURCE, x, line, y),
            mos("n", FINGER_SWITCH, y, start, z),
            mos("n", FINGER_RANGE, z, enable, "vss"),
            mos("n", FINGER_KEEPER, "vss", line, x),
            mos("pi", FINGER_PARK, y, start, "vdd"),
            ntap()]


def slope_ends(side):
    """Output inverter and reset pfet of one slope control, mirrored for b."""
    out, start, out_n = f"s{side}", f"in{side}", f"out_n_{side}"
    width_n, width_p, length = OUT_INVERTER
    parts = [mos("n", (width_n, length), "vss", out, out_n),
             mos("pi", (width_p, length), out_n, out, "vdd"),
             ntap(),
             mos("pi", RESET, "vdd", start, out)]
    return parts if side == "a" else [flip(part) for part in reversed(parts)]


def flip(element):
    return Element(element.kind, element.width, element.nodes[::-1], element.gates[::-1])


def finger_row(numbers, enable, ends):
    row = [dummy(part) for part in finger("a", 0, enable)]
    for number in numbers:
        row += finger("a", number, enable) + finger("b", number, enable)
    row += [dummy(part) for part in finger("a", 0, enable)]
    return (slope_ends("a") + row + slope_ends("b")) if ends else row


def logic_n(side):
    start, out_n, join, apart = f"in{side}", f"out_n_{side}", f"join_{side}", f"apart_{side}"
    parts = [Element("n", LOGIC_N, [join, "vss", join], [(start, 0.15), (out_n, 0.15)]),
             mos("n", (LOGIC_N, 0.15), apart, join, "vss"),
             mos("n", LINE_SWITCH, "iref", join, f"line_{side}"),
             mos("n", LINE_SWITCH, "icas", join, f"cascode_{side}"),
             mos("n", CASCODE_CAP, "vss", f"cascode_{side}", "vss")]
    return parts if side == "a" else [flip(part) for part in reversed(parts)]


def logic_p(side):
    start, out_n, join, apart = f"in{side}", f"out_n_{side}", f"join_{side}", f"apart_{side}"
    parts = [Element("p", LOGIC_P, ["vdd", f"~join_p_{side}", join], [(start, 0.15), (out_n, 0.15)]),
             mos("p", (LOGIC_P, 0.15), "vdd", join, apart),
             mos("p", LINE_SWITCH, "iref", apart, f"line_{side}"),
             mos("p", LINE_SWITCH, "icas", apart, f"cascode_{side}")]
    return parts if side == "a" else [flip(part) for part in reversed(parts)]


def mirror_n():
    parts = [mos("n", PIN_DIODE, "ibias", "ibias", "vss"), mos("n", PIN_COPY, "vss", "ibias", "pg")]
    for unit in range(2):
        x, y, z = (f"unit{unit}_{name}" for name in "xyz")
        parts += [mos("n", UNIT[0], "iref", "icas", x), mos("n", UNIT[1], x, "iref", y),
                  mos("n", UNIT[2], y, "vdd", z), mos("n", UNIT[3], z, "vdd", "vss")]
    parts += [mos("n", CASCODE_DIODE, "icas", "icas", "vss"), mos("n", CASCODE_DIODE, "vss", "icas", "icas"),
              mos("n", ICAS_CAP, "vss", "icas", "vss")]
    return parts


def mirror_p():
    # Interdigitate the reference and cascode halves around the diode
    reference = mos("p", REFERENCE_HALF, "iref", "pg", "vdd")
    return [dummy(reference), reference,
            mos("p", CASCODE_HALF, "vdd", "pg", "icas"),
            mos("p", PFET_DIODE, "pg", "pg", "vdd"),
            mos("p", CASCODE_HALF, "icas", "pg", "vdd"),
            flip(reference), dummy(reference),
            mos("p", PFET_CAP, "vdd", "pg", "vdd")]


def cap_row():
    row = [tap_column(LINE_CAP[0])]
    for gate, size in (("line_a", LINE_CAP), ("line_a", LINE_CAP), ("iref", REFERENCE_CAP),
                       ("line_b", LINE_CAP), ("line_b", LINE_CAP)):
        row += [mos("n", size, "vss", gate, "vss"), tap_column(LINE_CAP[0])]
    return row


def twin(net):
    swaps = {"sa": "sb", "sb": "sa", "ina": "inb", "inb": "ina"}
    if net in swaps:
        return swaps[net]
    if net.endswith("_a"):
        return net[:-2] + "_b"
    if net.endswith("_b"):
        return net[:-2] + "_a"
    return None


def grid(value):
    return round(value / 0.005) * 0.005


def plan_element(element, stubbed):
    """x offsets of the nodes (None where uncontacted) and gates, and the length."""
    count = len(element.gates)
    cursor, nodes, gates = 0.0, [], []
    for index, net in enumerate(element.nodes):
        inner = 0 < index < count
        if net.startswith("~"):
            nodes.append(None)
            cursor += INNER
        else:
            parts = []
            for side in (index - 1, index):
                if not 0 <= side < count:
                    parts.append(0.06)
                elif stubbed[index]:
                    parts.append(max(0.06, STUB - element.gates[side][1] / 2 - CUT / 2))
                else:
                    parts.append(0.10 if inner else 0.06)
            nodes.append(cursor + parts[0] + CUT / 2)
            cursor += parts[0] + CUT + parts[1]
        if index < count:
            gates.append(cursor)
            cursor += element.gates[index][1]
    return nodes, gates, cursor


def draw_row(sheet, elements, x, rail_y, rail_net, elsewhere=()):
    """Elements left to right on a rail; returns the pins for the channel, the pad level
    and the x extent.

    Neighbours that share a node are joined in li, and a pfet ("pi") in an nfet row
    stands in an n-well island with an n-tap column beside it."""
    island = rail_y + 0.88
    islands = [element.width for element in elements if element.kind in ("pi", "ntap")]
    island_top = island + max(islands + [0.0])
    top = max(element.width + (0.3 if element.kind in ("p", "pi", "ntap") else 0.0) for element in elements)
    pad = grid(rail_y + 0.58 + top + PAD_GAP)

    # Count the uses of each net in the row
    uses = {}
    for element in elements:
        for net in element.nodes:
            uses[net] = uses.get(net, 0) + 1
        for net, _ in element.gates:
            uses[net] = uses.get(net, 0) + 1

    # Decide which nodes are bridged to a neighbour and which need a stub
    # Of two bridged nodes only the left one is stubbed, and only if the net goes on.
    bridges, stubbed = set(), []
    for position, element in enumerate(elements):
        previous = elements[position - 1] if position else None
        following = elements[position + 1] if position + 1 < len(elements) else None
        flags = []
        for index, net in enumerate(element.nodes):
            on_rail = net == rail_net and element.kind in SIDES
            left = index == 0 and previous is not None and previous.nodes[-1:] == [net]
            right = index == len(element.nodes) - 1 and following is not None and following.nodes[:1] == [net]
            if left and not on_rail:
                bridges.add(position)
            goes_on = uses[net] > 2 or net in elsewhere
            if element.kind == "ntap":
                needs = True
            elif on_rail or net.startswith("~"):
                needs = False
            elif left or right:
                needs = goes_on and not left and not (net == "vdd" and element.kind == "pi")
            else:
                needs = True
            flags.append(needs)
        stubbed.append(flags)

    pins, extents, spans = [], [], []
    for position, element in enumerate(elements):
        previous = extents[-1] if extents else None
        if previous:
            kinds = {previous[2], element.kind}
            if kinds & {"pi", "ntap"} and kinds & {"n", "tap"}:
                x += ISLAND_GAP
        in_island = element.kind in ("pi", "ntap")
        y1 = island if in_island else rail_y + 0.58 + (0.3 if element.kind == "p" else 0.0)
        y2 = y1 + element.width
        if element.kind in ("tap", "ntap"):
            height = island_top - island if element.kind == "ntap" else element.width
            y2 = y1 + height
            sheet.box("tap", x, y1, x + 0.31, y2)
            licons = diffusion_contact(sheet, x + 0.155, y1, y2, margin=0.12)
            if element.kind == "tap":
                sheet.box("li", x + 0.07, rail_y + 0.07, x + 0.24, y1 + 0.2)
                sheet.box("psdm", x - 0.135, rail_y + 0.2, x + 0.445, y1)
            else:
                pins.append((x + 0.155, licons[-1], "vdd"))
            nodes, length = [0.155], 0.31
        else:
            nodes, gates, length = plan_element(element, stubbed[position])
            sheet.box("diff", x, y1, x + length, y2)
            for index, (offset, net) in enumerate(zip(nodes, element.nodes)):
                if offset is None:
                    continue
                licons = diffusion_contact(sheet, x + offset, y1, y2)
                if net == rail_net and element.kind in SIDES:
                    sheet.box("li", x + offset - CUT / 2, rail_y + 0.07, x + offset + CUT / 2, y1 + 0.2)
                elif stubbed[position][index]:
                    pins.append((x + offset, licons[-1], net))
            for offset, (net, gate_length) in zip(gates, element.gates):
                sheet.box("poly", x + offset, y1 - 0.13, x + offset + gate_length, pad)
                poly_pad(sheet, x + offset + gate_length / 2, pad)
                pins.append((x + offset + gate_length / 2, pad, net))

        # Bridge a node shared with the element before
        if position in bridges:
            x0, low0, high0 = spans[-1]
            x1 = x + nodes[0]
            low, high = max(low0, y1), min(high0, y2)
            middle = (low + high) / 2 if high - low > 0.4 else max(low0, y1) + 0.2
            sheet.box("li", x0 - CUT / 2, middle - CUT / 2, x1 + CUT / 2, middle + CUT / 2)
            sheet.box("li", x0 - CUT / 2, min(middle, low0 + 0.1), x0 + CUT / 2, max(middle, high0 - 0.1))
            sheet.box("li", x1 - CUT / 2, min(middle, y1 + 0.1), x1 + CUT / 2, max(middle, y2 - 0.1))

        # Tile the row with implants, split half way between neighbours
        implant = "nsdm" if element.kind in ("n", "ntap") else "psdm"
        left = x - 0.135 if not extents else (extents[-1][1] + x) / 2
        right = x + length + 0.135
        if position + 1 < len(elements):
            gap = 0.27 + (ISLAND_GAP if ({element.kind, elements[position + 1].kind} & {"pi", "ntap"}
                                          and {element.kind, elements[position + 1].kind} & {"n", "tap"}) else 0.0)
            right = x + length + gap / 2
        bottom = rail_y + (0.2 if implant == "psdm" and rail_net == "vss" else 0.455)
        sheet.box(implant, left, bottom, right, rail_y + 0.58 + top + 0.125)
        if in_island:
            sheet.box("nwell", x - 0.18, island - 0.18, x + length + 0.18, island_top + 0.18)
        last = [n for n in nodes if n is not None]
        spans.append((x + last[-1], y1, y2))
        extents.append((x, x + length, element.kind))
        x += length + 0.27
    return pins, pad, extents


def stub(sheet, x, y, track, top):
    """Met1 from a pin up to top, with the via at its track."""
    sheet.square("mcon", x, y, CUT)
    sheet.box("met1", x - 0.13, y - 0.145, x + 0.13, top + 0.16)
    sheet.square("via", x, track, 0.15)
    sheet.box("met2", x - 0.16, track - 0.13, x + 0.16, track + 0.13)


def track_stop(sheet, x, y):
    """Via2 from a met2 track to a met3 strap."""
    sheet.square("via2", x, y, 0.20)
    sheet.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    sheet.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def channel(sheet, pins, pad, order, left, right):
    """Met2 tracks above a row: the given order first, then the row's own nets packed
    left to right. A pair in the order shares one level, each net on its own side of the
    row. Returns the track of each net and its x span."""
    levels, paired = {}, set()
    for number, entry in enumerate(order):
        if isinstance(entry, tuple):
            paired.update(entry)
        for net in entry if isinstance(entry, tuple) else (entry,):
            levels.setdefault(net, pad + 0.55 + number * TRACK_PITCH)
    spans = {}
    for x, _, net in pins:
        spans.setdefault(net, []).append(x)
    local = sorted((min(xs), max(xs), net) for net, xs in spans.items() if net not in levels)
    ends = []
    for low, high, net in local:
        for number, end in enumerate(ends):
            if low - end > 0.5:
                ends[number] = high
                break
        else:
            number = len(ends)
            ends.append(high)
        levels[net] = pad + 0.55 + (len(order) + number) * TRACK_PITCH

    # Bring every pin up to its track
    # The lower of two twins runs on to the highest shield below its twin, so that both
    # twins' stubs have nearly the same length and neither ends under the other's track.
    shields = [pad + 0.55 + number * TRACK_PITCH for number, net in enumerate(order) if net == "vss"]
    for x, y, net in pins:
        top = levels[net]
        partner = levels.get(twin(net) or "", 0.0)
        if net in MATCHED and partner > top + 0.01:
            top = max(level for level in shields if level < partner - 0.01)
        stub(sheet, x, y, levels[net], top)

    # Draw the tracks, full width for the supplies
    extent = {}
    for net, level in levels.items():
        xs = spans.get(net, []) + ([] if net in paired else spans.get(twin(net) or "", []))
        if net in ("vdd", "vss") or not xs:
            xs = [left, right]
        extent[net] = [min(xs) - 0.16, max(xs) + 0.16]
    for number, net in enumerate(order):
        if net == "vss" and levels[net] != pad + 0.55 + number * TRACK_PITCH:
            level = pad + 0.55 + number * TRACK_PITCH
            sheet.box("met2", left, level - 0.13, right, level + 0.13)
            extent.setdefault("vss_shields", []).append(level)
    return levels, extent, grid(max(levels.values()) + 0.4)


def draw_slopes(sheet, base, detector, middle):
    """Finger rows, caps and logic, each row on its own rail with its channel above."""
    # Channel orders: each slope input runs between vss shields, and each control's bias
    # and cascode lines keep a shield between them and anything of the other control, so
    # that the early ramp's start reaches the late control through nothing but its own line.
    fingers_order = ["vss", "sb", "vss", "sa", "vss", "cascode_a", "line_a", "vss", "ina", "vss", "inb", "vss",
                     "line_b", "cascode_b", "vss"]
    # The logic rows are mirror images, so each net of a shares a level with its twin, and
    # every stub of one control has the length and neighbours of its twin's.
    logic_order = [("join_a", "join_b"), ("apart_a", "apart_b"), ("out_n_a", "out_n_b"), "vss",
                   ("line_a", "line_b"), ("cascode_a", "cascode_b"), "vss", "iref", "icas", "pg", "vss",
                   ("ina", "inb"), "vss"]
    rows = [
        ("vss", finger_row(range(4), "vdd", True), fingers_order + ["out_n_a", "vss", "out_n_b", "vdd"]),
        ("vss", finger_row(range(4, FINGERS), "wide_n", False), fingers_order + ["wide_n", "vdd"]),
        ("vss", cap_row(), [("line_a", "line_b"), "vss", "iref"]),
        ("vss", logic_n("a") + mirror_n() + logic_n("b"), ["vss"] + logic_order + ["ibias", "vdd"]),
        ("vdd", logic_p("a") + mirror_p() + logic_p("b"), ["vdd"] + logic_order),
    ]

    def nets(elements):
        return {net for element in elements for net in element.nodes + [gate for gate, _ in element.gates]}

    # Find the nets that leave each row, and centre every row over the interpolator
    leaving, widths, scratch = [], [], db.Layout()
    for number, (rail_net, elements, _) in enumerate(rows):
        leaving.append(set().union(*(nets(other) for n, (_, other, _) in enumerate(rows) if n != number)))
        _, _, extents = draw_row(Sheet(scratch, scratch.create_cell(f"row{number}")), elements, 0, 0, rail_net,
                                 leaving[-1])
        widths.append(extents[-1][1])
    width = max(widths)
    low, high = grid(middle - width / 2 - 0.6), grid(middle + width / 2 + 0.6)

    rail_y, tracks, rails = base, [], []
    for number, (rail_net, elements, order) in enumerate(rows):
        start = grid(middle - widths[number] / 2)
        pins, pad, extents = draw_row(sheet, elements, start, rail_y, rail_net, leaving[number])
        levels, extent, next_rail = channel(sheet, pins, pad, order, low, high)
        tracks.append((levels, extent))
        rails.append((rail_net, rail_y))

        # Rail under the row, kept off the detector's own tap
        kind = "p" if rail_net == "vss" else "n"
        pieces = [(low, detector[0]), (detector[1], high)] if number == 0 else [(low, high)]
        for x1, x2 in pieces:
            rail(sheet, kind, x1, x2, rail_y, 0.25)
        sheet.box("met1", low, rail_y, high, rail_y + 0.41)
        sheet.box("npc", start - 0.2, pad - 0.185, extents[-1][1] + 0.2, pad + 0.185)
        if rail_net == "vdd":
            tops = max(element.width for element in elements)
            sheet.box("nwell", low, rail_y - 0.18, high, rail_y + 0.88 + tops + 0.18)
        rail_y = next_rail

    # Join each net's tracks in different rows by a met1 column at the side
    shared = {}
    for levels, _ in tracks:
        for net in levels:
            if net not in ("vdd", "vss", "sa", "sb"):
                shared[net] = shared.get(net, 0) + 1
    joined = {net for net, count in shared.items() if count > 1}

    # Columns from the rows outwards, a on the left and b on the right. Each slope input
    # runs between vss columns, and the shared mirror nets stay on the left behind a vss
    # column, away from both inputs.
    left_nets = [net for net in SIDE_COLUMNS if net == "vss" or net in joined]
    right_nets = [twin(net) or net for net in left_nets if net == "vss" or twin(net) in joined]
    placed = set(left_nets) | set(right_nets)
    if joined - placed:
        raise ValueError(f"no side column for {sorted(joined - placed)}")
    columns = [(net, low - 0.6 - n * COLUMN_PITCH) for n, net in enumerate(left_nets)]
    columns += [(net, high + 0.6 + n * COLUMN_PITCH) for n, net in enumerate(right_nets)]
    for net, x in columns:
        levels = [levels[net] for levels, _ in tracks if net in levels]
        for rows_levels, extent in tracks:
            if net in rows_levels:
                level = rows_levels[net]
                sheet.square("via", x, level, 0.15)
                sheet.box("met2", x - 0.16, level - 0.13, x + 0.16, level + 0.13)
                extent[net] = [min(extent[net][0], x - 0.16), max(extent[net][1], x + 0.16)]
        sheet.box("met1", x - 0.13, min(levels) - 0.16, x + 0.13, max(levels) + 0.16)

    # Supplies on met3 straps beside the middle
    # The vss strap lands where the interpolator's own does, and the vdd strap keeps
    # clear of the summing riser.
    vss_x, vdd_x = grid(middle + 0.8), grid(middle - 1.6)
    top = rail_y
    for rail_net, y in rails:
        via2_stack(sheet, vss_x if rail_net == "vss" else vdd_x, y + 0.205)
    for levels, extent in tracks:
        for net, x in (("vss", vss_x), ("vdd", vdd_x)):
            if net in levels:
                track_stop(sheet, x, levels[net])
        for level in extent.get("vss_shields", []):
            track_stop(sheet, vss_x, level)

    # Draw the tracks
    for levels, extent in tracks:
        for net, level in levels.items():
            x1, x2 = extent[net]
            sheet.box("met2", x1, level - 0.13, x2, level + 0.13)

    # Label the ports on their tracks
    for net in ("ina", "inb", "wide_n", "ibias"):
        levels, extent = next((levels, extent) for levels, extent in tracks if net in levels)
        sheet.label("met2", net, extent[net][0] + 0.2, levels[net])
    return {"vss_x": vss_x, "vdd_x": vdd_x, "top": top, "tracks": tracks, "left": min(x for _, x in columns) - 0.3}


def draw_core(layout, interp, outstage):
    core = layout.create_cell("sumskew_core")
    core.insert(db.DCellInstArray(interp.cell_index(), db.DTrans(0, 0)))
    sheet = Sheet(layout, core)
    middle = (PAIRS + 1) * CELL_PITCH
    slopes = draw_slopes(sheet, outstage["base"], outstage["detector"], middle)
    tracks = slopes["tracks"]

    # Drop both slope outputs to the interpolator on met3 columns
    # The sb column runs on down to its met3 track under the row's nfets.
    for net, x, level in (("sa", middle - SB_COLUMN, TRACK_SA), ("sb", middle + SB_COLUMN, TRACK_SB)):
        highest = max(levels[net] for levels, _ in tracks if net in levels)
        for levels, extent in tracks:
            if net in levels:
                track_stop(sheet, x, levels[net])
        if net == "sa":
            track_stop(sheet, x, level)
        sheet.box("met3", x - 0.165, level, x + 0.165, highest)

    # Run the supply straps down to the interpolator rails
    via2_stack(sheet, slopes["vdd_x"], CELL_HEIGHT - 0.205)
    for x, bottom in ((slopes["vss_x"], STRAP_VIA - 0.165), (slopes["vdd_x"], CELL_HEIGHT - 0.37)):
        sheet.box("met3", x - 0.165, bottom, x + 0.165, slopes["top"])

    # Repeat the interpolator's port labels in the top cell
    for layer in ("met1", "met2"):
        index = layout.layer(*LABELS[layer])
        for shape in interp.shapes(index).each():
            if shape.is_text() and shape.text_string not in ("sa", "sb"):
                core.shapes(index).insert(shape.text)

    # Port that no device uses
    x = slopes["left"]
    sheet.box("met2", x - 0.15, 0.5, x + 0.15, 0.8)
    sheet.label("met2", "wide", x, 0.65)
    return core


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: core.py OUT.gds")

    # Draw the cells bottom up
    layout = db.Layout()
    layout.dbu = 0.001
    picell = layout.create_cell("picell")
    ports = draw_picell(Sheet(layout, picell))
    interp, outstage = draw_interp(layout, picell, ports)
    core = draw_core(layout, interp, outstage)

    # Write the top cell with its subcells
    path = Path(sys.argv[1])
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(core.cell_index())
    layout.write(str(path), options)
    box = core.dbbox()
    print(f"wrote {path}: sumskew_core {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
