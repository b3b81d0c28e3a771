#!/usr/bin/env python3
"""Draws the row decoder (address complements, 2-to-4 predecoders and 16 NOR row drivers) for IHP SG13G2."""

import argparse
import math
import re
from pathlib import Path

import gdstk

from sheet import (
    ACTIV,
    POLY,
    METAL1,
    METAL2,
    PSD,
    METAL3,
    METAL3_PIN,
    NWELL,
    BOUNDARY,
    Sheet,
    contact_rows,
    snap,
    write,
)

SCHEMATIC = Path(__file__).resolve().parent.parent / "cells" / "rowdec.spice"

# device widths, um, checked against the schematic before drawing
COMPLEMENT_P = 0.8   # XIP
COMPLEMENT_N = 0.4   # XIN
LOW_P = 1.2          # XLP
LOW_N = 1.2          # XLN
HIGH_P = 1.5         # XHP
HIGH_N = 1.5         # XHN
ROW_P = 2.4          # XRP
ROW_N = 1.2          # XRN
GROUPS = {"XIP": COMPLEMENT_P, "XIN": COMPLEMENT_N, "XLP": LOW_P, "XLN": LOW_N,
          "XHP": HIGH_P, "XHN": HIGH_N, "XRP": ROW_P, "XRN": ROW_N}

# Predecode PMOS wider than the row PMOS split into fingers. The row NMOS stays one strip, because the
# slice has no height for a second, and widens the column instead.
FINGER_MAX = ROW_P


def fingers(width):
    return math.ceil(width / FINGER_MAX - 1e-6)


# gate bands, in um
N_BOTTOM = 0.40
P_TOP_GAP = 0.48
SPINE_PITCH = 0.48
PAD_PITCH = 0.45

# row slices, right-aligned in the cell
SLICE = 4.58
ROWS = 16
ROW_STUB = (2.07, 3.70)
ROW_VIA = 2.88
TRACK_PITCH = 0.42
# Low and high lines alternate, so that two lines an address bit switches the opposite way are never
# neighbours. With the low lines side by side, lo0b rising held back lo1b falling, and A0 to ROW1 took
# 0.53 ns against 0.40 ns now (rowdec_select at ss, extracted layout).
TRACKS = {"lo0b": 0, "hi0b": 1, "lo1b": 3, "hi1b": 4, "lo2b": 6, "hi2b": 7, "lo3b": 9, "hi3b": 10}
SLICE_DEVICE_LEFT = 0.35 + 12 * TRACK_PITCH + 0.1 + 0.3 + 0.25 + 2 * SPINE_PITCH + 0.15
SLICE_STRAP = SLICE_DEVICE_LEFT + max(ROW_P, ROW_N) + 0.3
SLICE_WIDTH = snap(SLICE_STRAP + 0.45 + 0.35)

# predecode below slice 0: each input on a Metal2 column left of its spine, the output strap on the right
COLUMN_LEFT = 0.25
BAND_GAP = 0.05
PREDECODE_LEFT = 1.1
VDD_STRAP = 0.3
VSS_STRAP = 0.85


def gate_frame(count, strip_width):
    """Input columns, device left edge, output strap and width of a predecode gate with count inputs."""
    columns = [COLUMN_LEFT + SPINE_PITCH * i for i in range(count)]
    left = columns[-1] + 0.49
    strap = left + strip_width + 0.3
    return columns, left, strap, snap(strap + 0.2)


HIGH_FRAME = gate_frame(3, max(HIGH_N, HIGH_P / fingers(HIGH_P)))
LOW_FRAME = gate_frame(2, max(LOW_N, LOW_P / fingers(LOW_P)))
COMPLEMENT_FRAME = gate_frame(1, max(COMPLEMENT_N, COMPLEMENT_P / fingers(COMPLEMENT_P)))

# high NANDs side by side under slice 0; lo0b and lo1b pass the second one between its input columns
# and its output strap, which fixes where the slices start, and lo3b passes the third one
HIGH_X = [snap(PREDECODE_LEFT + i * (HIGH_FRAME[3] + BAND_GAP)) for i in range(4)]
HIGH_STRIP = HIGH_FRAME[2] - HIGH_FRAME[1] - 0.3
OFFSET = snap(HIGH_X[1] + HIGH_FRAME[0][-1] + max(0.42, HIGH_STRIP - 1.1) - 0.35)
TRACK_LEFT = OFFSET + 0.35
LO2_RISER = TRACK_LEFT + 2 * TRACK_PITCH
DEVICE_LEFT = OFFSET + SLICE_DEVICE_LEFT
STRAP_RIGHT = OFFSET + SLICE_STRAP

