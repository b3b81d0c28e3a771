#!/usr/bin/env python3
"""Draws the word-pair tile (16 cells and the drivers of its two words) for IHP SG13G2."""

import argparse

import gdstk

from sheet import (
    ACTIV,
    POLY,
    METAL1,
    METAL2,
    PSD,
    VIA1,
    METAL3,
    NWELL,
    METAL4,
    BOUNDARY,
    Sheet,
    strip,
    write,
)

# word row, in um: VSS rail at 0, VDD rail at WORD_HEIGHT, the second word mirrored above it
WORD_HEIGHT = 4.58
CELL_PITCH = 2.86
BITS = 8

# driver rows
N_TOP = 1.98
P_BOTTOM = 3.04
LOW = 2.27
HIGH = 2.75
DRIVER_WELL = 2.51
CELL_WELL = 3.37
CELL_PSD = 3.45
PSD_TOP = 4.40

# word lines on Metal3 and row lines on Metal4, word 0 side
RF_Y = 1.0
WWL_Y = 1.70
VSSW_Y = 2.69
RROW_Y = LOW
WROW_Y = 3.50


def bitcell():
    """One cell of word 0; word 1 uses it mirrored about the VDD rail."""
    sheet = Sheet("wp_bit")
    rect = sheet.rect

    # write pass gate PG, 1.0/0.5, and read device RD, 0.3/0.13
    rect(ACTIV, 0.145, 1.18, 0.955, 1.48)
    rect(POLY, 0.485, 1.00, 0.615, 1.75)
    for x in (0.295, 0.805):
        sheet.contact(x, 1.33)
    rect(ACTIV, 1.165, 0.48, 2.345, 1.48)
    rect(POLY, 1.505, 0.30, 2.005, 1.66)
    rect(POLY, 1.505, 1.66, 1.805, 1.85)
    sheet.contact(1.655, 1.70)
    for y in (0.63, 0.98, 1.33):
        sheet.contact(1.315, y)
        sheet.contact(2.195, y)

    # pull-downs: PD2 0.15/0.13 on VSSW, PD1 0.8/0.5 on VSSC
    # PD2, PU2 and PU1 are narrower than a contact needs, so their active steps out to 0.3 um
    # 0.07 um clear of the gate, which keeps the drawn width at the channel.
    rect(ACTIV, 0.595, 2.54, 0.895, 2.84)
    rect(ACTIV, 0.895, 2.69, 1.165, 2.84)
    rect(ACTIV, 1.165, 2.54, 1.465, 2.84)
    sheet.contact(0.745, 2.69)
    sheet.contact(1.315, 2.69)
    rect(ACTIV, 1.695, 2.04, 2.875, 2.84)
    rect(POLY, 2.035, 1.86, 2.535, 3.195)
    for y in (2.19, 2.69):
        sheet.contact(1.845, y)
        sheet.contact(2.725, y)

    # pull-ups: PU2 0.15/0.13, PU1 0.2/0.13
    rect(ACTIV, 0.595, 3.90, 0.895, 4.20)
    rect(ACTIV, 0.895, 3.90, 1.165, 4.05)
    rect(ACTIV, 1.165, 3.90, 1.465, 4.20)
    rect(ACTIV, 1.695, 3.90, 1.995, 4.20)
    rect(ACTIV, 1.995, 3.90, 2.265, 4.10)
    rect(ACTIV, 2.265, 3.90, 2.565, 4.20)
    for x in (0.745, 1.315, 1.845, 2.415):
        sheet.contact(x, 4.05)

    # qb gate: PD2, PU2 and, through the jog below PD2, RD
    rect(POLY, 0.485, 1.62, 1.095, 1.75)
    rect(POLY, 0.965, 1.62, 1.095, 4.23)
    rect(POLY, 1.095, 3.545, 1.555, 3.675)
    rect(POLY, 1.555, 3.46, 1.855, 3.76)
    sheet.contact(1.705, 3.61)

    # q gate: PD1 below, PU1 above, branch to the q strap
    rect(POLY, 2.065, 3.195, 2.195, 4.28)
    rect(POLY, 1.575, 3.065, 2.035, 3.195)
    rect(POLY, 1.275, 2.98, 1.575, 3.28)
    sheet.contact(1.425, 3.13)

    # cross-coupled straps
    rect(METAL1, 1.235, 0.50, 1.395, 4.18)
    rect(METAL1, 1.235, 3.05, 1.555, 3.21)
    rect(METAL1, 1.765, 2.06, 1.925, 4.18)
    rect(METAL1, 1.575, 3.53, 1.925, 3.69)

    # bitlines
    rect(METAL1, 0.19, 1.185, 0.40, 1.635)
    sheet.square(VIA1, 0.295, 1.33, 0.19)
    rect(METAL1, 2.09, 0.50, 2.30, 1.46)
    sheet.square(VIA1, 2.195, 0.98, 0.19)

    # read foot RF to its Metal3 line
    rect(METAL1, 0.70, 1.185, 0.91, 1.635)
    sheet.square(VIA1, 0.805, 1.33, 0.19)
    rect(METAL2, 0.705, 0.75, 0.905, 1.48)
    sheet.via2(0.805, RF_Y)

    # write wordline WWL from the PG gate to its Metal3 line
    rect(METAL1, 1.575, 1.50, 1.855, 1.845)
    sheet.square(VIA1, 1.75, WWL_Y, 0.19)
    rect(METAL2, 1.65, 1.33, 1.85, 2.07)
    sheet.via2(1.75, WWL_Y)

    # write rail VSSW from PD2 to its Metal3 line
    rect(METAL1, 0.64, 2.39, 0.85, 2.835)
    sheet.square(VIA1, 0.745, VSSW_Y, 0.19)
    rect(METAL2, 0.645, 2.28, 0.845, 3.02)
    sheet.via2(0.745, VSSW_Y)

    # PD1 source to the VSSC shield
    rect(METAL1, 2.62, 2.06, 2.83, 2.82)
    sheet.square(VIA1, 2.725, 2.44, 0.19)

    # pull-up sources to the VDD rail
    for x in (0.745, 2.415):
        rect(METAL1, x - 0.08, 3.92, x + 0.08, WORD_HEIGHT - 0.1)
    return sheet.cell


