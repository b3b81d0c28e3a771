#!/usr/bin/env python3
"""Draws the timing block (cells/timing.spice): two mirrored cell rows between the two parts of the replica bitline
wire, with the replica sense below the left part."""

import argparse
import math

import gdstk

from sheet import (
    ACTIV,
    POLY,
    METAL1,
    METAL2,
    METAL3,
    METAL4,
    PSD,
    NWELL,
    BOUNDARY,
    Sheet,
    contact_rows,
    snap,
    write,
)
from rbl_sense import RBL_X, SO_X, PREB_Y, rbl_sense

# sizes from cells/timing.spice
CLOCK1_P, CLOCK1_N = 2.0, 1.0
CLOCK2_P, CLOCK2_N = 6.0, 3.0
DELAY_P, DELAY_N, DELAY_L = 0.3, 0.15, 0.42
ENABLE_P, ENABLE_N = 0.6, 0.8
EN_P, EN_N = 2.0, 1.0
RSEL_P, RSEL_N = 0.6, 1.6
RCOL_P, RCOL_N = 3.0, 1.5
WSEL_P, WSEL_N = 0.6, 1.2
WCOL_P, WCOL_N = 2.4, 1.2
SETP_P, SETP_N = 4.0, 2.0
STROBE_P, STROBE_N = 4.0, 0.6

# cell rows, in um from a row's VSS rail; the second row is mirrored onto the first one's VDD rail
HEIGHT = 8.8
N_BOTTOM = 0.5
P_TOP = 8.3
N_WIDEST = 1.6
P_WIDEST = 2.0

# Compact stages of the delay chain: NMOS just under the well, PMOS just inside it, the gate pads between
# them and Metal1 from each output straight to the next pad. On the full row height the chain nodes carried
# 2.6 to 4.3 fF of wire each, compact about 0.55 fF (signoff extract signoff/ctrl.toml, extracted layout).
N_HIGH = 5.55
P_LOW = 6.3
PAD_Y = 5.95

# Metal2 track levels: two over the NMOS, eight between the rows of devices where gate pads sit, three over the PMOS
LEVELS = (1.0, 1.5, 2.45, 2.95, 3.45, 3.95, 4.45, 4.95, 5.45, 5.95, 6.8, 7.3, 7.8)
PADS = range(2, 10)
VDD_GATE = 5.95

# contact to gate, centre to centre: beside a strap whose Via1 may share a level with the gate pad,
# beside a supply contact, and gate to gate over an uncontacted node
STRAP_GAP = 0.46
SUPPLY_GAP = 0.285
NODE_GAP = 0.27
BREAK = 0.51
GROUP_GAP = 0.6


def c(p_net, n_net):
    return ("c", p_net, n_net)


def g(net, p_width, n_width, p_length=0.13, n_length=None):
    return ("g", net, p_width, n_width, p_length, n_length or p_length)


def drive(gate, out, p_width, n_width):
    """Inverter fingers after a supply column, outputs and supplies in turn."""
    count = max(math.ceil(p_width / P_WIDEST - 1e-9), math.ceil(n_width / N_WIDEST - 1e-9))
    items = []
    for index in range(count):
        items.append(g(gate, p_width / count, n_width / count))
        items.append(c(out, out) if index % 2 == 0 else c("VDD", "VSS"))
    return items


# bottom row, facing the flip-flops: strobe buffer, then the clock to column select path
STROBE_BUFFER = [
    c("VDD", "stb"), g("sor", 0.5, 0.6), c("stb", None), g("VDD", 0, 0.6), g("VDD", 0, 0.6), c("VDD", "VSS"),
    *drive("stb", "STROBE", STROBE_P, STROBE_N),
]
CLOCK = [
    c("ckb", "ckb"), g("CLK", CLOCK1_P, CLOCK1_N), c("VDD", "VSS"), *drive("ckb", "CK", CLOCK2_P, CLOCK2_N),
]
DELAY = [
    c("VDD", "VSS"), g("CK", DELAY_P, DELAY_N, DELAY_L), c("d1", "d1"),
    c("VDD", "VSS"), g("d1", DELAY_P, DELAY_N, DELAY_L), c("d2", "d2"),
    c("VDD", "VSS"), g("d2", DELAY_P, DELAY_N, DELAY_L), c("db", "db"),
    c("VDD", "VSS"), g("db", DELAY_P, DELAY_N, DELAY_L), c("d", "d"),
    c("VDD", "VSS"), g("d", 0.15, 0.15, 1.0), c("a1", "a1"),
]
DELAY_JOGS = ((2, 4), (5, 7), (8, 10), (11, 13))
ENABLE = [
    c("VDD", "VSS"), g("d", ENABLE_P, ENABLE_N), c("enb", None), g("CK", ENABLE_P, ENABLE_N), c("VDD", "enb"),
    c("VDD", "VSS"), *drive("enb", "en", EN_P, EN_N),
]


