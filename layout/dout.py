#!/usr/bin/env python3
"""Draws the data out slice (word column select, strobe flip-flop and output driver) for IHP SG13G2."""

import argparse

from sheet import (
    ACTIV,
    POLY,
    CONT,
    METAL1,
    METAL2,
    PSD,
    VIA1,
    METAL3,
    NWELL,
    BOUNDARY,
    Sheet,
    contact_rows,
    write,
)

WIDTH = 10.0

# Each tier is one row of gate columns shared by its NMOS and PMOS rows, with a routing channel between
# them. Contact and gate slots alternate at 0.365, which leaves room for a Metal1 strap beside every via.
PITCH = 0.365
FIRST = 0.55

# lower tier: slave, its feedback and the output driver
N_BASE = 0.88
P_BASE = 3.24
MIDDLE = 4.12
# upper tier: select and strobe inverters, clocked master and its hold inverter
UPPER_P_BASE = 5.40
UPPER_N_BASE = 8.24
INNER_VSS = 9.32
# the inner VSS rail's Metal1 lies 0.04 um below its taps, so that this 0.4 um rail is 0.22 um from the top VDD
# rail (M1.e, beside a line wider than 0.3 um over a run of more than 1.0 um), while the taps' pSD stays 0.30 um
# from the NFET gates below it (pSD.j)
INNER_VSS_RAIL = 9.28
HEIGHT = 9.90
WELL = (2.90, 5.80)

# Rows list contact slots (net, or "" for bare diffusion) and gate slots ((gate, width), ("", width) for
# bare diffusion, or None for a gap). The lower tier's XSFP2 takes STROBE from a second track above stn.
LOWER = {
    "P": ["m", ("stn", 0.15), "", ("mb", 0.15), "VDD", ("mb", 0.4), "", ("stn", 0.4), "s",
          ("STROBE_high", 0.15), "", ("sb", 0.15), "VDD", ("sb", 0.4), "DOUT", ("sb", 0.4), "VDD",
          ("sb", 0.4), "DOUT", None, "VDD", ("s", 0.3), "sb"],
    "N": ["m", ("STROBE", 0.15), "", ("mb", 0.15), "VSS", ("mb", 0.4), "", ("STROBE", 0.4), "s",
          ("stn", 0.15), "", ("sb", 0.15), "VSS", ("sb", 0.2), "DOUT", ("sb", 0.2), "VSS",
          ("sb", 0.2), "DOUT", None, "VSS", ("s", 0.15), "sb"],
}
UPPER = {
    "P": ["stn", ("STROBE", 0.4), "VDD", ("m", 0.4), "mb", None, "VDD", ("STROBE", 0.8), "mp", None,
          "ma", ("selb", 0.8), "mp", ("SO0", 0.8), "ma", ("SO1", 0.8), "m", ("SEL", 0.8), "ma", None,
          "selb", ("SEL", 0.3), "VDD"],
    "N": ["stn", ("STROBE", 0.3), "VSS", ("m", 0.3), "mb", None, "VSS", ("stn", 0.6), "mn", ("", 0.6),
          "", ("selb", 0.6), "", ("SO0", 0.6), "m", ("SO1", 0.6), "", ("SEL", 0.6), "mn", None,
          "selb", ("SEL", 0.15), "VSS"],
}

# channel track of each net, 0.48 apart so that a split gate's two contacts clear each other
LOWER_TRACKS = {"STROBE_high": 3.02, "stn": 2.54, "mb": 2.06, "s": 2.06, "m": 1.58, "sb": 1.58,
                "STROBE": 1.10, "DOUT": 1.10}
UPPER_TRACKS = {"SO0": 8.02, "SO1": 8.02, "SEL": 8.02, "mn": 7.54, "mb": 7.54, "m": 7.06,
                "stn": 6.58, "selb": 6.58, "STROBE": 6.10, "ma": 6.10, "mp": 5.62}

# Metal3 risers between the tiers, and the pins
RISERS = {"m": 1.30, "stn": 1.75, "mb": 2.20, "STROBE": 2.65}
SO_PINS = {"SO0": (0.9, 9.05), "SO1": (1.7, 9.55)}
DOUT_X = 5.0
SEL_VIA = 7.5


def slot_x(index):
    return FIRST + PITCH * index