# the predecode can outgrow the slices, and then the row lines run on to the stubs at the right edge
LOW_PITCH = LOW_FRAME[3] + BAND_GAP
PREDECODE_RIGHT = (TRACK_LEFT + TRACKS["lo1b"] * TRACK_PITCH + 0.42 - LOW_FRAME[2] + 2 * LOW_PITCH
                   + LOW_FRAME[2] + 0.42 - COMPLEMENT_FRAME[0][0] + COMPLEMENT_FRAME[2] + 0.25)
WIDTH = snap(max(OFFSET + SLICE_WIDTH, PREDECODE_RIGHT, HIGH_X[3] + HIGH_FRAME[3] + 0.1))
STUB_X = WIDTH - 0.35
VSS_LINE = DEVICE_LEFT + 0.6
VDD_LINE = DEVICE_LEFT + 1.4


def check_schematic():
    """Fails if a device group of the schematic no longer has the width drawn here."""
    for line in SCHEMATIC.read_text().splitlines():
        match = re.match(r"(X[A-Z]+)\d+\w*\s.*\sw=([\d.]+)u", line)
        if match and match.group(1) in GROUPS and abs(float(match.group(2)) - GROUPS[match.group(1)]) > 1e-6:
            raise SystemExit(f"{SCHEMATIC}: {line.split()[0]} is {match.group(2)} um, drawn {GROUPS[match.group(1)]} um")


def track(net):
    return TRACK_LEFT + TRACKS[net] * TRACK_PITCH


def stack_length(items):
    """Length of an active strip holding contact rows ('c') and gates ('g') in order."""
    length = 0.07
    previous = None
    for kind in items:
        if previous is not None:
            length += 0.20 if previous == kind == "g" else 0.11
        length += 0.16 if kind == "c" else 0.13
        previous = kind
    return length + 0.07


def stack(sheet, left, width, start, items):
    """Active strip from start upward along y, width along x from left; returns the centre of each item."""
    centres = []
    position = start + 0.07
    previous = None
    for kind, _ in items:
        if previous is not None:
            position += 0.20 if previous == kind == "g" else 0.11
        size = 0.16 if kind == "c" else 0.13
        centres.append(position + size / 2)
        position += size
        previous = kind
    sheet.rect(ACTIV, left, start, left + width, position + 0.07)
    xs = contact_rows(left, left + width)
    for (kind, _), y in zip(items, centres):
        if kind == "c":
            for x in xs:
                sheet.contact(x, y)
    return centres, xs


