#!/usr/bin/env python3
"""Draws the input flip-flop (cells/dff.spice) as a row cell that abuts its neighbours on both sides."""

import argparse

from sheet import (
    ACTIV,
    POLY,
    METAL1,
    METAL2,
    PSD,
    NWELL,
    BOUNDARY,
    Sheet,
    contact_rows,
    write,
)

# rows, in um: VSS rail at 0, VDD rail at HEIGHT
HEIGHT = 4.90
WIDTH = 8.35
N_BOTTOM = 0.50
P_TOP = 4.40
P_DEEPEST = 3.80
GATE_LENGTH = 0.13

# routing levels between the rows: poly pads, Via1 and the Metal2 tracks
LEVELS = (1.15, 1.65, 2.15, 2.65, 3.15)

# device widths
CKN_P, CKN_N = 0.6, 0.3
MASTER_P, MASTER_N = 0.4, 0.3
HOLD = 0.15
MB_P, MB_N = 0.4, 0.2
SLAVE_P, SLAVE_N = 0.6, 0.3
# XQP (1.2 um) and XQN (0.6 um) as two fingers each, so that both rows keep one height
Q_P, Q_N = 0.6, 0.3

# the two diffusion chains, left to right: contacts (net, strapped across the rows) and gates
# (P width, N width, P gate net, N gate net); a None between two gates is an uncontacted series node
CHAINS = (
    (
        ("ckn", True),
        (CKN_P, CKN_N, "CLK", "CLK"),
        ("supply", False),
        (MASTER_P, MASTER_N, "D", "D"),
        None,
        (MASTER_P, MASTER_N, "CLK", "ckn"),
        ("m", True),
        (HOLD, HOLD, "ckn", "CLK"),
        None,
        (HOLD, HOLD, "mb", "mb"),
        ("supply", False),
        (MB_P, MB_N, "m", "m"),
        ("mb", True),
    ),
    (
        ("supply", False),
        (SLAVE_P, SLAVE_N, "mb", "mb"),
        None,
        (SLAVE_P, SLAVE_N, "ckn", "CLK"),
        ("s", True),
        (HOLD, HOLD, "CLK", "ckn"),
        None,
        (HOLD, HOLD, "Q", "Q"),
        ("supply", False),
        (Q_P, Q_N, "s", "s"),
        ("Q", True),
        (Q_P, Q_N, "s", "s"),
        ("supply", False),
    ),
)

# level of each net's Metal2 track; CLK has two, one under ckn and one over it
TRACKS = {"CLK": (0, 2), "ckn": (1,), "m": (3,), "mb": (4,), "s": (3,), "Q": (4,), "D": (3,)}


def place():
    """x of every contact and gate. A strapped contact keeps its gates 0.41 away, so that their Via1
    landings clear the strap by the Metal1 space."""
    contacts, gates = [], []
    x = 0.33
    for chain in CHAINS:
        previous = None
        for item in chain:
            if item is None:
                previous = "node"
                continue
            if len(item) == 2:
                if previous is not None:
                    x += 0.41 if item[1] or previous == "strapped" else 0.285
                contacts.append((x, *item))
                previous = "strapped" if item[1] else "contact"
            else:
                if previous == "node":
                    x += 0.40
                elif previous is not None:
                    x += 0.41 if previous == "strapped" else 0.285
                gates.append((x, *item))
                previous = "gate"
        x += 0.51
    return contacts, gates


def diffusion(sheet, contacts, gates, bottom, top_of, pick):
    """Active of one row: a rectangle for each gate out to its neighbours, a pad at each contact."""
    stops = sorted([(x, "contact") for x, *_ in contacts] + [(x, "gate") for x, *_ in gates])
    widths = {x: pick(item) for x, *item in gates}
    heights = {}
    for index, (x, kind) in enumerate(stops):
        if kind != "gate":
            continue
        left_x, left_kind = stops[index - 1]
        right_x, right_kind = stops[index + 1]
        left = left_x - 0.15 if left_kind == "contact" else (left_x + x) / 2
        right = right_x + 0.15 if right_kind == "contact" else (right_x + x) / 2
        y0, y1 = top_of(widths[x])
        sheet.rect(ACTIV, left, y0, right, y1)
        for stop_x, stop_kind in ((left_x, left_kind), (right_x, right_kind)):
            if stop_kind == "contact":
                heights[stop_x] = max(heights.get(stop_x, 0.3), widths[x])
    rows = {}
    for x, height in heights.items():
        y0, y1 = top_of(height)
        sheet.rect(ACTIV, x - 0.15, y0, x + 0.15, y1)
        rows[x] = contact_rows(y0, y1)
        for y in rows[x]:
            sheet.contact(x, y)
    return rows