class Tier:
    """One tier: its two rows, the straps into its channel and the Metal2 tracks there."""

    def __init__(self, sheet, rows, tracks, bases, rails):
        self.sheet = sheet
        self.rows = rows
        self.tracks = tracks
        self.bases = bases
        self.rails = rails
        self.points = {}
        self.vias = []

    def direction(self, side):
        other = "N" if side == "P" else "P"
        return 1 if self.bases[side] > self.bases[other] else -1

    def width(self, side, index):
        """Active height at a contact slot: the widest neighbour, at least a contact pad."""
        row = self.rows[side]
        widths = [0.3]
        for neighbour in (index - 1, index + 1):
            if 0 <= neighbour < len(row) and row[neighbour]:
                widths.append(row[neighbour][1])
        return max(widths)

    def span(self, side, width):
        base = self.bases[side]
        far = base + self.direction(side) * width
        return min(base, far), max(base, far)

    def via(self, net, x, y):
        self.sheet.square(VIA1, x, y, 0.19)
        self.sheet.rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.points.setdefault(net, []).append(x)
        self.vias.append((x, y))

    def draw_actives(self, side):
        rect = self.sheet.rect
        row = self.rows[side]
        for index in range(1, len(row), 2):
            if not row[index]:
                continue
            net, width = row[index]
            left, right = slot_x(index - 1), slot_x(index + 1)
            y0, y1 = self.span(side, width)
            if width >= 0.3:
                rect(ACTIV, left - 0.15, y0, right + 0.15, y1)
            else:
                rect(ACTIV, left, y0, right, y1)
                pad0, pad1 = self.span(side, 0.3)
                for contact in (index - 1, index + 1):
                    if row[contact]:
                        x = slot_x(contact)
                        rect(ACTIV, x - 0.15, pad0, x + 0.15, pad1)

    def draw_contacts(self, side):
        """Contacts of one row, strapped to the rail or into the channel."""
        row = self.rows[side]
        other = self.rows["N" if side == "P" else "P"]
        for index in range(0, len(row), 2):
            net = row[index]
            if not net:
                continue
            x = slot_x(index)
            y0, y1 = self.span(side, self.width(side, index))
            rows = contact_rows(y0, y1)
            for y in rows:
                self.sheet.contact(x, y)
            low, high = rows[0] - 0.13, rows[-1] + 0.13
            if net in self.rails:
                target = self.rails[net]
            else:
                # a net on both rows gets one via, and both straps meet on its track
                target = self.tracks[net]
                if not (other[index] == net and side == "N"):
                    self.via(net, x, target)
            self.sheet.rect(METAL1, x - 0.08, min(low, target), x + 0.08, max(high, target))

    def draw_gates(self):
        """Gate columns: one poly across the channel where both rows share the gate, else one per row."""
        rect = self.sheet.rect
        for index in range(1, len(self.rows["P"]), 2):
            x = slot_x(index)
            gates = {side: self.rows[side][index] for side in ("P", "N")}
            gates = {side: gate for side, gate in gates.items() if gate and gate[0]}
            if not gates:
                continue
            ends = []
            for side, (net, width) in gates.items():
                base = self.bases[side]
                ends.append(base + self.direction(side) * (width + 0.18))
            shared = len(gates) == 2 and gates["P"][0] == gates["N"][0]
            if shared:
                net = gates["P"][0]
                rect(POLY, x - 0.065, min(ends), x + 0.065, max(ends))
                self.poly_contact(net, x, self.tracks[net])
                continue
            levels = [self.tracks[gate[0]] for gate in gates.values()]
            sideways = 0
            if max(levels) - min(levels) < 0.5:
                sideways = -1 if self.free(index - 1) else 1
            for side, (net, width) in gates.items():
                base = self.bases[side]
                far = base + self.direction(side) * (width + 0.18)
                level = self.tracks[net]
                near = level + 0.15 if far < level else level - 0.15
                rect(POLY, x - 0.065, far, x + 0.065, near)
                self.poly_contact(net, x, level, sideways)

    def free(self, index):
        """A contact slot with no strap into the channel."""
        return all(self.rows[side][index] in ("", None) or self.rows[side][index] in self.rails
                   for side in ("P", "N"))

    def poly_contact(self, net, x, y, sideways=0):
        """Poly contact under a via; its landing grows to the Metal1 minimum area, along the track
        towards a free slot where the gate's two contacts sit on neighbouring tracks."""
        self.sheet.square(POLY, x, y, 0.30)
        self.sheet.square(CONT, x, y, 0.16)
        self.via(net, x, y)
        if sideways:
            grown = x + 0.215 * sideways
            self.sheet.rect(METAL1, min(x - 0.105 * sideways, grown), y - 0.145,
                            max(x - 0.105 * sideways, grown), y + 0.145)
        else:
            self.sheet.rect(METAL1, x - 0.105, y - 0.215, x + 0.105, y + 0.215)

    def draw_tracks(self, extra):
        for net, xs in self.points.items():
            if net in SO_PINS:
                continue
            xs = xs + extra.get(net, [])
            left, right = min(xs) - 0.145, max(xs) + 0.145
            if right - left < 0.72:
                right = left + 0.72
            y = self.tracks[net]
            self.sheet.rect(METAL2, left, y - 0.1, right, y + 0.1)

    def check(self):
        """No two vias of adjacent slots on one track: their Metal1 landings would be too close."""
        for x, y in self.vias:
            for other_x, other_y in self.vias:
                if other_y == y and 0 < abs(other_x - x) < 0.5:
                    raise ValueError(f"vias too close at ({x:.3f}, {y:.3f}) and ({other_x:.3f}, {other_y:.3f})")

    def draw(self, extra):
        for side in ("P", "N"):
            self.draw_actives(side)
            self.draw_contacts(side)
        self.draw_gates()
        self.draw_tracks(extra)
        self.check()