def gate_band(name, nmos, pmos, widths, inputs, left, strap_right, columns, height=None):
    """One gate between a VSS rail at y = 0 and a VDD rail at the top, gates along x. nmos lists its items
    upward from VSS, pmos downward from VDD; inputs run outermost first, each on a poly spine left of the
    strips, which nesting keeps from crossing, and each reaches a Via1 on its Metal2 column. Returns the
    sheet, its height, the pad of each input and the edge of the well."""
    sheet = Sheet(name)
    rect = sheet.rect
    n_width, p_width = widths

    # strips
    n_centres, n_xs = stack(sheet, left, n_width, N_BOTTOM, nmos)
    n_top = N_BOTTOM + stack_length([kind for kind, _ in nmos])
    pads = [n_top + 0.30 + PAD_PITCH * i for i in range(len(inputs))]
    p_length = stack_length([kind for kind, _ in pmos])
    p_bottom = max(n_top + 0.70, pads[-1] + 0.30)
    if height is None:
        height = snap(p_bottom + p_length + P_TOP_GAP)
    else:
        assert height - P_TOP_GAP - p_length >= p_bottom - 1e-6, name
        p_bottom = height - P_TOP_GAP - p_length
    p_items = list(reversed(pmos))
    p_centres, p_xs = stack(sheet, left, p_width, p_bottom, p_items)
    p_top = p_bottom + p_length
    rect(PSD, left - 0.30, p_bottom - 0.30, left + p_width + 0.30, p_top + 0.18)

    # gates on spines
    gates = {}
    for (kind, net), y in list(zip(nmos, n_centres)) + list(zip(p_items, p_centres)):
        if kind == "g":
            gates.setdefault(net, []).append(y)
    for index, net in enumerate(inputs):
        spine = left - 0.25 - SPINE_PITCH * (len(inputs) - 1 - index)
        low, high = min(gates[net]), max(gates[net])
        rect(POLY, spine - 0.065, low - 0.065, spine + 0.065, high + 0.065)
        for y in gates[net]:
            strip_width = n_width if y < n_top else p_width
            rect(POLY, spine - 0.065, y - 0.065, left + strip_width + 0.18, y + 0.065)
        sheet.poly_contact(spine, pads[index])
        x = columns[index]
        rect(METAL1, x - 0.08, pads[index] - 0.08, spine + 0.13, pads[index] + 0.08)
        sheet.via1(x, pads[index], wide_x=False)

    # source and output straps
    strap = left - 0.26
    outputs = []
    for (kind, net), y in zip(nmos, n_centres):
        if kind != "c":
            continue
        low, high = n_xs[0] - 0.13, n_xs[-1] + 0.13
        if net == "VSS" and y == n_centres[0]:
            rect(METAL1, low, 0, high, y + 0.08)
        elif net == "VSS":
            rect(METAL1, strap - 0.08, y - 0.08, high, y + 0.08)
            rect(METAL1, strap - 0.08, 0, strap + 0.08, y + 0.08)
        else:
            rect(METAL1, low, y - 0.08, strap_right + 0.08, y + 0.08)
            outputs.append(y)
    for (kind, net), y in zip(p_items, p_centres):
        if kind != "c":
            continue
        low, high = p_xs[0] - 0.13, p_xs[-1] + 0.13
        if net == "VDD" and y == p_centres[-1]:
            rect(METAL1, low, y - 0.08, high, height)
        elif net == "VDD":
            rect(METAL1, strap - 0.08, y - 0.08, high, y + 0.08)
            rect(METAL1, strap - 0.08, y - 0.08, strap + 0.08, height)
        else:
            rect(METAL1, low, y - 0.08, strap_right + 0.08, y + 0.08)
            outputs.append(y)
    rect(METAL1, strap_right - 0.08, min(outputs) - 0.08, strap_right + 0.08, max(outputs) + 0.08)
    return sheet, height, pads, snap((n_top + p_bottom) / 2)


def parallel(inputs, count):
    """Items of parallel PMOS on one strip: each input's fingers next to each other, the contact rows
    alternating between VDD and the output."""
    items = [("c", "VDD")]
    for index, net in enumerate(net for net in inputs for _ in range(count)):
        items += [("g", net), ("c", "out" if index % 2 == 0 else "VDD")]
    return items


class Gate:
    """A predecode gate drawn once, with its input columns, pads and output strap in its own coordinates."""

    def __init__(self, name, nmos, pmos, widths, inputs, frame):
        self.columns, left, self.strap, self.width = frame
        self.inputs = inputs
        sheet, self.height, self.pads, self.well = gate_band(name, nmos, pmos, widths, inputs, left, self.strap, self.columns)
        sheet.via1(self.strap, self.pads[0], wide_x=False)
        self.cell = sheet.cell


def complement(index):
    net = f"A{index}"
    nmos = [("c", "VSS"), ("g", net), ("c", "out")]
    pmos = [("c", "VDD"), ("g", net), ("c", "out")]
    return Gate(f"a{index}b", nmos, pmos, (COMPLEMENT_N, COMPLEMENT_P / fingers(COMPLEMENT_P)), [net], COMPLEMENT_FRAME)


def low_nand(index):
    # XLNa (next to the output) takes A0 or a0b, XLNb (next to VSS) A1 or a1b
    a = "A0" if index & 1 else "a0b"
    b = "A1" if index & 2 else "a1b"
    nmos = [("c", "VSS"), ("g", b), ("g", a), ("c", "out")]
    count = fingers(LOW_P)
    return Gate(f"lo{index}b", nmos, parallel([b, a], count), (LOW_N, LOW_P / count), [b, a], LOW_FRAME)