def rails_to(sheet, x, rows, up):
    """Metal1 strap from a contact column to the VSS rail (down) or the VDD rail (up)."""
    if up:
        sheet.rect(METAL1, x - 0.08, rows[0] - 0.13, x + 0.08, WORD_HEIGHT - 0.1)
    else:
        sheet.rect(METAL1, x - 0.08, 0.1, x + 0.08, rows[-1] + 0.13)


def nand2(sheet, gate_b, n_width, p_width):
    """NAND2 with input B next to VSS; both input pads sit on the low track, the output leaves on the high one."""
    gate_a = gate_b + 0.9
    n_out = gate_a + 0.45
    p_out = gate_b + 0.45
    n_rows = strip(sheet, [gate_b - 0.255, n_out], [gate_b, gate_a], N_TOP - n_width, N_TOP)
    p_rows = strip(sheet, [gate_b - 0.255, p_out, gate_a + 0.255], [gate_b, gate_a], P_BOTTOM, P_BOTTOM + p_width)
    for x in (gate_b, gate_a):
        sheet.rect(POLY, x - 0.065, N_TOP, x + 0.065, P_BOTTOM)
        sheet.poly_contact(x, LOW)
    rails_to(sheet, gate_b - 0.255, n_rows, up=False)
    rails_to(sheet, gate_b - 0.255, p_rows, up=True)
    rails_to(sheet, gate_a + 0.255, p_rows, up=True)
    sheet.rect(METAL1, n_out - 0.08, n_rows[0] - 0.13, n_out + 0.08, HIGH + 0.08)
    sheet.rect(METAL1, p_out - 0.08, HIGH - 0.08, p_out + 0.08, p_rows[-1] + 0.13)
    sheet.rect(METAL1, p_out - 0.08, HIGH - 0.08, n_out + 0.08, HIGH + 0.08)
    return gate_a, n_out