def rails(sheet):
    rect = sheet.rect
    for y, tie, rail_y in ((0, "p", 0), (MIDDLE, "n", MIDDLE), (INNER_VSS, "p", INNER_VSS_RAIL)):
        rect(METAL1, 0, rail_y - 0.2, WIDTH, rail_y + 0.2)
        inset = 0.2 if tie == "p" else 0.3
        rect(ACTIV, inset, y - 0.15, WIDTH - inset, y + 0.15)
        if tie == "p":
            rect(PSD, inset - 0.03, y - 0.18, WIDTH - inset + 0.03, y + 0.18)
        for index in range(19):
            sheet.contact(0.45 + 0.5 * index, y)
    rect(METAL1, 0, HEIGHT - 0.2, WIDTH, HEIGHT + 0.2)

    # wells and implant of both PMOS rows, which face each other across the middle rail
    rect(NWELL, 0, WELL[0], WIDTH, WELL[1])
    rect(PSD, 0, WELL[0], WIDTH, MIDDLE - 0.18)
    rect(PSD, 0, MIDDLE + 0.18, WIDTH, WELL[1])

    # the top VDD rail and the inner VSS rail join their twins on Metal2
    for x, y0, y1 in ((9.2, MIDDLE, HEIGHT), (9.7, 0, INNER_VSS)):
        rect(METAL2, x - 0.1, y0, x + 0.1, y1)
        sheet.via1(x, y0)
        sheet.via1(x, y1)


def dout():
    sheet = Sheet("dout")
    rect = sheet.rect
    rails(sheet)

    lower = Tier(sheet, LOWER, LOWER_TRACKS, {"N": N_BASE, "P": P_BASE}, {"VDD": MIDDLE, "VSS": 0})
    upper = Tier(sheet, UPPER, UPPER_TRACKS, {"P": UPPER_P_BASE, "N": UPPER_N_BASE},
                 {"VDD": MIDDLE, "VSS": INNER_VSS})
    risers = {net: [x] for net, x in RISERS.items()}
    lower.draw(risers | {"STROBE_high": risers["STROBE"], "DOUT": [DOUT_X]})
    upper.draw(risers | {"SEL": [SEL_VIA]})

    # risers on Metal3 between the tiers, the STROBE one also landing on its second lower track
    for net, x in RISERS.items():
        bottom = LOWER_TRACKS[net]
        top = UPPER_TRACKS[net]
        rect(METAL3, x - 0.1, bottom - 0.145, x + 0.1, top + 0.145)
        sheet.via2(x, bottom)
        sheet.via2(x, top)
    sheet.via2(RISERS["STROBE"], LOWER_TRACKS["STROBE_high"])

    # SEL and STROBE lines
    rect(METAL3, 0, UPPER_TRACKS["SEL"] - 0.1, WIDTH, UPPER_TRACKS["SEL"] + 0.1)
    sheet.via2(SEL_VIA, UPPER_TRACKS["SEL"])
    rect(METAL3, 0, LOWER_TRACKS["STROBE"] - 0.1, WIDTH, LOWER_TRACKS["STROBE"] + 0.1)

    # sense inputs from the top edge, each down to its gate on the top track
    for net, (x, y) in SO_PINS.items():
        gate = slot_x(UPPER["P"].index((net, 0.8)))
        rect(METAL2, x - 0.1, y - 0.1, x + 0.1, HEIGHT)
        rect(METAL2, x - 0.1, y - 0.1, gate + 0.1, y + 0.1)
        rect(METAL2, gate - 0.1, UPPER_TRACKS[net] - 0.145, gate + 0.1, y + 0.1)
        sheet.label(METAL2, net, x, HEIGHT - 0.1)

    # output down to the bottom edge
    dout_y = LOWER_TRACKS["DOUT"]
    rect(METAL2, DOUT_X - 0.1, 0, DOUT_X + 0.1, dout_y + 0.1)
    sheet.label(METAL2, "DOUT", DOUT_X, 0.1)

    sheet.label(METAL3, "SEL", 8.5, UPPER_TRACKS["SEL"])
    sheet.label(METAL3, "STROBE", 8.5, LOWER_TRACKS["STROBE"])
    sheet.label(METAL1, "VDD", 5.0, HEIGHT)
    sheet.label(METAL1, "VSS", 5.0, 0)
    rect(BOUNDARY, 0, 0, WIDTH, HEIGHT)
    return sheet.cell, WIDTH, HEIGHT


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/dout.gds")
    args = parser.parse_args()

    top, width, height = dout()
    out = write(top, args.out)
    print(f"{out}: {width:.2f} x {height:.2f} um, {width * height:.1f} um2")


if __name__ == "__main__":
    main()