def read_select(bit, address):
    low, out = f"rcol{bit}b", f"RCOL{bit}"
    return [
        c("VDD", low), g("en", RSEL_P, RSEL_N), c(low, None), g("REQ", RSEL_P, RSEL_N), c("VDD", None),
        g(address, RSEL_P, RSEL_N), c(low, None), g("stb", RSEL_P, RSEL_N), c("VDD", "VSS"),
        *drive(low, out, RCOL_P, RCOL_N),
    ]


def write_select(bit, address):
    low, out = f"wcol{bit}b", f"WCOL{bit}"
    return [
        c(low, low), g("en", WSEL_P, WSEL_N), c("VDD", None), g("WEQ", WSEL_P, WSEL_N), c(low, None),
        g(address, WSEL_P, WSEL_N), c("VDD", "VSS"), *drive(low, out, WCOL_P, WCOL_N),
    ]


# top row: precharge over the clock buffer, the phase-A chain over the delay chain, then the rest
PRECHARGE = [
    c("VDD", "prebr"), g("ckb", 0.3, 0.3), c("prebr", None), g("dabd", 0.3, 0.3), c("VDD", "VSS"),
    c("prp", "PREB"), g("ckb", 2.0, 1.0), c("PREB", "prn"), g("dabd", 2.0, 1.0), c("prp", "VSS"),
    g("done", 2.0, 0.5), c("VDD", "PREB"), g("done", 2.0, 0.5), c("prp", "VSS"), g("dabd", 2.0, 1.0),
    c("PREB", "prn"), g("ckb", 2.0, 1.0), c("prp", "PREB"),
]
PHASE_A = [
    c(None, "VSS"), g("a1", 0, 0.8, 0.5), c("VDD", "VSS"), g("a1", 0.3, 0.15, 0.7, 1.0), c("a2", "a2"),
    c("dab", "dab"), g("a2", 0.15, 0.15, 1.0), c("VDD", "VSS"),
]
END_BUFFER = [
    c("dabb", "dabb"), g("dab", 0.3, 0.15), c("VDD", "VSS"), *drive("dabb", "dabd", 0.8, 0.4),
]
REPLICA_WORDLINE = [
    c("VDD", "rwlrb"), g("en", 0.3, 0.3), c("rwlrb", None), g("REQ", 0.3, 0.3), c("VDD", "VSS"),
    g("rwlrb", 0.3, 0.15, 0.13, 0.35), c("rw2", "rw2"),
    c("rw3", "rw3"), g("rw2", 0.3, 0.15, 0.35, 0.4), c("VDD", "VSS"), g("rw3", 0.3, 0.15), c("rwlr", "rwlr"),
]
REPLICA_FOOT = [
    c(None, "VSS"), g("rwlr", 0, 0.45), g("VDDA", 0, 0.45), c(None, "rblr"), g("VDDA", 0, 1.5), c(None, "VDDA"),
    g("VDDA", 0, 1.5), c(None, "rblr"), g("VDDA", 0, 1.5), c(None, "VDDA"),
]
READ_DONE = [
    c("VDD", "VSS"), g("stb", 0.6, 0.3), c(None, "done"), g("RCOL0", 0.6, 0.3), c(None, "VSS"),
    g("RCOL1", 0.6, 0.3), c("done", "done"),
]
PHASE_A_PULSE = [
    c("setpb", "setpb"), g("CK", 0.8, 1.2), c("VDD", None), g("WEQ", 0.8, 1.2), c("setpb", None),
    g("dab", 0.8, 1.2), c("VDD", "VSS"), *drive("setpb", "SETP", SETP_P, SETP_N),
]
COMPLEMENTS = [
    c("raq0b", "raq0b"), g("RAQ0", 0.6, 0.3), c("VDD", "VSS"), g("WAQ0", 0.6, 0.3), c("waq0b", "waq0b"),
]
DATA_ENABLES = [
    c("VDD", "dweb"), g("a2", 0.15, 0.3), c("dweb", None), g("WEQ", 0.3, 0.4), c("VDD", "VSS"),
    g("WAQ0", 2.0, 0.6), c(None, "WDCOL0"), g("dweb", 2.0, 0.6), c("WDCOL0", "VSS"),
    c("WDCOL1", "VSS"), g("dweb", 2.0, 0.6), c(None, "WDCOL1"), g("waq0b", 2.0, 0.6), c("VDD", "VSS"),
]