def inverter(sheet, gate, n_width, p_width, level, fingers=2, p_source_up=True, n_source_down=True):
    """Inverter of an even number of fingers, sources outside and outputs between them; the input pad sits
    left of the first gate. Returns the first output column."""
    gates = [gate + 0.51 * i for i in range(fingers)]
    contacts = [gate - 0.255 + 0.51 * i for i in range(fingers + 1)]
    sources = contacts[0::2]
    outputs = contacts[1::2]
    n_rows = strip(sheet, contacts, gates, N_TOP - n_width, N_TOP)
    if n_source_down:
        for x in sources:
            rails_to(sheet, x, n_rows, up=False)
    top = level + 0.15
    p_rows = None
    if p_width:
        p_rows = strip(sheet, contacts, gates, P_BOTTOM, P_BOTTOM + p_width)
        top = P_BOTTOM
        if p_source_up:
            for x in sources:
                rails_to(sheet, x, p_rows, up=True)
    for x in gates:
        sheet.rect(POLY, x - 0.065, N_TOP, x + 0.065, top)
    sheet.rect(POLY, gate - 0.45, level - 0.15, gate + 0.065, level + 0.15)
    sheet.rect(POLY, gate, level - 0.065, gates[-1], level + 0.065)
    sheet.contact(gate - 0.30, level)
    strap_top = p_rows[-1] + 0.13 if p_rows else level + 0.08
    for x in outputs:
        sheet.rect(METAL1, x - 0.08, n_rows[0] - 0.13, x + 0.08, strap_top)

    # outputs joined on the other track, which passes between the inner source straps
    if len(outputs) > 1:
        wire(sheet, outputs[0] - 0.08, outputs[-1] + 0.08, HIGH if level == LOW else LOW)
    return outputs[0], sources, n_rows, p_rows


def wire(sheet, x0, x1, level):
    sheet.rect(METAL1, x0, level - 0.08, x1, level + 0.08)