def high_nand(index):
    # XHNa next to the output, XHNc with EN next to VSS
    a = "A2" if index & 1 else "a2b"
    b = "A3" if index & 2 else "a3b"
    nmos = [("c", "VSS"), ("g", "EN"), ("g", b), ("g", a), ("c", "out")]
    count = fingers(HIGH_P)
    pmos = parallel(["EN", b, a], count)
    return Gate(f"hi{index}b", nmos, pmos, (HIGH_N, HIGH_P / count), ["EN", b, a], HIGH_FRAME)


def row_driver(index):
    low = f"lo{index % 4}b"
    high = f"hi{index // 4}b"
    nmos = [("c", "VSS"), ("g", low), ("c", "ROW"), ("g", high), ("c", "VSS")]
    pmos = [("c", "VDD"), ("g", low), ("g", high), ("c", "ROW")]
    sheet, _, pads, well = gate_band(f"rowdec_row{index}", nmos, pmos, (ROW_N, ROW_P), [low, high],
                                     DEVICE_LEFT, STRAP_RIGHT, [track(low), track(high)], height=SLICE)
    sheet.rect(NWELL, 0, well, WIDTH, SLICE)

    # row line to its stub at the right edge
    sheet.via1(STRAP_RIGHT, ROW_VIA)
    sheet.rect(METAL2, STRAP_RIGHT - 0.145, ROW_VIA - 0.1, STUB_X + 0.145, ROW_VIA + 0.1)
    sheet.via2(STUB_X, ROW_VIA)
    sheet.rect(METAL3, STUB_X - 0.15, ROW_STUB[0], STUB_X + 0.15, ROW_STUB[1])
    return sheet.cell, [(low, pads[0]), (high, pads[1])]


def rails(top, ys):
    """Metal1 rails across the cell with substrate ties (VSS) or well ties (VDD)."""
    for y, net in ys:
        top.rect(METAL1, 0, y - 0.2, WIDTH, y + 0.2)
        inset = 0.3 if net == "VDD" else 0.2
        top.rect(ACTIV, inset, y - 0.15, WIDTH - inset, y + 0.15)
        if net == "VSS":
            top.rect(PSD, inset - 0.03, y - 0.18, WIDTH - inset + 0.03, y + 0.18)
        count = int((WIDTH - 2 * inset - 0.3) / 0.5) + 1
        for index in range(count):
            top.contact(inset + 0.15 + index * 0.5, y)


class Wires:
    """Metal2 columns and Metal3 lines of the predecode, kept with their nets so that the spacing can be checked."""

    def __init__(self, sheet):
        self.sheet = sheet
        self.shapes = []

    def add(self, layer, net, x0, y0, x1, y1):
        self.sheet.rect(layer, x0, y0, x1, y1)
        self.shapes.append((layer, net, snap(x0), snap(y0), snap(x1), snap(y1)))

    def column(self, net, x, y0, y1):
        """Metal2 between two via centres, 0.145 past each and at least 0.74 long."""
        low, high = sorted((y0, y1))
        extra = max(0.0, 0.74 - (high - low + 0.29)) / 2
        self.add(METAL2, net, x - 0.1, low - 0.145 - extra, x + 0.1, high + 0.145 + extra)

    def line(self, net, y, x0, x1):
        low, high = sorted((x0, x1))
        extra = max(0.0, 0.74 - (high - low + 0.29)) / 2
        self.add(METAL3, net, low - 0.145 - extra, y - 0.1, high + 0.145 + extra, y + 0.1)

    def via2(self, x, y):
        self.sheet.via2(x, y)

    def check(self):
        problems = []
        for i, (layer, net, x0, y0, x1, y1) in enumerate(self.shapes):
            for other_layer, other, u0, v0, u1, v1 in self.shapes[i + 1:]:
                if other_layer == layer and other != net and u0 < x1 + 0.21 and u1 > x0 - 0.21 \
                        and v0 < y1 + 0.21 and v1 > y0 - 0.21:
                    problems.append(f"{layer}: {net} ({x0}, {y0}, {x1}, {y1}) meets {other} ({u0}, {v0}, {u1}, {v1})")
        if problems:
            raise SystemExit("rowdec wiring:\n  " + "\n  ".join(problems))