ROW_GROUPS = (
    (STROBE_BUFFER, CLOCK, DELAY, ENABLE, read_select(0, "raq0b"), read_select(1, "RAQ0"),
     write_select(0, "waq0b"), write_select(1, "WAQ0")),
    (PRECHARGE, READ_DONE, END_BUFFER, PHASE_A, PHASE_A_PULSE, DATA_ENABLES, COMPLEMENTS, REPLICA_WORDLINE,
     REPLICA_FOOT),
)

# Metal2 level of every net in each row, index into LEVELS
ROW_LEVELS = (
    {
        "RCOL0": 0, "WCOL0": 0, "WCOL1": 0, "RCOL1": 1,
        "wcol0b": 2, "wcol1b": 2,
        "sor": 3, "CLK": 3, "enb": 3, "rcol0b": 3, "rcol1b": 3,
        "stb": 6, "waq0b": 6,
        "ckb": 4,
        "CK": 5, "REQ": 5, "WEQ": 5,
        "en": 7,
        "raq0b": 9,
        "RAQ0": 8, "WAQ0": 8, "d": 8,
        "STROBE": 10, "a1": 10,
    },
    {
        "rblr": 0, "prn": 1,
        "REQ": 2,
        "RAQ0": 3,
        "dabd": 4,
        "ckb": 5, "dabb": 5, "a2": 5, "WAQ0": 5, "rwlrb": 5, "rwlr": 5,
        "prebr": 6, "done": 6, "a1": 6, "setpb": 6, "dweb": 6, "en": 6, "VDDA": 6,
        "stb": 7, "dab": 7, "waq0b": 7, "rw2": 7,
        "RCOL0": 8, "CK": 8, "WDCOL0": 8, "WDCOL1": 8, "rw3": 8,
        "PREB": 9, "RCOL1": 9, "WEQ": 9,
        "prp": 10, "raq0b": 11, "SETP": 11,
    },
)

# Metal4 columns: net, x, rows it joins, and where it ends beyond them (the bottom or top edge). A column
# over the wire region reaches its track on Metal3 at the lead x.
COLUMNS = (
    ("STROBE", 10.25, (0,), None, "top"),
    ("CLK", 10.85, (0,), "bottom", None),
    ("ckb", 11.7, (0, 1), None, None),
    ("PREB", 14.3, (1,), None, "top"),
    ("CK", 15.5, (0,), "bottom", None),
    ("stb", 16.3, (0, 1), None, None),
    ("RCOL0", 17.2, (0, 1), None, "top"),
    ("RCOL1", 17.8, (0, 1), None, "top"),
    ("a1", 19.8, (0, 1), None, None),
    ("CK", 22.6, (0, 1), None, None),
    ("REQ", 27.0, (0, 1), None, None),
    ("SETP", 28.5, (1,), None, "top"),
    ("RAQ0", 31.0, (0, 1), None, None),
    ("WDCOL0", 33.6, (1,), None, "top"),
    ("WDCOL1", 35.1, (1,), None, "top"),
    ("raq0b", 35.9, (0, 1), None, None),
    ("waq0b", 36.7, (0, 1), None, None),
    ("WCOL0", 39.2, (0,), None, "top"),
    ("en", 40.3, (0, 1), None, None),
    ("WCOL1", 43.7, (0,), None, "top"),
    ("VDDA", 48.0, (1,), None, "line"),
)
LEAD_X = 6.3