def pad(sheet, x, level):
    y = LEVELS[level]
    sheet.poly_contact(x, y)
    sheet.via1(x, y)


def track(sheet, x0, x1, level):
    y = LEVELS[level]
    sheet.rect(METAL2, x0 - 0.145, y - 0.1, x1 + 0.145, y + 0.1)


def dff():
    sheet = Sheet("dff")
    rect = sheet.rect
    contacts, gates = place()

    # diffusion and contacts
    n_rows = diffusion(sheet, contacts, gates, N_BOTTOM, lambda w: (N_BOTTOM, N_BOTTOM + w), lambda g: g[1])
    p_rows = diffusion(sheet, contacts, gates, P_TOP, lambda w: (P_TOP - w, P_TOP), lambda g: g[0])

    # contact columns: supplies to the rails, the other nets strapped from row to row
    for x, net, strapped in contacts:
        n_low, n_high = n_rows[x][0] - 0.13, n_rows[x][-1] + 0.13
        p_low, p_high = p_rows[x][0] - 0.13, p_rows[x][-1] + 0.13
        if net == "supply":
            rect(METAL1, x - 0.08, 0.1, x + 0.08, n_high)
            rect(METAL1, x - 0.08, p_low, x + 0.08, HEIGHT - 0.1)
        else:
            rect(METAL1, x - 0.08, n_low, x + 0.08, p_high)

    # gates: one poly across both rows, or split where the two halves take opposite clocks
    pins = {}
    for x, p_width, n_width, p_net, n_net in gates:
        half = GATE_LENGTH / 2
        low, high = N_BOTTOM - 0.18, P_TOP + 0.18
        if p_net == n_net:
            rect(POLY, x - half, low, x + half, high)
            for level in TRACKS[p_net]:
                pad(sheet, x, level)
                pins.setdefault(p_net, []).append((x, level))
        else:
            n_level = TRACKS[n_net][0]
            p_level = TRACKS[p_net][-1]
            rect(POLY, x - half, low, x + half, LEVELS[n_level])
            rect(POLY, x - half, LEVELS[p_level], x + half, high)
            pad(sheet, x, n_level)
            pad(sheet, x, p_level)
            pins.setdefault(n_net, []).append((x, n_level))
            pins.setdefault(p_net, []).append((x, p_level))

    # straps join their net's track
    for x, net, strapped in contacts:
        if strapped:
            level = TRACKS[net][0]
            sheet.via1(x, LEVELS[level])
            pins.setdefault(net, []).append((x, level))

    # Metal2 tracks
    for net, points in pins.items():
        for level in set(level for _, level in points):
            xs = [x for x, at in points if at == level]
            track(sheet, min(xs), max(xs), level)

    # D stands alone on its level, so its stub reaches up one more level to meet the Metal2 area
    d_x = pins["D"][0][0]
    rect(METAL2, d_x - 0.1, LEVELS[3] - 0.15, d_x + 0.1, LEVELS[4] + 0.15)

    # rails with substrate and well ties along the whole edge, so that neighbours merge
    for y, tie in ((0, "p"), (HEIGHT, "n")):
        rect(METAL1, 0, y - 0.2, WIDTH, y + 0.2)
        rect(ACTIV, 0, y - 0.15, WIDTH, y + 0.15)
        for index in range(int(WIDTH / 0.5)):
            sheet.contact(0.25 + index * 0.5, y)
    rect(PSD, -0.03, -0.18, WIDTH + 0.03, 0.18)

    # well and implant of the P row
    rect(NWELL, -0.25, P_DEEPEST - 0.31, WIDTH + 0.25, HEIGHT + 0.39)
    rect(PSD, -0.03, P_DEEPEST - 0.30, WIDTH + 0.03, HEIGHT - 0.18)

    # pins: CLK on its upper track, Q on its track near the strap
    clock_x = 3.5
    q_x = max(x for x, _ in pins["Q"])
    sheet.label(METAL2, "D", d_x, LEVELS[3])
    sheet.label(METAL2, "CLK", clock_x, LEVELS[2])
    sheet.label(METAL2, "Q", q_x, LEVELS[4])
    sheet.label(METAL1, "VDD", 0.5, HEIGHT)
    sheet.label(METAL1, "VSS", 0.5, 0)
    rect(BOUNDARY, 0, 0, WIDTH, HEIGHT)
    return sheet.cell, {"D": (d_x, LEVELS[3]), "CLK": (clock_x, LEVELS[2]), "Q": (q_x, LEVELS[4])}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/dff.gds")
    args = parser.parse_args()

    cell, _ = dff()
    out = write(cell, args.out)
    print(f"{out}: {WIDTH:.2f} x {HEIGHT:.2f} um")


if __name__ == "__main__":
    main()