def drivers(x0):
    """Sub-wordline drivers of word 0, left to right: read NAND2, read inverter, read foot,
    write NAND2, write inverter, WA-gate NAND2, WA, footer and clamp. Returns the cell, its column x,
    the starts of the word lines, the VSSC taps and the right edge."""
    sheet = Sheet("wp_drive")
    columns = {}

    # read select: NAND2(RROW, RCOL), inverter to RWL, foot driver RS/RP to RF
    gate_b = x0 + 0.405
    gate_a, out = nand2(sheet, gate_b, 0.6, 0.4)
    columns["RCOL"] = gate_b
    sheet.via1(gate_b, LOW)
    sheet.via1(gate_a, LOW)
    sheet.via2(gate_a, LOW)
    sheet.rect(METAL2, gate_a - 0.1, LOW - 0.37, gate_a + 0.1, LOW + 0.37)
    sheet.rect(METAL3, gate_a - 0.1, LOW - 0.37, gate_a + 0.1, LOW + 0.37)
    sheet.via3(gate_a, RROW_Y)

    gate = out + 0.15 + 0.3 + 0.405
    wire(sheet, out, gate - 0.17, HIGH)
    out, sources, _, _ = inverter(sheet, gate, 0.45, 0.9, HIGH)

    # four fingers, because RP needs 4.0 um and the P strip takes 1.0 um a finger
    gate = sources[-1] + 0.15 + 0.3 + 0.405
    wire(sheet, out, gate - 0.17, LOW)
    out, sources, n_rows, _ = inverter(sheet, gate, 0.75, 1.0, LOW, fingers=4)
    sheet.rect(METAL1, out - 0.08, RF_Y, out + 0.08, n_rows[0])
    sheet.via1(out, RF_Y, wide_x=False)
    sheet.rect(METAL2, out - 0.1, RF_Y - 0.36, out + 0.1, RF_Y + 0.36)
    sheet.via2(out, RF_Y)
    rf_start = out

    # write select: NAND2(WROW, WCOL), inverter from VWL to WWL
    gate_b = sources[-1] + 0.15 + 0.3 + 0.405
    gate_a, out = nand2(sheet, gate_b, 0.6, 0.4)
    columns["WCOL"] = gate_b
    sheet.via1(gate_b, LOW)
    sheet.via1(gate_a, LOW)
    sheet.via2(gate_a, LOW)
    sheet.rect(METAL2, gate_a - 0.1, LOW - 0.37, gate_a + 0.1, LOW + 0.37)
    sheet.rect(METAL3, gate_a - 0.1, LOW - 0.15, gate_a + 0.1, WROW_Y + 0.15)
    sheet.via3(gate_a, WROW_Y)

    gate = out + 0.15 + 0.3 + 0.405 + 0.2
    wire(sheet, out, gate - 0.17, HIGH)
    out, sources, n_rows, p_rows = inverter(sheet, gate, 0.4, 1.0, HIGH, p_source_up=False)
    vwl_y = p_rows[1]
    for x in sources:
        sheet.rect(METAL1, x - 0.08, p_rows[0] - 0.13, x + 0.08, p_rows[-1] + 0.13)
        sheet.via1(x, vwl_y, wide_x=False)
    sheet.rect(METAL2, sources[0] - 0.1, vwl_y - 0.1, sources[1] + 0.1, vwl_y + 0.1)
    columns["VWL"] = sources[0]
    sheet.via1(out, WWL_Y, wide_x=False)
    sheet.rect(METAL2, out - 0.1, WWL_Y - 0.36, out + 0.1, WWL_Y + 0.36)
    sheet.via2(out, WWL_Y)
    wwl_start = out

    # write assist: NAND2(WWL, SETP) to the WA gate, WA from VSSW to VSSC
    gate_b = sources[-1] + 0.15 + 0.3 + 0.405 + 0.2
    gate_a, out = nand2(sheet, gate_b, 0.6, 0.3)
    columns["SETP"] = gate_b
    sheet.via1(gate_b, LOW)
    sheet.via1(gate_a, LOW)
    sheet.via2(gate_a, LOW)
    sheet.rect(METAL2, gate_a - 0.1, LOW - 0.37, gate_a + 0.1, LOW + 0.37)
    sheet.rect(METAL3, gate_a - 0.1, WWL_Y - 0.1, gate_a + 0.1, LOW + 0.15)

    gate = out + 0.15 + 0.3 + 0.405
    wire(sheet, out, gate - 0.17, HIGH)
    out, sources, n_rows, _ = inverter(sheet, gate, 0.3, None, HIGH, n_source_down=False)
    sheet.via1(out, VSSW_Y, wide_x=False)
    sheet.rect(METAL2, out - 0.1, VSSW_Y - 0.36, out + 0.1, VSSW_Y + 0.36)
    sheet.via2(out, VSSW_Y)
    vssw_start = out
    vssc = []
    for x in sources:
        sheet.via1(x, n_rows[0])
        vssc.append((x, n_rows[0]))

    # footer: two fingers from VSSC to VSS, gates on SLEEPB
    gate = sources[-1] + 0.15 + 0.3 + 0.405
    out, sources, n_rows, _ = inverter(sheet, gate, 0.5, None, LOW)
    columns["SLEEPB"] = gate - 0.30
    sheet.via1(gate - 0.30, LOW)
    sheet.via1(out, n_rows[0], wide_x=False)
    vssc.append((out, n_rows[0]))

    # clamp 0.15/0.13 on the footer's last source, gate and drain on VSSC, active stepped as PD2's
    source = sources[-1]
    gate = source + 0.285
    drain = gate + 0.285
    sheet.rect(ACTIV, source + 0.15, N_TOP - 0.15, drain - 0.15, N_TOP)
    sheet.rect(ACTIV, drain - 0.15, N_TOP - 0.3, drain + 0.15, N_TOP)
    sheet.contact(drain, N_TOP - 0.15)
    sheet.rect(POLY, gate - 0.065, N_TOP - 0.35, gate + 0.065, LOW)
    sheet.poly_contact(gate, LOW)
    sheet.rect(METAL1, drain - 0.08, N_TOP - 0.28, drain + 0.08, LOW + 0.08)
    wire(sheet, out - 0.08, drain + 0.08, LOW)

    right = drain + 0.15
    starts = {"RF": rf_start, "WWL": wwl_start, "VSSW": vssw_start}
    return sheet.cell, columns, starts, vssc, right


def word(bit):
    """Word 0 row: drivers, eight cells, wells and the word's Metal3 and Metal4 lines."""
    drive, columns, starts, vssc, drive_right = drivers(0.6)
    sheet = Sheet("wp_word")
    sheet.cell.add(gdstk.Reference(drive))
    cells_left = drive_right + 0.1
    right = cells_left + BITS * CELL_PITCH + 0.15
    for index in range(BITS):
        sheet.cell.add(gdstk.Reference(bit, (cells_left + index * CELL_PITCH, 0)))

    # wells and implant
    sheet.rect(NWELL, 0, DRIVER_WELL, cells_left, WORD_HEIGHT)
    sheet.rect(NWELL, cells_left, CELL_WELL, right, WORD_HEIGHT)
    sheet.rect(PSD, 0.3, DRIVER_WELL, cells_left, PSD_TOP)
    sheet.rect(PSD, cells_left, CELL_PSD, right - 0.1, PSD_TOP)

    # word lines
    sheet.rect(METAL3, starts["RF"] - 0.15, RF_Y - 0.15, right - 0.1, RF_Y + 0.15)
    sheet.rect(METAL3, starts["WWL"] - 0.15, WWL_Y - 0.1, right - 0.1, WWL_Y + 0.1)
    sheet.rect(METAL3, starts["VSSW"] - 0.15, VSSW_Y - 0.1, right - 0.1, VSSW_Y + 0.1)

    # row lines cross the whole tile
    sheet.rect(METAL4, 0, RROW_Y - 0.1, right, RROW_Y + 0.1)
    sheet.rect(METAL4, 0, WROW_Y - 0.1, right, WROW_Y + 0.1)
    return sheet.cell, columns, vssc, cells_left, right