# rows that take an input straight from its line; REQ and RAQ0 reach the bottom row on their own columns
INPUT_ROWS = {"REQ": (1,), "RAQ0": (1,), "WEQ": (0, 1), "WAQ0": (0, 1)}

OUTPUTS = ("RCOL0", "RCOL1", "WCOL0", "WCOL1", "WDCOL0", "WDCOL1", "SETP", "PREB", "STROBE")
INPUTS = ("REQ", "RAQ0", "WEQ", "WAQ0")

# replica bitline: 0.2 um Metal2 runs at 0.9 um from a VDD shield on one side and a VSS shield on the other,
# as RBL in a bit column
RUNS = 3
SIDE_RUNS = 5
RUN_PITCH = 0.9
ROWS_LEFT = 6.8


class Block:
    def __init__(self):
        self.sheet = Sheet("timing")
        self.shapes = {METAL1: [], METAL2: [], METAL3: [], METAL4: []}
        self.terminals = {}  # (row, net) -> [x]
        self.pads = []  # (row, x, level)

    def rect(self, layer, net, x0, y0, x1, y1):
        self.sheet.rect(layer, x0, y0, x1, y1)
        if layer in self.shapes:
            x0, x1 = sorted((x0, x1))
            y0, y1 = sorted((y0, y1))
            self.shapes[layer].append((net, x0, y0, x1, y1))

    def via1(self, net, x, y, wide_x=True):
        self.sheet.via1(x, y, wide_x)
        metal1 = (0.145, 0.16) if wide_x else (0.105, 0.145)
        metal2 = (0.145, 0.1) if wide_x else (0.1, 0.145)
        self.shapes[METAL1].append((net, x - metal1[0], y - metal1[1], x + metal1[0], y + metal1[1]))
        self.shapes[METAL2].append((net, x - metal2[0], y - metal2[1], x + metal2[0], y + metal2[1]))

    def stack(self, net, x, y):
        """Via2 and Via3 on a Metal2 track, with the Metal3 landing along the track."""
        self.sheet.via2(x, y)
        self.sheet.via3(x, y)
        self.rect(METAL3, net, x - 0.37, y - 0.1, x + 0.37, y + 0.1)

    def check(self):
        """Different nets on one metal layer must keep their space."""
        for layer, space in ((METAL1, 0.18), (METAL2, 0.21), (METAL3, 0.21), (METAL4, 0.21)):
            shapes = sorted(self.shapes[layer], key=lambda s: s[1])
            for i, a in enumerate(shapes):
                for b in shapes[i + 1:]:
                    if b[1] >= a[3] + space:
                        break
                    if a[0] == b[0] or b[2] >= a[4] + space or a[2] >= b[4] + space:
                        continue
                    dx = max(b[1] - a[3], a[1] - b[3], 0)
                    dy = max(b[2] - a[4], a[2] - b[4], 0)
                    if math.hypot(dx, dy) < space - 1e-6:
                        raise ValueError(f"layer {layer}: {a} against {b}")