def rowdec():
    check_schematic()
    top = Sheet("rowdec")
    wires = Wires(top)
    taps = []

    # predecode rows: high NANDs under slice 0 (mirrored, VSS on top), low NANDs, then the complements
    # (mirrored) along the bottom edge
    highs = [high_nand(i) for i in range(4)]
    lows = [low_nand(i) for i in range(4)]
    complements = [complement(i) for i in range(4)]
    high_top = 0.0
    low_bottom = -highs[0].height - lows[0].height
    complement_bottom = low_bottom - complements[0].height
    bottom = complement_bottom - 0.5

    def high_y(y):
        return high_top - y

    def low_y(y):
        return low_bottom + y

    def complement_y(y):
        return low_bottom - y

    # low NANDs: the first left of the low predecode lines, the second just right of lo1b
    assert track("lo1b") + 0.41 <= HIGH_X[1] + HIGH_FRAME[2]
    low_x = [PREDECODE_LEFT, snap(track("lo1b") + 0.42 - LOW_FRAME[2])]
    low_x += [snap(low_x[1] + k * LOW_PITCH) for k in (1, 2)]
    assert PREDECODE_LEFT + LOW_FRAME[2] + 0.42 <= track("lo0b")

    # complements: a0b and A0 straight up beside the first low NAND, A1 straight up beside the second,
    # A2 and a2b straight up at the right edge where the A3 and a3b risers pass over the gate
    en_x = HIGH_X[1] + HIGH_FRAME[0][0]
    corridor = low_x[3] + LOW_FRAME[2] + 0.42
    complement_x = [
        snap(low_x[0] + LOW_FRAME[2] + 0.42 - COMPLEMENT_FRAME[2]),
        snap(low_x[1] + LOW_FRAME[0][1] + 0.42 - COMPLEMENT_FRAME[0][0]),
        snap(corridor - COMPLEMENT_FRAME[0][0]),
    ]
    complement_x.append(snap(complement_x[2] - COMPLEMENT_FRAME[3] - BAND_GAP))
    a3_riser = corridor + 0.42
    a3b_riser = corridor + 0.84
    a1b_riser = low_x[2] + LOW_FRAME[0][1] + 0.42
    assert complement_x[2] + COMPLEMENT_FRAME[2] + 0.25 <= WIDTH
    assert a3b_riser + 0.41 <= complement_x[2] + COMPLEMENT_FRAME[2]

    for gates, xs, mirrored, base in ((highs, HIGH_X, True, high_top), (lows, low_x, False, low_bottom),
                                      (complements, complement_x, True, low_bottom)):
        for gate, x in zip(gates, xs):
            top.cell.add(gdstk.Reference(gate.cell, (x, base), x_reflection=mirrored))

    # Via1 landings of the gates, for the spacing check
    for gate, x, to_y in ([(g, x, high_y) for g, x in zip(highs, HIGH_X)] + [(g, x, low_y) for g, x in zip(lows, low_x)]
                          + [(g, x, complement_y) for g, x in zip(complements, complement_x)]):
        for column, pad, net in zip(gate.columns, gate.pads, gate.inputs):
            wires.shapes.append((METAL2, net, snap(x + column - 0.1), snap(to_y(pad) - 0.145),
                                 snap(x + column + 0.1), snap(to_y(pad) + 0.145)))
        wires.shapes.append((METAL2, gate.cell.name, snap(x + gate.strap - 0.1), snap(to_y(gate.pads[0]) - 0.145),
                             snap(x + gate.strap + 0.1), snap(to_y(gate.pads[0]) + 0.145)))

    # wells: one band of NWell along each predecode row, over the VDD rails
    top.rect(NWELL, 0, high_y(highs[0].height), WIDTH, high_y(highs[0].well))
    top.rect(NWELL, 0, low_y(lows[0].well), WIDTH, low_y(lows[0].height))
    top.rect(NWELL, 0, bottom + 0.05, WIDTH, complement_y(complements[0].well))

    # Metal3 levels: input buses in the P half of the high row and the N half of the low row, outputs
    # of the high row near slice 0, outputs of the low row in its P half, jogs of the complement row
    high_p = highs[0].height - P_TOP_GAP - stack_length([k for k, _ in parallel(["EN", "b", "a"], fingers(HIGH_P))])
    high_buses = {net: high_y(high_p + 0.1 + 0.42 * k) for k, net in enumerate(["EN", "a3b", "A3", "a2b", "A2"])}
    high_outputs = {"hi0b": high_y(0.35), "hi1b": high_y(0.35), "hi2b": high_y(0.35), "hi3b": high_y(0.77),
                    "lo2b": high_y(0.77), "lo3b": high_y(1.35)}
    low_buses = {net: low_y(0.35 + 0.42 * k) for k, net in enumerate(["a1b", "A1", "a0b", "A0"])}
    low_p = lows[0].height - P_TOP_GAP - stack_length([k for k, _ in parallel(["b", "a"], fingers(LOW_P))])
    low_outputs = {"lo0b": low_y(low_p + 0.2), "lo1b": low_y(low_p + 0.2), "lo3b": low_y(low_p + 0.2),
                   "lo2b": low_y(low_p + 0.62)}
    jog_n = complement_y(0.6)
    jog_p = complement_y(complements[0].height - 0.8)

    # inputs of the NANDs down or up to their buses
    bus_taps = {}
    for gates, xs, to_y, buses in ((highs, HIGH_X, high_y, high_buses), (lows, low_x, low_y, low_buses)):
        for gate, x in zip(gates, xs):
            for column, pad, net in zip(gate.columns, gate.pads, gate.inputs):
                wires.column(net, x + column, to_y(pad), buses[net])
                wires.via2(x + column, buses[net])
                bus_taps.setdefault(net, []).append(x + column)

    # pins on the bottom edge, each straight up a Metal2 column; EN's is the EN column of the second
    # high NAND
    pins = {
        "A0": (complement_x[0] + COMPLEMENT_FRAME[0][0], low_buses["A0"]),
        "A1": (complement_x[1] + COMPLEMENT_FRAME[0][0], low_buses["A1"]),
        "A2": (complement_x[2] + COMPLEMENT_FRAME[0][0], high_buses["A2"]),
        "A3": (complement_x[3] + COMPLEMENT_FRAME[0][0], complement_y(complements[3].pads[0])),
        "EN": (en_x, high_y(highs[1].pads[0])),
    }
    for net, (x, y) in pins.items():
        wires.column(net, x, bottom + 0.145, y)
        top.label(METAL2, net, x, bottom + 0.1)
    for net in ("A0", "A1", "A2"):
        x, y = pins[net]
        wires.via2(x, y)
        bus_taps.setdefault(net, []).append(x)

    # A3 over to its riser below the complement's pad
    x = pins["A3"][0]
    wires.via2(x, jog_p)
    wires.line("A3", jog_p, x, a3_riser)
    wires.via2(a3_riser, jog_p)
    wires.column("A3", a3_riser, jog_p, high_buses["A3"])
    wires.via2(a3_riser, high_buses["A3"])
    bus_taps["A3"].append(a3_riser)

    # complement outputs: a0b and a2b straight up, a1b and a3b over to their risers first
    for index, riser in ((0, None), (1, a1b_riser), (2, None), (3, a3b_riser)):
        net = f"a{index}b"
        gate, x = complements[index], complement_x[index] + COMPLEMENT_FRAME[2]
        bus = low_buses[net] if index < 2 else high_buses[net]
        pad = complement_y(gate.pads[0])
        if riser is None:
            wires.column(net, x, pad, bus)
            wires.via2(x, bus)
            bus_taps[net].append(x)
            continue
        wires.column(net, x, pad, jog_n)
        wires.via2(x, jog_n)
        wires.line(net, jog_n, x, riser)
        wires.via2(riser, jog_n)
        wires.column(net, riser, jog_n, bus)
        wires.via2(riser, bus)
        bus_taps[net].append(riser)

    # buses
    for buses in (high_buses, low_buses):
        for net, y in buses.items():
            wires.line(net, y, min(bus_taps[net]), max(bus_taps[net]))

    # NAND outputs over to their predecode lines; lo2b passes the high row left of its line and steps
    # over to it near slice 0, and so does lo3b if its line misses the window of the third high NAND
    risers = {"lo2b": LO2_RISER}
    window = (HIGH_X[2] + HIGH_FRAME[0][-1] + 0.41, HIGH_X[2] + HIGH_FRAME[2] - 0.41)
    if not window[0] <= track("lo3b") <= window[1]:
        risers["lo3b"] = snap(window[0] + 0.01)
    for gates, xs, to_y, outputs in ((highs, HIGH_X, high_y, high_outputs), (lows, low_x, low_y, low_outputs)):
        for gate, x in zip(gates, xs):
            net = gate.cell.name
            x += gate.strap
            y = outputs[net]
            riser = risers.get(net, track(net))
            wires.column(net, x, to_y(gate.pads[0]), y)
            if abs(riser - x) < 0.3:
                # too close for two Via2, so a short Metal2 piece meets the line instead
                wires.add(METAL2, net, min(x, riser) - 0.1, y - 0.145, max(x, riser) + 0.1, y + 0.145)
            else:
                wires.via2(x, y)
                wires.line(net, y, x, riser)
                wires.via2(riser, y)
            if riser != track(net):
                wires.column(net, riser, y, high_outputs[net])
                y = high_outputs[net]
                wires.via2(riser, y)
                wires.line(net, y, riser, track(net))
                wires.via2(track(net), y)
            taps.append((net, y))

    # row slices, odd ones mirrored about their VDD rail
    rail_ys = [(high_y(highs[0].height), "VDD"), (low_bottom, "VSS"), (complement_bottom, "VDD")]
    for j in range(ROWS):
        cell, band_taps = row_driver(j)
        base = SLICE * j
        mirrored = j % 2 == 1
        if mirrored:
            top.cell.add(gdstk.Reference(cell, (0, base + SLICE), x_reflection=True))
        else:
            top.cell.add(gdstk.Reference(cell, (0, base)))
        for net, y in band_taps:
            taps.append((net, base + SLICE - y if mirrored else base + y))
        rail_ys.append((base, "VDD" if mirrored else "VSS"))
        stub = (base + SLICE - ROW_STUB[1], base + SLICE - ROW_STUB[0]) if mirrored else (base + ROW_STUB[0], base + ROW_STUB[1])
        top.rect(METAL3_PIN, STUB_X - 0.15, stub[0], STUB_X + 0.15, stub[1])
        top.label(METAL3, f"ROW{j}", STUB_X, (stub[0] + stub[1]) / 2)
    height = SLICE * ROWS
    rail_ys.append((height, "VSS"))
    rails(top, rail_ys)

    # predecode lines up the slices, each from its lowest to its highest tap
    spans = {}
    for net, y in taps:
        spans.setdefault(net, []).append(y)
    for net, ys in spans.items():
        wires.column(net, track(net), min(ys), max(ys))

    # supplies: a Metal2 line each over the slice devices ties the slice rails, and a strap each at the
    # left edge ties the predecode rails to slice 0
    for x, net in ((VSS_LINE, "VSS"), (VDD_LINE, "VDD")):
        ys = [y for y, rail_net in rail_ys if rail_net == net and y >= 0]
        top.rect(METAL2, x - 0.1, min(ys) - 0.1, x + 0.1, max(ys) + 0.1)
        for y in ys:
            top.via1(x, y)
    for x, net, ys in ((VDD_STRAP, "VDD", [complement_bottom, high_y(highs[0].height), SLICE]),
                       (VSS_STRAP, "VSS", [low_bottom, 0.0])):
        wires.add(METAL2, net, x - 0.1, min(ys) - 0.1, x + 0.1, max(ys) + 0.1)
        for y in ys:
            top.via1(x, y)
            wires.shapes.append((METAL2, net, snap(x - 0.145), snap(y - 0.1), snap(x + 0.145), snap(y + 0.1)))
    top.label(METAL1, "VSS", 0.3, 0)
    top.label(METAL1, "VDD", 0.3, SLICE)
    wires.check()

    top.rect(BOUNDARY, 0, bottom, WIDTH, height)
    return top.cell, WIDTH, height - bottom, bottom


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/rowdec.gds")
    args = parser.parse_args()

    top, width, height, bottom = rowdec()
    out = write(top, args.out)
    print(f"{out}: {width:.2f} x {height:.2f} um, {width * height:.1f} um2, bottom edge at y = {bottom:.2f}")


if __name__ == "__main__":
    main()