def wordpair():
    bit = bitcell()
    row, columns, vssc, cells_left, right = word(bit)
    top = Sheet("wordpair")
    height = 2 * WORD_HEIGHT
    top.cell.add(gdstk.Reference(row))
    top.cell.add(gdstk.Reference(row, (0, height), x_reflection=True))

    # supply rails with substrate and well ties
    for y, tie in ((0, "p"), (WORD_HEIGHT, "n"), (height, "p")):
        top.rect(METAL1, 0, y - 0.2, right, y + 0.2)
        inset = 0.3 if tie == "n" else 0.2
        top.rect(ACTIV, inset, y - 0.15, right - inset, y + 0.15)
        if tie == "p":
            top.rect(PSD, inset - 0.03, y - 0.18, right - inset + 0.03, y + 0.18)
        count = int((right - 2 * inset - 0.3) / 0.5) + 1
        for index in range(count):
            top.contact(inset + 0.15 + index * 0.5, y)

    # bit columns: read bitline, VDD shield, write bitline, VSSC shield
    # RBL0 gets a VSS shield on its left too, so that every read bitline sees the same load
    # and SLEEPB, beyond the footer, couples nothing into it. It is also the only Metal2 between the VSS rails.
    x = cells_left - 0.135
    top.rect(METAL2, x - 0.1, -0.15, x + 0.1, height + 0.15)
    top.square(VIA1, x, 0, 0.19)
    top.square(VIA1, x, height, 0.19)
    for index in range(BITS):
        x = cells_left + index * CELL_PITCH
        top.rect(METAL2, x + 0.195, 0, x + 0.395, height)
        top.rect(METAL2, x + 2.095, 0, x + 2.295, height)
        top.rect(METAL2, x + 1.18, -0.15, x + 1.38, height + 0.15)
        top.square(VIA1, x + 1.28, WORD_HEIGHT, 0.19)
        # VSSC is the tile's own: its shield stops short of the rails and of the next tile's
        top.rect(METAL2, x + 2.625, 0.15, x + 2.825, height - 0.15)
        top.via2(x + 2.725, WORD_HEIGHT)
        top.label(METAL2, f"RBL{index}", x + 0.295, WORD_HEIGHT)
        top.label(METAL2, f"WBL{index}", x + 2.195, WORD_HEIGHT)

    # cell ground VSSC: WA sources and footer drains of both words, across the middle to the shields
    for x, y in vssc:
        top.rect(METAL2, x - 0.1, y, x + 0.1, height - y)
        top.via2(x, WORD_HEIGHT)
    vssc_left = vssc[0][0]
    top.rect(METAL3, vssc_left - 0.15, WORD_HEIGHT - 0.1, right - 0.1, WORD_HEIGHT + 0.1)
    top.label(METAL3, "VSSC", vssc_left, WORD_HEIGHT)

    # column selects, the write wordline supply and the footer gates
    for name, x in columns.items():
        top.rect(METAL2, x - 0.1, 0, x + 0.1, height)
        top.label(METAL2, name, x, WORD_HEIGHT)

    for word_index, mirror in ((0, False), (1, True)):
        for name, y in (("RROW", RROW_Y), ("WROW", WROW_Y)):
            top.label(METAL4, f"{name}{word_index}", 0.3, height - y if mirror else y)
    top.label(METAL1, "VDD", 0.3, WORD_HEIGHT)
    top.label(METAL1, "VSS", 0.3, 0)
    top.rect(BOUNDARY, 0, 0, right, height)
    return top.cell, right, height


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/wordpair.gds")
    args = parser.parse_args()

    top, width, height = wordpair()
    out = write(top, args.out)
    print(f"{out}: {width:.2f} x {height:.2f} um, {width * height:.1f} um2, {width * height / 16:.2f} um2 a bit")


if __name__ == "__main__":
    main()