class Row:
    def __init__(self, block, index):
        self.block = block
        self.index = index
        self.flip = index % 2 == 1
        self.base = (index + 1) * HEIGHT if self.flip else index * HEIGHT
        self.levels = ROW_LEVELS[index]
        self.left = None
        self.right = None

    def y(self, v):
        return self.base - v if self.flip else self.base + v

    def rect(self, layer, x0, v0, x1, v1, net=None):
        self.block.rect(layer, net, x0, self.y(v0), x1, self.y(v1))

    def level(self, net):
        if net not in self.levels:
            raise KeyError(f"row {self.index}: no level for {net}")
        return LEVELS[self.levels[net]]

    def terminal(self, net, x):
        self.block.terminals.setdefault((self.index, net), []).append(x)

    def chain(self, x, items, compact=False):
        """One diffusion chain from x; returns its right end."""
        self.compact = compact
        xs = []
        position = x + 0.15
        for index, item in enumerate(items):
            if index:
                position += self.step(items[index - 1], item)
            xs.append(snap(position))
        self.diffusion(xs, items, "p")
        self.diffusion(xs, items, "n")
        for x_item, item in zip(xs, items):
            if item[0] == "c":
                self.contact_column(x_item, item)
            else:
                self.gate(x_item, item)
        for index in range(1, len(items)):
            a, b = items[index - 1], items[index]
            if a[0] == "g" and b[0] == "g" and a[1] == b[1] == "VDD":
                self.rect(POLY, xs[index - 1], VDD_GATE - 0.15, xs[index], VDD_GATE + 0.15)
            elif a[0] == "g" and b[0] == "g" and not compact and self.levels.get(a[1]) == self.levels.get(b[1]):
                raise ValueError(f"row {self.index}: pads of {a[1]} and {b[1]} share a level")
        self.left = x if self.left is None else min(self.left, x)
        self.right = xs[-1] + 0.15
        self.xs = xs
        self.compact = False
        return self.right

    def jog(self, net, x0, x1):
        """Metal1 from an output strap to a compact gate pad, at the pad level."""
        self.rect(METAL1, x0 - 0.08, PAD_Y - 0.08, x1 + 0.13, PAD_Y + 0.08, net)

    @staticmethod
    def length(item):
        return max(item[4] if item[2] else 0, item[5] if item[3] else 0)

    @staticmethod
    def strapped(item):
        return item[1] not in (None, "VDD") or item[2] not in (None, "VSS")

    def step(self, a, b):
        if a[0] == "c" and b[0] == "c":
            return BREAK
        if a[0] == "g" and b[0] == "g":
            return NODE_GAP + (self.length(a) + self.length(b)) / 2
        contact, gate = (a, b) if a[0] == "c" else (b, a)
        gap = STRAP_GAP if (self.strapped(contact) and not self.compact) or gate[1] == "VDD" else SUPPLY_GAP
        return max(gap, 0.22 + self.length(gate) / 2)

    def diffusion(self, xs, items, side):
        """Active of one side: a rectangle for each gate out to its neighbours, a pad at each contact."""
        stops = []
        for x, item in zip(xs, items):
            if item[0] == "c" and item[1 if side == "p" else 2] is not None:
                stops.append((x, "c", 0))
            elif item[0] == "g" and item[2 if side == "p" else 3] > 0:
                stops.append((x, "g", item[2 if side == "p" else 3]))
        heights = {}

        def band(width):
            if self.compact:
                return (P_LOW, P_LOW + width) if side == "p" else (N_HIGH - width, N_HIGH)
            return (P_TOP - width, P_TOP) if side == "p" else (N_BOTTOM, N_BOTTOM + width)

        for index, (x, kind, width) in enumerate(stops):
            if kind != "g":
                continue
            left_x, left_kind, _ = stops[index - 1]
            right_x, right_kind, _ = stops[index + 1]
            left = left_x - 0.15 if left_kind == "c" else (left_x + x) / 2
            right = right_x + 0.15 if right_kind == "c" else (right_x + x) / 2
            self.rect(ACTIV, left, *band(width)[:1], right, band(width)[1])
            for stop_x, stop_kind in ((left_x, left_kind), (right_x, right_kind)):
                if stop_kind == "c":
                    heights[stop_x] = max(heights.get(stop_x, 0.3), width)
        self.rows = getattr(self, "rows", {})
        for x, height in heights.items():
            v0, v1 = band(height)
            self.rect(ACTIV, x - 0.15, v0, x + 0.15, v1)
            rows = contact_rows(v0, v1)
            self.rows[(x, side)] = rows
            for v in rows:
                self.block.sheet.contact(x, self.y(v))

    def contact_column(self, x, item):
        _, p_net, n_net = item
        if p_net == n_net and self.compact and p_net not in self.levels:
            low, high = self.rows[(x, "n")][0] - 0.13, self.rows[(x, "p")][-1] + 0.13
            self.rect(METAL1, x - 0.08, low, x + 0.08, high, p_net)
            return
        if p_net == n_net:
            # one strap from the NMOS to the PMOS contacts, with the Via1 anywhere along it
            level = self.level(p_net)
            low = min(self.rows[(x, "n")][0] - 0.13, level - 0.145)
            high = max(self.rows[(x, "p")][-1] + 0.13, level + 0.145)
            self.rect(METAL1, x - 0.08, low, x + 0.08, high, p_net)
            self.block.via1(p_net, x, self.y(level), wide_x=False)
            self.terminal(p_net, x)
            return
        for side, net in (("p", p_net), ("n", n_net)):
            if net is None:
                continue
            rows = self.rows[(x, side)]
            low, high = rows[0] - 0.13, rows[-1] + 0.13
            if side == "p" and net == "VDD":
                self.rect(METAL1, x - 0.08, low, x + 0.08, HEIGHT, "VDD")
            elif side == "n" and net == "VSS":
                self.rect(METAL1, x - 0.08, 0, x + 0.08, high, "VSS")
            else:
                level = self.level(net)
                if side == "p" and level < LEVELS[2] or side == "n" and level > LEVELS[9]:
                    raise ValueError(f"row {self.index}: {net} strap cannot reach its level")
                self.rect(METAL1, x - 0.08, min(low, level - 0.145), x + 0.08, max(high, level + 0.145), net)
                self.block.via1(net, x, self.y(level), wide_x=False)
                self.terminal(net, x)

    def gate(self, x, item):
        _, net, p_width, n_width, p_length, n_length = item
        if self.compact:
            self.rect(POLY, x - n_length / 2, N_HIGH - n_width - 0.18, x + n_length / 2, PAD_Y)
            self.rect(POLY, x - p_length / 2, PAD_Y, x + p_length / 2, P_LOW + p_width + 0.18)
            self.rect(POLY, x - 0.15, PAD_Y - 0.15, x + 0.15, PAD_Y + 0.15)
            self.block.sheet.contact(x, self.y(PAD_Y))
            return
        level = VDD_GATE if net == "VDD" else self.level(net)
        if net != "VDD" and self.levels[net] not in PADS:
            raise ValueError(f"row {self.index}: gate {net} off the pad levels")
        if n_width:
            self.rect(POLY, x - n_length / 2, N_BOTTOM - 0.18, x + n_length / 2, level)
        if p_width:
            self.rect(POLY, x - p_length / 2, level, x + p_length / 2, P_TOP + 0.18)
        self.rect(POLY, x - 0.15, level - 0.15, x + 0.15, level + 0.15)
        self.block.sheet.contact(x, self.y(level))
        if net == "VDD":
            self.rect(METAL1, x - 0.08, level - 0.13, x + 0.08, HEIGHT, "VDD")
            return
        self.block.via1(net, x, self.y(level))
        self.terminal(net, x)

    def supplies(self, left, right):
        """Rails with their ties, the well and the implant of the PMOS."""
        for v, tie in ((0, "p"), (HEIGHT, "n")):
            self.rect(METAL1, 0, v - 0.2, right + 0.3, v + 0.2, "VSS" if tie == "p" else "VDD")
            self.rect(ACTIV, left, v - 0.15, right, v + 0.15)
            for k in range(int((right - left - 0.4) / 0.5) + 1):
                self.block.sheet.contact(left + 0.25 + 0.5 * k, self.y(v))
        self.rect(PSD, left - 0.03, -0.18, right + 0.03, 0.18)
        self.rect(NWELL, left - 0.31, P_TOP - P_WIDEST - 0.31, right + 0.31, HEIGHT + 0.39)
        self.rect(PSD, left - 0.03, P_TOP - P_WIDEST - 0.30, right + 0.03, HEIGHT - 0.18)


