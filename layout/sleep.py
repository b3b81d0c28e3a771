#!/usr/bin/env python3
"""Draws the standby control (periphery header, footer driver, hold latch and clamps) for IHP SG13G2."""

import argparse

import gdstk

from sheet import (
    ACTIV,
    POLY,
    METAL1,
    METAL2,
    PSD,
    METAL3,
    NWELL,
    BOUNDARY,
    Sheet,
    contact_rows,
    snap,
    write,
)

# device sizes, um
HEADER_W = 10.0
HEADER_L = 0.3
HEADER_FINGERS = 8
FOOTER_P = 4.0
FOOTER_N = 2.0
GATE_P = 2.0
GATE_SET = 1.0       # XGS1, XGS2
DISCHARGE_N = 1.0
WEAK_W = 0.15        # XGN, XKN1, XKN2
WEAK_L = 0.5
SHORT = 0.13

# bands of gates side by side, a VSS rail below and a VDD rail above
N_BOTTOM = 0.40
P_TOP_GAP = 0.48
NARROW = 0.30
SPINE_PITCH = 0.48
PAD_PITCH = 0.45
WIRE_PITCH = 0.45
WIRE_MARGIN = 0.35
GATE_SPACE = 0.5
STRAP_PITCH = 0.45

# Metal2 tracks on the left, the supplies first
TRACK_LEFT = 0.35
TRACK_PITCH = 0.42
SUPPLY_TRACKS = {"VSS": 0, "VDD": 1}
CLAMPED = ["RCOL0", "RCOL1", "WCOL0", "WCOL1", "WDCOL0", "WDCOL1", "STROBE", "SETP"]
VDDP_PIN = 2.0
BOTTOM_EDGE = -0.2
TOP_EDGE = 0.4


class Gate:
    """Transistor strips of one gate: nmos lists its items upward from VSS, pmos downward from VDD, each
    ('c', net) for a contact row or ('g', net, length) for a gate. Inputs run outermost first."""

    def __init__(self, name, nmos, pmos, widths, inputs, pins_up=False):
        self.name = name
        self.nmos = nmos
        self.pmos = pmos
        self.n_width, self.p_width = widths
        self.inputs = inputs
        self.pins_up = pins_up
        self.outputs = []
        for item in nmos + pmos:
            if item[0] == "c" and item[1] not in ("VDD", "VSS") and item[1] not in self.outputs:
                self.outputs.append(item[1])

    def span(self):
        """Extent left and right of the strips' left edge."""
        left = 0.25 + SPINE_PITCH * (len(self.inputs) - 1) + 0.15
        straps = len(self.outputs) if self.pins_up else 1
        right = max(self.n_width, self.p_width, NARROW) + 0.3 + STRAP_PITCH * (straps - 1) + 0.145
        return left, right


def strip_length(items, width):
    """Length along y of a strip holding items; a narrow strip keeps 0.15 um from contact to gate."""
    contact_gap = 0.15 if width < NARROW else 0.11
    length = 0.07
    previous = None
    for item in items:
        if previous is not None:
            length += 0.20 if previous == item[0] == "g" else contact_gap
        length += 0.16 if item[0] == "c" else item[2]
        previous = item[0]
    return length + 0.07


def stack(sheet, left, width, start, items):
    """Active strip from start upward, width along x from left; a strip under 0.3 um keeps its width at
    the gates and widens to 0.3 um round its contacts, 0.08 um clear of the gate."""
    narrow = width < NARROW
    contact_gap = 0.15 if narrow else 0.11
    centres = []
    position = start + 0.07
    previous = None
    for item in items:
        if previous is not None:
            position += 0.20 if previous == item[0] == "g" else contact_gap
        size = 0.16 if item[0] == "c" else item[2]
        centres.append(position + size / 2)
        position += size
        previous = item[0]
    end = position + 0.07
    if narrow:
        middle = left + NARROW / 2
        sheet.rect(ACTIV, middle - width / 2, start, middle + width / 2, end)
        xs = [middle]
        for item, y in zip(items, centres):
            if item[0] == "c":
                sheet.rect(ACTIV, left, y - 0.15, left + NARROW, y + 0.15)
    else:
        sheet.rect(ACTIV, left, start, left + width, end)
        xs = contact_rows(left, left + width)
    for item, y in zip(items, centres):
        if item[0] == "c":
            for x in xs:
                sheet.contact(x, y)
    return centres, xs


