"""Drawing primitives shared by the block scripts: the kit's layer numbers, a cell with rectangle,
contact, via and pin helpers, and one contacted active strip. Placement and wiring stay in each block's script."""

import math
from pathlib import Path

import gdstk

GRID = 0.005

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
BOUNDARY = (189, 4)

PIN_LAYERS = {
    METAL1: (METAL1_PIN, METAL1_TEXT),
    METAL2: (METAL2_PIN, METAL2_TEXT),
    METAL3: (METAL3_PIN, METAL3_TEXT),
    METAL4: (METAL4_PIN, METAL4_TEXT),
}

def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    """A gdstk cell with rectangle, contact and via helpers."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, side):
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def contact(self, x, y):
        self.square(CONT, x, y, 0.16)

    def via1(self, x, y, wide_x=True):
        """Via1 with its Metal1 and Metal2 landings, long along x or along y."""
        self.square(VIA1, x, y, 0.19)
        # 0.32 tall along x, so that a landing that is a gate's only Metal1 meets the 0.09 um2 minimum area
        metal1 = (0.145, 0.16) if wide_x else (0.105, 0.145)
        metal2 = (0.145, 0.1) if wide_x else (0.1, 0.145)
        for layer, (half_x, half_y) in ((METAL1, metal1), (METAL2, metal2)):
            self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.19)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.19)

    def poly_contact(self, x, y):
        self.square(POLY, x, y, 0.30)
        self.contact(x, y)

    def label(self, layer, text, x, y, half=0.1):
        pin, text_layer = PIN_LAYERS[layer]
        self.rect(pin, x - half, y - half, x + half, y + half)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=text_layer[0], texttype=text_layer[1]))


def contact_rows(y0, y1):
    """Centers of a column of contacts inside an active strip from y0 to y1."""
    count = max(1, math.floor((y1 - y0 - 0.14 + 0.18) / 0.34))
    if count == 1:
        return [(y0 + y1) / 2]
    pitch = (y1 - y0 - 0.14 - 0.16) / (count - 1)
    return [y0 + 0.15 + i * pitch for i in range(count)]


def strip(sheet, contacts, gates, y0, y1, length=0.13):
    """One active strip from y0 to y1, contacted at each x in contacts, with gates at each x in gates."""
    left = min(contacts + gates) - 0.15
    right = max(contacts + gates) + 0.15
    sheet.rect(ACTIV, left, y0, right, y1)
    rows = contact_rows(y0, y1)
    for x in contacts:
        for y in rows:
            sheet.contact(x, y)
    for x in gates:
        sheet.rect(POLY, x - length / 2, y0 - 0.18, x + length / 2, y1 + 0.18)
    return rows


def write(top, out):
    """Writes a top cell and its subcells to a GDS file, in um on a 1 nm grid."""
    library = gdstk.Library(top.name, unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    return out
