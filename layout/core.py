"""Sumskew core layout"""

import argparse
import os
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SOURCES = {"slope": ROOT / "circuit/slope.spice", "mirror": ROOT / "circuit/mirror.spice"}


class Unsupported(Exception):
    """A schematic that this drawing does not cover yet."""

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "boundary": (235, 4),
    "polyres": (66, 13), "rpm": (86, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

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
TRACK_SB = 4.36
TRACK_SUM = 5.40
SUM_WIDTH = 0.14
SHIELDS = (3.10, 3.94, 4.78)
TRACK_WIDTH = 0.26
PAIRS = 16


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

    # Bring the input up to its track
    in_x = centre[0] + 0.12
    sheet.square("mcon", in_x, upper_pad, CUT)
    sheet.box("met1", in_x - 0.13, upper_pad - 0.145, in_x + 0.13, TRACK_SB + 0.16)
    sheet.label("met1", "in", in_x, TRACK_SA)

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
    return {"in": in_x, "sum": drain, "en": centre[2], "en_n": enable_n_x,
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

    # Run the tracks over the pfets, the inputs between shields
    # The shields keep both inputs off the summing node and give a and b the same
    # neighbours. They are tied high on the dummies. The summing track is narrow and
    # well clear of its shield, because its load sets the interpolator's linearity.
    middle = width / 2
    for y in (TRACK_SA, TRACK_SB):
        sheet.box("met2", CELL_PITCH, y - TRACK_WIDTH / 2, width - CELL_PITCH, y + TRACK_WIDTH / 2)
    sheet.box("met2", CELL_PITCH, TRACK_SUM - SUM_WIDTH / 2, width - CELL_PITCH, TRACK_SUM + SUM_WIDTH / 2)
    for y in SHIELDS:
        sheet.box("met2", 0, y - TRACK_WIDTH / 2, width, y + TRACK_WIDTH / 2)
    sheet.label("met2", "sa", CELL_PITCH + 0.3, TRACK_SA)
    sheet.label("met2", "sb", CELL_PITCH + 0.3, TRACK_SB)

    # Place the cells, a and b in turn
    for pair in range(PAIRS):
        for side, track in ((0, TRACK_SA), (1, TRACK_SB)):
            cell = sheet.moved((2 * pair + 1 + side) * CELL_PITCH, 0)
            via_pad(cell, ports["in"], track, along=True)
            via_pad(cell, ports["sum"], TRACK_SUM, along=True)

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
        cell.box("met1", ports["in"] - 0.16, TRACK_SB, ports["in"] + 0.16, pfet_top + 0.4)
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

    # Join the two vss rails on met3
    strap = middle + 0.8
    via2_stack(sheet, strap, 0.205)
    via2_stack(sheet, strap, CELL_HEIGHT + taps["rail"])
    sheet.box("met3", strap - 0.165, 0.04, strap + 0.165, CELL_HEIGHT + taps["rail"] + 0.165)

    sheet.label("met1", "vdd", 0.3, CELL_HEIGHT - 0.2)
    sheet.label("met1", "vss", 0.3, 0.2)
    return interp, {"base": CELL_HEIGHT + taps["rail"] - 0.205,
                    "detector": (riser - 0.245 - 0.30, riser - 0.245 + 5.00)}


def draw_core(layout, interp, outstage):
    core = layout.create_cell("sumskew_core")
    core.insert(db.DCellInstArray(interp.cell_index(), db.DTrans(0, 0)))
    sheet = Sheet(layout, core)
    slopes = draw_slopes(sheet, outstage["base"], outstage["detector"])

    # Feed vdd from the pfet rail down to the cell row
    x = slopes["vdd_x"]
    via2_stack(sheet, x, CELL_HEIGHT - 0.205)
    sheet.box("met3", x - 0.165, CELL_HEIGHT - 0.37, x + 0.165, slopes["vdd_top"] + 0.165)

    # Repeat the interpolator's port labels in the top cell
    for layer in ("met1", "met2"):
        index = layout.layer(*LABELS[layer])
        for shape in interp.shapes(index).each():
            if shape.is_text() and shape.text_string not in ("sa", "sb"):
                core.shapes(index).insert(shape.text)

    # Port that no device uses
    sheet.box("met2", 0.35, outstage["base"] + 1.85, 0.65, outstage["base"] + 2.15)
    sheet.label("met2", "wide", 0.5, outstage["base"] + 2.0)
    return core


# Slope controls above the output stage

STUB = 0.40
PAD_GAP = 0.40
TRACK_PITCH = 0.42
Device = namedtuple("Device", "name kind drain gate source width length")
Element = namedtuple("Element", "kind width nodes gates")


def read_devices(path, subckt, prefix="", nets=None):
    """MOSFETs of a subcircuit, flattened, in file order; names are paths like finger0/Mc."""
    blocks, current = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = blocks.setdefault(words[1], {"ports": words[2:], "lines": []})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)

    def expand(name, prefix, mapping):
        found = []
        for words in blocks[name]["lines"]:
            if not words[0].upper().startswith("X"):
                continue
            instance = words[0][1:]
            params = dict(word.split("=") for word in words if "=" in word)
            terminals = [word for word in words[1:] if "=" not in word]
            model = terminals.pop()

            def outer(net):
                return mapping.get(net, prefix + net)

            if model in blocks:
                inner = dict(zip(blocks[model]["ports"], [outer(net) for net in terminals]))
                found += expand(model, f"{prefix}{instance}/", inner)
            elif "fet" in model:
                kind = "p" if "pfet" in model else "n"
                drain, gate, source = (outer(net) for net in terminals[:3])
                found.append(Device(prefix + instance, kind, drain, gate, source,
                                    float(params["w"]), float(params["l"])))
            elif "res_high_po_0p69" in model and float(params["l"]) <= 10:
                ends = [outer(net) for net in terminals[:2]]
                found.append(Device(prefix + instance, "r", ends[0], None, ends[1], 0.69, float(params["l"])))
            else:
                raise Unsupported(f"{prefix}{instance} ({model}, l={params.get('l')}) is not drawn;"
                                  " only res_high_po_0p69 up to 10 um long is")
        return found

    ports = blocks[subckt]["ports"]
    return expand(subckt, prefix, dict(zip(ports, nets or ports)))


def single(device, flip=False):
    nodes = [device.drain, device.source]
    return Element(device.kind, device.width, nodes[::-1] if flip else nodes, [(device.gate, device.length)])


def dummy(element):
    rail_net = "vss" if element.kind == "n" else "vdd"
    if element.kind == "ntap":
        return element
    return Element(element.kind, element.width, [rail_net] * len(element.nodes),
                   [(rail_net, length) for _, length in element.gates])


def slope_parts(side):
    """Fingers, their gate dummies, pfets and line capacitors of one slope control.

    A finger pfet on an inner node of the chain stands in an island beside that node, and
    the node becomes a local net."""
    nets = ["in" + side, "iref_" + side, "icas_" + side, "wide_n", "s" + side, "vdd", "vss"]
    devices = read_devices(SOURCES["slope"], "slope", f"slope_{side}/", nets)
    fingers, dummies, islands = {}, {}, {}
    for device in devices:
        if "/finger" in device.name:
            name = device.name.rsplit("/", 1)[0]
            if device.drain == device.source:
                dummies.setdefault(name, []).append(single(device))
            elif device.kind == "p":
                islands.setdefault(name, []).append(device)
            else:
                fingers.setdefault(name, []).append(single(device))
    local = set()
    for name, chain in fingers.items():
        linked = all(one.nodes[1] == other.nodes[0] for one, other in zip(chain, chain[1:]))
        if not linked:
            raise Unsupported(f"{name} is not a chain of nfets from the output to vss")
        for pfet in islands.get(name, []):
            inner = [n for n, element in enumerate(chain[:-1]) if element.nodes[1] == pfet.drain]
            if not inner or pfet.source != "vdd":
                raise Unsupported(f"{name}: a pfet that is not on an inner node of the chain")
            where = inner[0] + 1
            chain[where:where] = [Element("pi", pfet.width, [pfet.drain, pfet.source], [(pfet.gate, pfet.length)]),
                                  Element("ntap", 1.5, ["vdd"], [])]
            local.add(pfet.drain)
    pfets = [single(device) for device in devices if device.kind == "p" and "/finger" not in device.name]
    capacitors = [single(device) for device in devices
                  if "/finger" not in device.name and device.kind == "n"]
    return list(fingers.values()), list(dummies.values()), pfets, capacitors, local


def mirror_parts():
    """Mirror pfets, nfets and resistors, matched groups between dummies."""
    nets = ["ibias", "iref_a", "icas_a", "iref_b", "icas_b", "vdd", "vss"]
    devices = {device.name: device for device in read_devices(SOURCES["mirror"], "mirror", "mirror/", nets)}

    pfets, nfets, used = [], [], set()

    # Interdigitate the pfet mirror around its diode
    order = [devices.get("mirror/" + name) for name in ("Mpa", "Mpca", "Mp0", "Mpcb", "Mpb")]
    if all(order):
        pfets = [dummy(single(order[0]))] + [single(device, flip=n % 2 == 1) for n, device in enumerate(order)]
        pfets += [dummy(single(order[-1]))]
        used = {device.name for device in order}

    # Split the pin diode in two around its quarter copy
    diode, copy = devices.get("mirror/Mn0"), devices.get("mirror/Mn1")
    if diode and copy and diode.width / 2 >= 0.42:
        half = Element("n", diode.width / 2, [diode.drain, diode.source], [(diode.gate, diode.length)])
        nfets.append([dummy(half), half, single(copy, flip=True),
                      Element("n", half.width, half.nodes[::-1], half.gates), dummy(half)])
        used |= {diode.name, copy.name}

    # Put the reference units side by side between dummy chains
    units = {}
    for name, device in devices.items():
        if "/unit" in name:
            units.setdefault(name.rsplit("/", 1)[0], []).append(single(device))
            used.add(name)
    chains = list(units.values())
    if chains:
        nfets.append([dummy(element) for element in chains[0]] + [e for chain in chains for e in chain]
                     + [dummy(element) for element in chains[-1]])

    # Take the rest one by one
    resistors = []
    for name, device in devices.items():
        if name in used:
            continue
        if device.kind == "p":
            pfets.append(single(device))
        elif device.kind == "n":
            nfets.append([single(device)])
        else:
            resistors.append(Element("r", device.width, [device.drain, device.source], [(None, device.length)]))
    return pfets, nfets, resistors


def draw_resistor(sheet, x, y, length):
    """High-resistance poly resistor along x, heads of 2.1 um; returns the head centres."""
    total = 4.2 + length
    sheet.box("poly", x, y, x + total, y + 0.69)
    sheet.box("polyres", x + 2.1, y, x + 2.1 + length, y + 0.69)
    sheet.box("rpm", x - 0.2, y - 0.29, x + total + 0.2, y + 0.98)
    sheet.box("psdm", x - 0.11, y - 0.11, x + total + 0.11, y + 0.8)
    sheet.box("npc", x - 0.095, y - 0.095, x + total + 0.095, y + 0.785)
    heads = []
    for start in (x + 0.08, x + 2.12 + length):
        sheet.box("licon", start, y + 0.25, start + 2.0, y + 0.44)
        sheet.box("li", start - 0.08, y, start + 2.08, y + 0.69)
        heads.append(start + 1.0)
    return heads, total


def layout_element(element, internal, bridged):
    """x offsets of the nodes and gates of an element, and its length."""
    count = len(element.gates)
    rail_net = {"n": "vss", "p": "vdd"}.get(element.kind)
    cursor, nodes, gates = 0.0, [], []
    for index, net in enumerate(element.nodes):
        inner = 0 < index < count
        if inner and net in internal:
            nodes.append(None)
            cursor += INNER
        else:
            stubbed = net != rail_net and net not in bridged
            parts = []
            for side in (index - 1, index):
                if not 0 <= side < count:
                    parts.append(0.06)
                elif stubbed:
                    parts.append(max(0.06, STUB - element.gates[side][1] / 2 - CUT / 2))
                else:
                    parts.append(0.10 if inner else 0.06)
            nodes.append(cursor + parts[0] + CUT / 2)
            cursor += parts[0] + CUT + parts[1]
        if index < count:
            gates.append(cursor)
            cursor += element.gates[index][1]
    return nodes, gates, cursor


def grid(value):
    return round(value / 0.005) * 0.005


def twin(net):
    """The b twin of an a net, and the other way round."""
    swaps = {"sa": "sb", "sb": "sa", "ina": "inb", "inb": "ina"}
    if net in swaps:
        return swaps[net]
    for a, b in (("_a", "_b"), ("_b", "_a")):
        if net.endswith(a):
            return net[:-2] + b
    for a, b in (("slope_a/", "slope_b/"), ("slope_b/", "slope_a/")):
        if net.startswith(a):
            return b + net[len(a):]
    return None


def tap_column(height):
    return Element("tap", height, [], [])


def draw_row(sheet, elements, x, rail_y, pad, internal, bridged, local=()):
    """Elements left to right from x on the rail at rail_y, pads at pad and the channel above.

    A pfet in an nfet row ("pi") stands in an n-well island with the n-tap column after it.
    Nodes of a local net are joined by one met1 strap low in the row.
    Returns the pins that need a track, as (x, y, net), and the x extent of each element."""
    pins, extents, straps = [], [], {}
    previous = None
    rail_li = rail_y + 0.07
    island = rail_y + 0.88
    island_top = island + max([element.width for element in elements if element.kind in ("pi", "ntap")] + [0.0])
    strap_y = island + 0.21
    for position, element in enumerate(elements):
        following = elements[position + 1] if position + 1 < len(elements) else None
        kinds = {previous[3], element.kind} if previous else set()
        if previous and {"p", "r"} & kinds and previous[3] != element.kind:
            x += 1.0
        if previous and previous[3] == "r" and element.kind == "r":
            x += 1.0
        if kinds & {"pi", "ntap"} and kinds & {"n", "tap"}:
            x += 0.35
        y1 = rail_y + 0.58 + (0.3 if element.kind in ("p", "pi", "ntap") else 0.0)
        y2 = y1 + element.width
        implant = "psdm" if element.kind in ("p", "pi", "tap") else "nsdm"
        if element.kind == "r":
            y1 = rail_y + 1.2
            heads, length = draw_resistor(sheet, x, y1, element.gates[0][1])
            for centre, net in zip(heads, element.nodes):
                pins.append((centre, y1 + 0.345, net))
            extents.append((x, x + length, "r"))
            previous = (x + length, None, y2, "r")
            x += length + 0.27
            continue
        if element.kind in ("tap", "ntap"):
            sheet.box("tap", x, y1, x + 0.31, y2)
            licons = diffusion_contact(sheet, x + 0.155, y1, y2, margin=0.12)
            length = 0.31
            if element.kind == "tap":
                sheet.box("li", x + 0.07, rail_li, x + 0.24, y1 + 0.2)
                sheet.box(implant, x - 0.135, rail_y + 0.2, x + 0.445, y1)
            else:
                pins.append((x + 0.155, licons[-1], "vdd"))
                if previous and previous[1] == "vdd" and previous[3] == "pi":
                    sheet.box("li", previous[0] - CUT / 2, y1 + 0.05, x + 0.24, min(previous[2], y2) - 0.05)
            nodes = [0.155]
        else:
            nodes, gates, length = layout_element(element, internal, bridged)
            sheet.box("diff", x, y1, x + length, y2)
            rail_net = {"n": "vss", "p": "vdd"}.get(element.kind)
            for index, (offset, net) in enumerate(zip(nodes, element.nodes)):
                if offset is None:
                    continue
                centre = x + offset
                licons = diffusion_contact(sheet, centre, y1, y2)
                beside_tap = (element.kind == "pi" and net == "vdd" and index == len(nodes) - 1
                              and following is not None and following.kind == "ntap")
                if net in local:
                    sheet.square("mcon", centre, strap_y, CUT)
                    straps.setdefault(net, []).append(centre)
                elif net == rail_net:
                    sheet.box("li", centre - CUT / 2, rail_li, centre + CUT / 2, y1 + 0.2)
                elif not beside_tap and net not in bridged:
                    pins.append((centre, licons[-1], net))
            for offset, (net, gate_length) in zip(gates, element.gates):
                sheet.box("poly", x + offset, y1 - 0.13, x + offset + gate_length, pad)
                poly_pad(sheet, x + offset + gate_length / 2, pad)
                pins.append((x + offset + gate_length / 2, pad, net))

            # Bridge a node shared with the element before
            if previous and element.nodes[0] == previous[1] and element.nodes[0] in bridged:
                sheet.box("li", previous[0] - CUT / 2, y1 + 0.05, x + nodes[0] + CUT / 2, min(previous[2], y2) - 0.05)
        if element.kind == "pi":
            sheet.box(implant, x - 0.485, rail_y + 0.3, x + length + 0.135, island_top + 0.125)
            sheet.box("nwell", x - 0.18, island - 0.18, x + length + 0.18, island_top + 0.18)
        elif element.kind == "ntap":
            sheet.box(implant, x - 0.135, island - 0.125, x + length + 0.485, island_top + 0.125)
            sheet.box("nwell", x - 0.18, island - 0.18, x + length + 0.18, island_top + 0.18)
        else:
            sheet.box(implant, x - 0.135, y1 - 0.125, x + length + 0.135, y2 + 0.125)
        previous = (x + nodes[-1], element.nodes[-1] if element.nodes else None, y2, element.kind) \
            if element.kind != "tap" else (x, None, y2, "tap")
        extents.append((x, x + length, element.kind))
        x += length + 0.27

    # Join each local net low in the row
    for net, xs in straps.items():
        sheet.box("met1", min(xs) - 0.145, strap_y - 0.115, max(xs) + 0.145, strap_y + 0.115)
    return pins, extents


def stub(sheet, x, y, track, top):
    """Met1 from a pin at x, y up to top, with the via at its track.

    A stub runs on past its own track to its twin's, so that the stubs of both cross the
    same tracks."""
    sheet.square("mcon", x, y, CUT)
    sheet.box("met1", x - 0.13, y - 0.145, x + 0.13, top + 0.16)
    sheet.square("via", x, track, 0.15)
    sheet.box("met2", x - 0.16, track - 0.13, x + 0.16, track + 0.13)


def strap_stop(sheet, x, y, from_met1=True):
    """Met3 strap landing on met1 (a rail) or on a met2 track."""
    if from_met1:
        via2_stack(sheet, x, y)
    else:
        sheet.square("via2", x, y, 0.20)
        sheet.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        sheet.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def draw_slopes(sheet, base, detector):
    """Both slope controls, fingers interleaved, above the output stage.

    base is the lower edge of the p-tap that the first row shares with the output stage,
    and detector the x span of that stage's own tap."""
    fingers_a, channels_a, pfets_a, caps_a, local_a = slope_parts("a")
    fingers_b, channels_b, pfets_b, caps_b, local_b = slope_parts("b")
    local = local_a | local_b
    mirror_pfets, mirror_nfets, resistors = mirror_parts()
    interleaved = [finger for pair in zip(fingers_a, fingers_b) for finger in pair]
    interleaved = [[dummy(element) for element in interleaved[0]]] + interleaved + [[dummy(element) for element in interleaved[-1]]]
    capacitors = [capacitor for pair in zip(caps_a, caps_b) for capacitor in pair]

    # A p-tap beside every finger and capacitor keeps each within the latch-up distance
    def with_taps(groups):
        height = max(element.width for group in groups for element in group)
        row = [tap_column(height)]
        for group in groups:
            row += group + [tap_column(height)]
        return row

    # Keep the fingers alone in the first row, so that the output tracks stay short
    channels = [group for pair in zip(channels_a, channels_b) for group in pair]
    rows = [with_taps(interleaved),
            pfets_a + pfets_b + mirror_pfets + with_taps([[capacitor] for capacitor in capacitors[:4]]),
            with_taps([[capacitor] for capacitor in capacitors[4:]] + mirror_nfets) + resistors,
            with_taps(channels) if channels else []]
    rows = [row for row in rows if any(element.kind != "tap" for element in row)]

    # Sort nets into internal, bridged and tracked
    uses = {}
    for row, elements in enumerate(rows):
        for number, element in enumerate(elements):
            for index, net in enumerate(element.nodes):
                uses.setdefault(net, []).append((row, number, index, len(element.nodes)))
            for net, _ in element.gates:
                if net:
                    uses.setdefault(net, []).append((row, number, -1, 0))
    internal = {net for net, places in uses.items()
                if len(places) == 1 and 0 < places[0][2] < places[0][3] - 1}
    bridged = set()
    for net, places in uses.items():
        if len(places) == 2 and net not in ("vdd", "vss") and net not in local:
            (row0, n0, i0, c0), (row1, n1, i1, _) = sorted(places)
            if row0 == row1 and n1 == n0 + 1 and i0 == c0 - 1 and i1 == 0:
                bridged.add(net)

    def tracked(elements):
        nets = set()
        for element in elements:
            rail_net = {"n": "vss", "p": "vdd", "pi": "vdd", "ntap": "vdd"}.get(element.kind)
            nets |= {net for net, _ in element.gates if net}
            nets |= {net for net in element.nodes if net != rail_net and net not in bridged and net not in local}
            if element.kind in ("pi", "ntap"):
                nets.add("vdd")
        return nets

    # Give each a net and its b twin the same neighbours, vss shields around both
    def order(nets):
        pairs = sorted({min(net, twin(net)) for net in nets if twin(net) in nets},
                       key=lambda net: (net not in ("sa", "sb"), net))
        entries, shields = [], 0
        for net in pairs:
            for member in (net, twin(net)):
                entries += [f"vss#{shields}", member]
                shields += 1
        if pairs:
            entries.append(f"vss#{shields}")
        return entries + sorted(nets - set(entries) - {twin(net) for net in pairs})

    channel_nets = [order(tracked(row)) for row in rows]
    channel_nets[0] = order(tracked(rows[0]) | {"sa", "sb", "vss"})
    shared = sorted({net for n, nets in enumerate(channel_nets) for net in nets
                     if any(net in other for m, other in enumerate(channel_nets) if m != n)
                     and not net.startswith("vss")} - {"vdd"})
    twins = sorted({min(net, twin(net)) for net in shared if twin(net) in shared})
    names = []
    for net in twins:
        names += [f"vss|{len(names)}", net, f"vss|{len(names) + 2}", twin(net)]
    names += [f"vss|{len(names)}"] * bool(twins)
    names += sorted(set(shared) - set(names))
    columns = {net: 4.3 + n * TRACK_PITCH for n, net in enumerate(names)}
    left = max(columns.values(), default=4.3) + 0.6
    start = left + 1.2

    # Rows bottom up, each on its own rail with its channel above
    rail_y = base
    tracks, spans, rails = {}, {}, []
    right = 0.0
    for number, row in enumerate(rows):
        top = max(element.width + (0.3 if element.kind in ("p", "pi", "ntap") else 0.0) for element in row)
        pad = grid(rail_y + 0.58 + top + PAD_GAP)
        pins, extents = draw_row(sheet, row, start, rail_y, pad, internal, bridged, local)
        right = max(right, extents[-1][1] + 0.6)

        # Rail segments under the n and p groups, a well over the p group
        groups = []
        for x1, x2, kind in extents:
            kind = "n" if kind in ("tap", "r", "pi", "ntap") else kind
            if groups and groups[-1][0] == kind:
                groups[-1][2] = x2
            else:
                groups.append([kind, x1, x2])
        for index, (kind, x1, x2) in enumerate(groups):
            low = left if index == 0 else grid((groups[index - 1][2] + x1) / 2 + 0.25)
            high = grid((x2 + groups[index + 1][1]) / 2 - 0.25) if index + 1 < len(groups) else None
            rails.append((number, kind, low, high, rail_y))
            if kind == "p":
                sheet.box("nwell", x1 - 0.18, rail_y - 0.18, x2 + 0.18, rail_y + 0.88 + top - 0.3 + 0.18)
        sheet.box("npc", start - 0.2, pad - 0.185, extents[-1][1] + 0.2, pad + 0.185)

        # Stack the channel tracks and bring every pin up
        y = pad + 0.55
        for net in channel_nets[number]:
            tracks[(number, net)] = y
            y += TRACK_PITCH
        for x, y_pin, net in pins:
            partner = tracks.get((number, twin(net)), 0.0)
            stub(sheet, x, y_pin, tracks[(number, net)], max(partner, tracks[(number, net)]))
            spans.setdefault((number, net), []).append(x)

        # Fill between landings on one track that come closer than the met2 spacing
        for net in channel_nets[number]:
            xs = sorted(x for x, _, other in pins if other == net)
            for one, other in zip(xs, xs[1:]):
                if other - one < 0.32 + 0.14:
                    level = tracks[(number, net)]
                    sheet.box("met2", one, level - 0.13, other, level + 0.13)
        rail_y = grid(y + 0.4)

    # Rails, the last open one running to the right edge
    for number, kind, low, high, y in rails:
        high = right if high is None else high
        pieces = [(low, detector[0]), (detector[1], high)] if number == 0 else [(low, high)]
        for x1, x2 in pieces:
            rail(sheet, "p" if kind == "n" else "n", x1, x2, y, 0.25)
        if kind == "p":
            sheet.box("nwell", low, y - 0.18, high, y + 0.66)
        sheet.box("met1", low, y, high, y + 0.41)

    # Join the channels of shared nets at the left, twins between vss shields
    reach_twins = [tracks[(n, net)] for net in columns for n in range(len(rows)) if (n, net) in tracks]
    for net, x in columns.items():
        if net.startswith("vss|"):
            level = tracks[(0, "vss")]
            sheet.square("via", x, level, 0.15)
            sheet.box("met2", x - 0.16, level - 0.13, x + 0.16, level + 0.13)
            spans[(0, "vss")].append(x)
            sheet.box("met1", x - 0.13, min(reach_twins + [level]) - 0.16, x + 0.13, max(reach_twins + [level]) + 0.16)
            continue
        levels = [tracks[(n, net)] for n in range(len(rows)) if (n, net) in tracks]
        for n in range(len(rows)):
            if (n, net) in tracks:
                spans[(n, net)].append(x)
                sheet.square("via", x, tracks[(n, net)], 0.15)
                sheet.box("met2", x - 0.16, tracks[(n, net)] - 0.13, x + 0.16, tracks[(n, net)] + 0.13)
        sheet.box("met1", x - 0.13, min(levels) - 0.16, x + 0.13, max(levels) + 0.16)

    # Supplies on met3: vss at the right end, vdd through the pfet rail segment
    vss_x = right - 0.4
    vdd_x = None
    for number, kind, low, high, y in rails:
        if kind == "n":
            strap_stop(sheet, vss_x, y + 0.205)
        elif vdd_x is None:
            vdd_x = low + 0.3
            strap_stop(sheet, vdd_x, y + 0.205)
            vdd_top = y + 0.205
    reach = {"vss": max(y for _, _, _, _, y in rails) + 0.205, "vdd": vdd_top}
    drops = {"sa": (2.65, TRACK_SA), "sb": (3.6, TRACK_SB)}
    for net in drops:
        spans[(0, net)] += [x for x, _ in drops.values()]
    extent = {}
    for (number, net), xs in spans.items():
        low, high = extent.get(number, (min(xs), max(xs)))
        extent[number] = (min(low, min(xs)), max(high, max(xs)))
    for (number, net), y in tracks.items():
        if net.startswith("vss#"):
            spans[(number, net)] = list(extent[number])
    for (number, net), xs in list(spans.items()):
        partner = spans.get((number, twin(net)))
        if partner:
            spans[(number, net)] = [min(xs + partner), max(xs + partner)]
    for (number, net), xs in spans.items():
        supply = net.split("#")[0]
        if supply in ("vdd", "vss"):
            x = vdd_x if supply == "vdd" else vss_x
            xs.append(x)
            strap_stop(sheet, x, tracks[(number, net)], from_met1=False)
            reach[supply] = max(reach[supply], tracks[(number, net)])
    sheet.box("met3", vss_x - 0.165, base + 0.04, vss_x + 0.165, reach["vss"] + 0.165)
    vdd_top = reach["vdd"]

    # Drop the outputs to the interpolator tracks on met3
    for net, (x, y) in drops.items():
        strap_stop(sheet, x, tracks[(0, net)], from_met1=False)
        strap_stop(sheet, x, y, from_met1=False)
        sheet.box("met3", x - 0.165, y, x + 0.165, tracks[(0, net)])

    for (number, net), xs in spans.items():
        y = tracks[(number, net)]
        sheet.box("met2", min(xs) - 0.16, y - 0.07, max(xs) + 0.16, y + 0.07)
    for net in ("ina", "inb", "wide_n", "ibias"):
        number = min(n for n in range(len(rows)) if (n, net) in tracks)
        sheet.label("met2", net, min(spans[(number, net)]) + 0.1, tracks[(number, net)])
    return {"vdd_x": vdd_x, "vdd_top": vdd_top, "right": right}


def picture(gds, top, path, width=1000, height=720):
    """Save a view of the layout with the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.cellview(index).cell = view.cellview(index).layout().cell(top)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(kit))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout", help="folder for the GDS files")
    parser.add_argument("--png", help="also save a picture of the top cell here")
    parser.add_argument("--slope", default=SOURCES["slope"], help="slope control schematic to draw")
    parser.add_argument("--mirror", default=SOURCES["mirror"], help="mirror schematic to draw")
    arguments = parser.parse_args()
    SOURCES.update(slope=Path(arguments.slope), mirror=Path(arguments.mirror))

    # Draw the cells bottom up
    layout = db.Layout()
    layout.dbu = 0.001
    picell = layout.create_cell("picell")
    ports = draw_picell(Sheet(layout, picell))
    interp, outstage = draw_interp(layout, picell, ports)
    cells, status = [picell, interp], 0
    try:
        cells.append(draw_core(layout, interp, outstage))
    except Unsupported as problem:
        print(f"sumskew_core not drawn: {problem}")
        status = 1

    # Write each cell with its subcells
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        path = folder / f"{cell.name}.gds"
        options = db.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        layout.write(str(path), options)
        print(f"wrote {path}")

    if arguments.png:
        top = cells[-1].name
        picture(folder / f"{top}.gds", top, arguments.png)
        print(f"wrote {arguments.png}")
    return status


if __name__ == "__main__":
    sys.exit(main())