def draw_gate(sheet, gate, left, n_top, height):
    """Draws one gate with its strips' left edge at left; returns its connections as (net, x, low, high),
    a range of y on Metal1 where a via can land, and its strips for the header's extra metal."""
    rect = sheet.rect
    connections = []
    pads = [n_top + 0.30 + PAD_PITCH * i for i in range(len(gate.inputs))]

    n_centres, n_xs = stack(sheet, left, gate.n_width, N_BOTTOM, gate.nmos) if gate.nmos else ([], [])
    p_items = list(reversed(gate.pmos))
    p_centres, p_xs = [], []
    if gate.pmos:
        p_length = strip_length(p_items, gate.p_width)
        p_bottom = height - P_TOP_GAP - p_length
        p_centres, p_xs = stack(sheet, left, gate.p_width, p_bottom, p_items)
        rect(PSD, left - 0.30, p_bottom - 0.30, left + gate.p_width + 0.30, p_bottom + p_length + 0.18)

    # gates on spines
    gates = {}
    for item, y in list(zip(gate.nmos, n_centres)) + list(zip(p_items, p_centres)):
        if item[0] == "g":
            gates.setdefault(item[1], []).append((y, item[2], gate.n_width if y < n_top else gate.p_width))
    for index, net in enumerate(gate.inputs):
        spine = left - 0.25 - SPINE_PITCH * (len(gate.inputs) - 1 - index)
        low = min(min(y - length / 2 for y, length, _ in gates[net]), pads[index] - 0.15)
        high = max(max(y + length / 2 for y, length, _ in gates[net]), pads[index] + 0.15)
        rect(POLY, spine - 0.065, low, spine + 0.065, high)
        for y, length, strip_width in gates[net]:
            rect(POLY, spine - 0.065, y - length / 2, left + max(strip_width, NARROW) + 0.18, y + length / 2)
        sheet.poly_contact(spine, pads[index])
        rect(METAL1, spine - 0.105, pads[index] - 0.225, spine + 0.105, pads[index] + 0.225)
        connections.append((net, spine, pads[index], pads[index]))

    # supply rows to the rails, the others to straps on the right
    strap = left - 0.26
    first_strap = left + max(gate.n_width, gate.p_width, NARROW) + 0.3
    rows = {}
    for items, centres, xs in ((gate.nmos, n_centres, n_xs), (p_items, p_centres, p_xs)):
        for item, y in zip(items, centres):
            if item[0] != "c":
                continue
            first, last = xs[0] - 0.13, xs[-1] + 0.13
            if item[1] == "VSS" and y == n_centres[0]:
                rect(METAL1, first, 0, last, y + 0.08)
            elif item[1] == "VSS":
                rect(METAL1, strap - 0.08, y - 0.08, last, y + 0.08)
                rect(METAL1, strap - 0.08, 0, strap + 0.08, y + 0.08)
            elif item[1] == "VDD" and y == p_centres[-1]:
                rect(METAL1, first, y - 0.08, last, height)
            elif item[1] == "VDD":
                rect(METAL1, strap - 0.08, y - 0.08, last, y + 0.08)
                rect(METAL1, strap - 0.08, y - 0.08, strap + 0.08, height)
            else:
                rows.setdefault(item[1], []).append((y, first))
    if gate.pins_up:
        # one strap each, the lowest row furthest out so that no bar crosses another's strap
        order = sorted(rows, key=lambda net: -rows[net][0][0])
        for index, net in enumerate(order):
            (y, first), = rows[net]
            x = first_strap + STRAP_PITCH * index
            rect(METAL1, first, y - 0.08, x + 0.105, y + 0.08)
            sheet.via1(x, y, wide_x=False)
            rect(METAL2, x - 0.1, y - 0.145, x + 0.1, height)
            connections.append((net, x, None, y))
    else:
        for net, found in rows.items():
            ys = [y for y, _ in found]
            # straps as wide as a via landing, so that a landing leaves no notch beside a row
            for y, first in found:
                rect(METAL1, first, y - 0.08, first_strap + 0.105, y + 0.08)
            rect(METAL1, first_strap - 0.105, min(ys) - 0.08, first_strap + 0.105, max(ys) + 0.08)
            connections.append((net, first_strap, min(ys), max(ys)))
    return connections, (p_centres, p_xs, p_items)