def timing(inputs):
    """The block, with the input nets taken from the Metal4 lines at the x given in inputs."""
    block = Block()
    sheet = block.sheet
    rect = block.rect
    sense, _, sense_height = rbl_sense()

    # frame: the replica sense below the wire region, a Metal3 line for VDDA over the top row
    sense_x = 0.3 + RUN_PITCH - RBL_X
    sense_y = -sense_height
    bottom = sense_y - 0.6
    port_y = -0.8
    line_y = 2 * HEIGHT + 0.6
    top = line_y + 0.5

    # device rows
    rows = [Row(block, index) for index in range(len(ROW_GROUPS))]
    for row, groups in zip(rows, ROW_GROUPS):
        x = ROWS_LEFT
        for group in groups:
            if group is DELAY:
                clock_out = row.xs[4]
                x = row.chain(x, group, compact=True) + GROUP_GAP
                row.jog("CK", clock_out, row.xs[1])
                for start, end in DELAY_JOGS:
                    row.jog(group[start][1], row.xs[start], row.xs[end])
            else:
                x = row.chain(x, group) + GROUP_GAP
    side_x = max(row.right for row in rows) + 0.7
    side_runs = [side_x + RUN_PITCH * (1 + 2 * i) for i in range(SIDE_RUNS)]
    side_shields = [side_x + RUN_PITCH * 2 * i for i in range(SIDE_RUNS + 1)]
    right = side_shields[-1] + 0.6
    for row in rows:
        row.supplies(ROWS_LEFT - 0.3, right)

    # Metal4 columns, each with Via2 and Via3 onto its net's track in every row it joins
    sense_columns = {"VDDA": sense_x + 0.6, "sor": sense_x + SO_X, "prebr": sense_x + 2.2}
    reach = {}
    columns = [(net, x, joins, low, high) for net, x, joins, low, high in COLUMNS]
    columns += [("sor", sense_columns["sor"], (0,), "sense", None), ("prebr", sense_columns["prebr"], (1,), "sense", None)]
    columns += [(net, x, INPUT_ROWS[net], None, None) for net, x in (inputs or {}).items()]
    columns.append(("VDDA", sense_columns["VDDA"], (), "sense", "top"))
    ports = {}
    for net, x, joins, low, high in columns:
        ys = []
        for index in joins:
            row = rows[index]
            y = row.y(row.level(net))
            if x < ROWS_LEFT:
                # over the wire region: Metal3 out to the rows, Via2 onto the track there
                sheet.via3(x, y)
                rect(METAL3, net, x - 0.145, y - 0.1, LEAD_X + 0.145, y + 0.1)
                sheet.via2(LEAD_X, y)
                block.terminals.setdefault((index, net), []).append(LEAD_X)
            else:
                block.stack(net, x, y)
                block.terminals.setdefault((index, net), []).append(x)
            ys.append(y)
        if low == "bottom":
            ys.append(port_y)
            ports[net] = (x, port_y + 0.1)
        if low == "sense":
            ys.append(sense_y + {"VDDA": 0.0, "sor": 0.15, "prebr": PREB_Y}[net])
        if high == "top":
            ys.append(top)
            ports[net] = (x, top - 0.1)
        if high == "line":
            ys.append(line_y)
            sheet.via3(x, line_y)
        if net == "VDDA" and low == "sense":
            sheet.via3(x, line_y)
        if net in (inputs or {}):
            ports[net] = (x, min(ys))
        low_y, high_y = min(ys), max(ys)
        rect(METAL4, net, x - 0.1, low_y - (0 if low_y == port_y else 0.145), x + 0.1,
             high_y + (0 if high_y == top else 0.145))

    # VDDA from the sense to the replica foot over the top row
    vdda = [x for net, x, *_ in columns if net == "VDDA"]
    rect(METAL3, "VDDA", min(vdda) - 0.145, line_y - 0.1, max(vdda) + 0.145, line_y + 0.1)

    # Metal2 tracks, one level for each net in each row; the replica bitline's runs from wire region to wire region
    block.terminals[(1, "rblr")] += [ROWS_LEFT, side_runs[-1]]
    for (index, net), xs in block.terminals.items():
        row = rows[index]
        y = row.y(row.level(net))
        left, right_end = min(xs) - 0.145, max(xs) + 0.145
        if right_end - left < 0.8:
            middle = (left + right_end) / 2
            left, right_end = middle - 0.4, middle + 0.4
        rect(METAL2, net, left, y - 0.1, right_end, y + 0.1)

    # replica sense below the wire, its VSS rail on the bottom row's
    sheet.cell.add(gdstk.Reference(sense, (sense_x, sense_y)))
    x = sense_columns["sor"]
    sheet.via2(x, sense_y + 0.15)
    sheet.via3(x, sense_y + 0.15)
    rect(METAL3, "sor", x - 0.1, sense_y + 0.005, x + 0.1, sense_y + 0.75)
    sheet.via3(sense_columns["prebr"], sense_y + PREB_Y)
    x = sense_columns["VDDA"]
    sheet.via1(x, sense_y, wide_x=False)
    sheet.via2(x, sense_y)
    sheet.via3(x, sense_y)
    rect(METAL2, "VDDA", x - 0.1, sense_y - 0.145, x + 0.1, sense_y + 0.6)
    rect(METAL3, "VDDA", x - 0.1, sense_y - 0.145, x + 0.1, sense_y + 0.6)

    # Replica bitline: the run from the sense and the shorter ones, joined on Metal3 at the top, the track along
    # the top row to the replica foot and the runs right of the rows stand for RBL down eight word pairs.
    # The extraction of ctrl gave 26.6 fF on rblr (signoff extract signoff/ctrl.toml).
    run_xs = [0.3 + RUN_PITCH * (1 + 2 * i) for i in range(RUNS)]
    shield_xs = [0.3 + RUN_PITCH * 2 * i for i in range(RUNS + 1)]
    bar_y = 2 * HEIGHT - 0.6
    for index, x in enumerate(run_xs):
        low = sense_y + sense_height - 1.2 if index == 0 else 0.6
        rect(METAL2, "rblr", x - 0.1, low, x + 0.1, bar_y + 0.145)
        sheet.via2(x, bar_y)
    rect(METAL3, "rblr", run_xs[0] - 0.145, bar_y - 0.1, run_xs[-1] + 0.145, bar_y + 0.1)
    track_y = rows[1].y(LEVELS[ROW_LEVELS[1]["rblr"]])
    rect(METAL2, "rblr", run_xs[-1] - 0.1, track_y - 0.1, ROWS_LEFT, track_y + 0.1)

    # shields, VSS and VDD in turn; the VDD ones stop under the bitline track
    for index, x in enumerate(shield_xs):
        if index % 2 == 0:
            rect(METAL2, "VSS", x - 0.1, -0.145, x + 0.1, 2 * HEIGHT + 0.145)
            sheet.via1(x, 0, wide_x=False)
            sheet.via1(x, 2 * HEIGHT, wide_x=False)
        else:
            rect(METAL2, "VDD", x - 0.1, 0.3, x + 0.1, track_y - 0.45)
            sheet.via1(x, HEIGHT, wide_x=False)

    # The second wire region, right of the rows, holds the rest of the replica bitline. Its runs hang from the
    # track, and its shields stop under it.
    for x in side_runs:
        rect(METAL2, "rblr", x - 0.1, 0.6, x + 0.1, track_y + 0.1)
    for index, x in enumerate(side_shields):
        net, low, rail = ("VSS", -0.145, 0) if index % 2 == 0 else ("VDD", 0.3, HEIGHT)
        rect(METAL2, net, x - 0.1, low, x + 0.1, track_y - 0.45)
        sheet.via1(x, rail, wide_x=False)

    block.check()

    # pins
    for net, (x, y) in ports.items():
        sheet.label(METAL4, net, x, y)
    sheet.label(METAL1, "VDD", ROWS_LEFT, HEIGHT)
    sheet.label(METAL1, "VSS", ROWS_LEFT, 0)
    width = right + 0.3
    rect(BOUNDARY, None, 0, bottom, width, top)
    frame = {"width": width, "bottom": bottom, "top": top, "ports": ports, "vss": (0, 2 * HEIGHT), "vdd": HEIGHT}
    return sheet.cell, frame


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/timing.gds")
    args = parser.parse_args()

    # drawn as the control block places it
    from ctrl import input_lines

    cell, frame = timing(input_lines())
    out = write(cell, args.out)
    height = frame["top"] - frame["bottom"]
    print(f"{out}: {frame['width']:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