def band(plan, name, gates):
    """Gates side by side in one band, each input and output brought to its track on Metal3, in a slot of
    its own so that the wires cross the gates to their left freely. Returns the cell, its height, the taps
    on the tracks, the right edge and the header's strips."""
    sheet = Sheet(name)
    n_top = N_BOTTOM + max((strip_length(g.nmos, g.n_width) for g in gates if g.nmos), default=0)
    spines = max(len(g.inputs) for g in gates)
    p_bottom = max(n_top + 0.70, n_top + 0.30 + PAD_PITCH * (spines - 1) + 0.30)
    p_lengths = [strip_length(list(reversed(g.pmos)), g.p_width) for g in gates if g.pmos]
    height = p_bottom + max(p_lengths, default=0.0) + (P_TOP_GAP if p_lengths else 0.55)
    wires = sum(len(g.inputs) + (0 if g.pins_up else len(g.outputs)) for g in gates)
    height = snap(max(height, 2 * WIRE_MARGIN + WIRE_PITCH * (wires - 1)))
    lowest_p = height - P_TOP_GAP - max(p_lengths) if p_lengths else height - 0.24
    well = snap(min((n_top + lowest_p) / 2, height - 0.55))
    assert well >= n_top + 0.31 and (not p_lengths or lowest_p - well >= 0.31), name
    sheet.rect(NWELL, 0, well, plan.width, height)

    # gates left to right
    connections = []
    header_strips = None
    x = plan.gates_left
    for gate in gates:
        left_span, right_span = gate.span()
        left = x + left_span
        found, strips = draw_gate(sheet, gate, left, n_top, height)
        connections += found
        if gate.name == "header":
            header_strips = (left, strips)
        x = left + right_span + GATE_SPACE
    right = x - GATE_SPACE

    # wire slots, nearest first
    slots = [WIRE_MARGIN + WIRE_PITCH * i for i in range(int((height - 2 * WIRE_MARGIN) / WIRE_PITCH + 1e-6) + 1)]
    taps = []
    for net, x, low, high in sorted((c for c in connections if c[2] is not None), key=lambda c: c[2]):
        slot = min(slots, key=lambda y: max(low - y, y - high, 0))
        slots.remove(slot)
        via = min(max(slot, low), high)
        sheet.via1(x, via, wide_x=False)
        bottom, top = min(via, slot) - 0.145, max(via, slot) + 0.145
        if top - bottom < 0.74:
            middle = (top + bottom) / 2
            bottom, top = middle - 0.37, middle + 0.37
        sheet.rect(METAL2, x - 0.1, bottom, x + 0.1, top)
        sheet.via2(x, slot)
        track = plan.track(net)
        sheet.rect(METAL3, track - 0.145, slot - 0.1, x + 0.145, slot + 0.1)
        sheet.via2(track, slot)
        taps.append((net, slot))
    pins = [(net, x) for net, x, low, _ in connections if low is None]
    return sheet, height, taps, right, header_strips, pins


def header_metal(sheet, plan, height, left, strips):
    """Wide Metal2 over both ends of the header strip carries its current, VDD on the left and VDDP on
    the right, where it also forms the VDDP pin on the right edge. Returns the y of the pin's middle."""
    centres, xs, items = strips
    for item, y in zip(items, centres):
        if item[0] != "c" or y == centres[-1]:
            continue
        columns = xs[1:4:2] if item[1] == "VDD" else xs[-6:-1:2]
        for x in columns:
            sheet.via1(x, y)
    low = min(y for item, y in zip(items, centres) if item[0] == "c")
    sheet.rect(METAL2, xs[1] - 0.145, low - 0.1, xs[3] + 0.145, height)
    for x in xs[1:4:2]:
        sheet.via1(x, height)
    sheet.rect(METAL2, xs[-6] - 0.145, low - 0.1, plan.width, height - 0.5)
    return (low - 0.1 + height - 0.5) / 2


def inverter(name, net_in, net_out, n_width, p_width, length=SHORT):
    nmos = [("c", "VSS"), ("g", net_in, length), ("c", net_out)]
    pmos = [("c", "VDD"), ("g", net_in, SHORT), ("c", net_out)]
    return Gate(name, nmos, pmos, (n_width, p_width), [net_in])


def bands():
    """Three bands from the bottom edge up: the header gate, the header and footer, the hold latch and
    the clamps. The clamps sit in the top band, so their lines go straight up to the pins."""
    header_items = [("c", "VDD")]
    for index in range(HEADER_FINGERS):
        header_items += [("g", "hdr", HEADER_L), ("c", "VDDP" if index % 2 == 0 else "VDD")]
    clamps = []
    for index in range(0, len(CLAMPED), 2):
        first, second = CLAMPED[index], CLAMPED[index + 1]
        nmos = [("c", first), ("g", "hold", SHORT), ("c", "VSS"), ("g", "hold", SHORT), ("c", second)]
        clamps.append(Gate(f"clamp{index // 2}", nmos, [], (0.3, 0), ["hold"], pins_up=True))
    return [
        ("sleep_gate", [
            inverter("input", "SLEEP", "sn", 0.3, 0.6),
            Gate("weak", [("c", "VSS"), ("g", "sn", WEAK_L), ("c", "hdr")], [], (WEAK_W, 0), ["sn"]),
            Gate("gate", [("c", "VSS"), ("g", "awake", SHORT), ("g", "sn", SHORT), ("c", "hdr")],
                 [("c", "VDD"), ("g", "sn", SHORT), ("c", "hdr")], (GATE_SET, GATE_P), ["awake", "sn"]),
            Gate("discharge", [("c", "VSS"), ("g", "hdr", SHORT), ("c", "VDDP")], [], (DISCHARGE_N, 0), ["hdr"]),
        ]),
        ("sleep_header", [
            inverter("footer", "hdr", "SLEEPB", FOOTER_N, FOOTER_P),
            Gate("header", [], header_items, (0, HEADER_W), ["hdr"]),
        ]),
        ("sleep_hold", [
            Gate("hold", [("c", "VSS"), ("g", "VDDP", WEAK_L), ("g", "SLEEPB", WEAK_L), ("c", "hold")],
                 [("c", "VDD"), ("g", "VDDP", SHORT), ("c", "hold"), ("g", "SLEEPB", SHORT), ("c", "VDD")],
                 (WEAK_W, 0.6), ["VDDP", "SLEEPB"]),
            Gate("keeper", [("c", "VSS"), ("g", "SLEEPB", SHORT), ("g", "awake", SHORT), ("c", "hold")], [],
                 (0.3, 0), ["SLEEPB", "awake"]),
            inverter("awake", "hold", "awake", 0.15, 0.3),
        ] + clamps),
    ]


class Plan:
    """Horizontal positions that depend on the track count and the widest band."""

    def __init__(self, tracks, width=40.0):
        self.tracks = dict(SUPPLY_TRACKS, **tracks)
        self.gates_left = TRACK_LEFT + max(self.tracks.values()) * TRACK_PITCH + 0.1 + 0.5
        self.width = width

    def track(self, net):
        return TRACK_LEFT + self.tracks.get(net, 0) * TRACK_PITCH


def place(plan):
    """Stacks the bands, mirroring the middle one; returns the top, taps, rails, pins and extents."""
    top = Sheet("sleep")
    taps = []
    rails = []
    pins = []
    base = 0.0
    right = 0.0
    vddp = None
    for index, (name, gates) in enumerate(bands()):
        sheet, height, band_taps, band_right, header, band_pins = band(plan, name, gates)
        mirrored = index % 2 == 1
        right = max(right, band_right)
        if header:
            middle = header_metal(sheet, plan, height, *header)
            vddp = base + height - middle if mirrored else base + middle
        if mirrored:
            top.cell.add(gdstk.Reference(sheet.cell, (0, base + height), x_reflection=True))
        else:
            top.cell.add(gdstk.Reference(sheet.cell, (0, base)))
        taps += [(net, base + height - y if mirrored else base + y) for net, y in band_taps]
        pins += band_pins
        rails.append((base, "VDD" if mirrored else "VSS"))
        base += height
    assert not mirrored, "the clamps' lines leave through the top of an upright band"
    rails.append((base, "VDD"))
    return top, taps, rails, pins, base, right, vddp


def assign(taps, height):
    """Packs the nets onto as few tracks as their extents allow, after the supplies."""
    spans = {}
    for net, y in taps:
        spans.setdefault(net, []).append(y)
    spans["SLEEP"].append(BOTTOM_EDGE + 0.145)
    spans["SLEEPB"].append(height + TOP_EDGE - 0.145)
    extents = {net: (min(ys) - 0.145, max(ys) + 0.145) for net, ys in spans.items()}
    tracks = {}
    busy = []
    for net, (low, high) in sorted(extents.items(), key=lambda item: item[1][0]):
        for index, until in enumerate(busy):
            if until < low - 0.3:
                busy[index] = high
                tracks[net] = index + len(SUPPLY_TRACKS)
                break
        else:
            tracks[net] = len(busy) + len(SUPPLY_TRACKS)
            busy.append(high)
    return tracks, extents


def sleep():
    # tracks and width both move the gates, so the layout is planned before it is drawn
    _, taps, _, _, height, _, _ = place(Plan({}))
    tracks, _ = assign(taps, height)
    _, _, _, _, _, right, _ = place(Plan(tracks))
    plan = Plan(tracks, snap(right + 0.3))
    top, taps, rails, pins, height, _, vddp = place(plan)
    _, extents = assign(taps, height)

    # tracks, with the pins at the edges
    for net, (low, high) in extents.items():
        x = plan.track(net)
        top.rect(METAL2, x - 0.1, low, x + 0.1, high)
    top.label(METAL2, "SLEEP", plan.track("SLEEP"), BOTTOM_EDGE + 0.1)
    top.label(METAL2, "SLEEPB", plan.track("SLEEPB"), height + TOP_EDGE - 0.1)
    for net, x in pins:
        top.rect(METAL2, x - 0.1, height - 0.2, x + 0.1, height + TOP_EDGE)
        top.label(METAL2, net, x, height + TOP_EDGE - 0.1)
    top.label(METAL2, "VDDP", plan.width - VDDP_PIN / 2, vddp, half=VDDP_PIN / 2)

    # rails with substrate and well ties, joined by the supply tracks
    for y, net in rails:
        top.rect(METAL1, 0, y - 0.2, plan.width, y + 0.2)
        inset = 0.3 if net == "VDD" else 0.2
        top.rect(ACTIV, inset, y - 0.15, plan.width - inset, y + 0.15)
        if net == "VSS":
            top.rect(PSD, inset - 0.03, y - 0.18, plan.width - inset + 0.03, y + 0.18)
        count = int((plan.width - 2 * inset - 0.3) / 0.5) + 1
        for index in range(count):
            top.contact(inset + 0.15 + index * 0.5, y)
    for net in SUPPLY_TRACKS:
        ys = [y for y, rail in rails if rail == net]
        x = plan.track(net)
        top.rect(METAL2, x - 0.1, min(ys) - 0.1, x + 0.1, max(ys) + 0.1)
        for y in ys:
            top.via1(x, y, wide_x=False)
    top.label(METAL1, "VSS", plan.width / 2, 0)
    top.label(METAL1, "VDD", plan.width / 2, height)

    # the top rail's well ties need well above the rail too
    top.rect(NWELL, 0, height - 0.2, plan.width, height + TOP_EDGE)
    top.rect(BOUNDARY, 0, BOTTOM_EDGE, plan.width, height + TOP_EDGE)

    # origin at the boundary's lower left corner
    for item in top.cell.polygons:
        item.translate(0, -BOTTOM_EDGE)
    for item in top.cell.references + top.cell.labels:
        item.origin = (item.origin[0], item.origin[1] - BOTTOM_EDGE)
    return top.cell, plan.width, height + TOP_EDGE - BOTTOM_EDGE


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/sleep.gds")
    args = parser.parse_args()

    top, width, height = sleep()
    out = write(top, args.out)
    print(f"{out}: {width:.2f} x {height:.2f} um, {width * height:.1f} um2")


if __name__ == "__main__":
    main()
