#!/usr/bin/env python3
"""Draws the write bitline driver slice for IHP SG13G2."""

import argparse

from sheet import (
    ACTIV,
    POLY,
    METAL1,
    METAL2,
    PSD,
    VIA1,
    METAL3,
    NWELL,
    BOUNDARY,
    Sheet,
    strip,
    write,
)

WIDTH = 2.86
HEIGHT = 3.87

# Metal2 tracks of the bit column
WD_X = 0.295
WBL_X = 2.195

# gate columns, shared by the NMOS and PMOS rows
WD_GATE = 0.635
SETP_GATE = 1.205
WDLOW_GATE = 1.745
WCOL_GATE = 2.255

# rows, VSS rail at 0 and VDD rail at HEIGHT
N_BOTTOM = 0.48
N_TOP = 1.68
LOW = 2.02
HIGH = 2.50
P_BOTTOM = 2.75
P_TOP = 3.35
WELL_BOTTOM = 2.25

# Metal3 lines
WCOL_Y = 2.29
SETP_Y = 2.71


def rails(sheet):
    """VSS rail and substrate tie on the bottom edge, VDD rail and well tie on the top edge, where the
    sense slice above draws the same tie."""
    rect = sheet.rect
    for y in (0, HEIGHT):
        rect(METAL1, 0, y - 0.2, WIDTH, y + 0.2)
        for index in range(5):
            sheet.contact(0.45 + 0.49 * index, y)
    rect(ACTIV, 0.2, -0.15, WIDTH - 0.2, 0.15)
    rect(PSD, 0.17, -0.18, WIDTH - 0.17, 0.18)
    rect(ACTIV, 0.3, HEIGHT - 0.15, WIDTH - 0.3, HEIGHT + 0.15)

    # wells and implant, the well 0.12 past both sides as in the sense slice
    rect(NWELL, -0.12, WELL_BOTTOM, WIDTH + 0.12, HEIGHT + 0.40)
    rect(PSD, 0, WELL_BOTTOM, WIDTH, HEIGHT - 0.20)


def wbl_driver():
    sheet = Sheet("wbl_driver")
    rect = sheet.rect
    rails(sheet)

    # NMOS row: XNN2 and XNN1 at 0.15 on stepped active, then XDN2 and XDN1 at 1.2 from the shared VSS
    pad_top = N_BOTTOM + 0.3
    for x in (0.35, 0.92):
        rect(ACTIV, x - 0.15, N_BOTTOM, x + 0.15, pad_top)
    rect(ACTIV, 0.50, N_BOTTOM, 1.34, N_BOTTOM + 0.15)
    n_y = N_BOTTOM + 0.15
    sheet.contact(0.35, n_y)
    sheet.contact(0.92, n_y)
    n_rows = strip(sheet, [1.49, 2.51], [WDLOW_GATE, WCOL_GATE], N_BOTTOM, N_TOP)

    # PMOS row: XNP2 and XNP1 in series, then XDP2 and XDP1 on WBL
    gates = [WD_GATE, SETP_GATE, WDLOW_GATE, WCOL_GATE]
    p_rows = strip(sheet, [0.38, 1.46, 2.00, 2.51], gates, P_BOTTOM, P_TOP)

    # gates cross from one row to the other
    for x in gates:
        rect(POLY, x - 0.065, N_BOTTOM - 0.18, x + 0.065, P_TOP + 0.18)

    # supply straps
    for x, top in ((0.35, n_y + 0.13), (1.49, n_rows[-1] + 0.13)):
        rect(METAL1, x - 0.08, 0.1, x + 0.08, top)
    for x in (1.46, 2.51):
        rect(METAL1, x - 0.08, p_rows[0] - 0.13, x + 0.08, HEIGHT - 0.1)

    # WD from its pin to both gates
    rect(POLY, 0.25, 0.97, WD_GATE + 0.065, 1.27)
    sheet.contact(0.40, 1.12)
    rect(METAL1, 0.19, 0.96, 0.50, 1.28)
    sheet.square(VIA1, WD_X, 1.12, 0.19)
    rect(METAL2, WD_X - 0.1, 0, WD_X + 0.1, 1.265)

    # wdlow: NOR output on both rows, to the driver gates
    rect(METAL1, 0.84, n_y - 0.13, 1.00, LOW + 0.13)
    rect(METAL1, 0.30, LOW - 0.13, 1.69, LOW + 0.13)
    rect(METAL1, 0.30, LOW - 0.13, 0.46, p_rows[-1] + 0.13)
    sheet.poly_contact(1.61, LOW)

    # WBL: driver drains on both rows, up to the pin
    rect(METAL1, 2.43, n_rows[0] - 0.13, 2.59, LOW + 0.08)
    rect(METAL1, 1.92, LOW - 0.145, 2.59, LOW + 0.145)
    rect(METAL1, 1.92, LOW - 0.08, 2.08, p_rows[-1] + 0.13)
    sheet.via1(WBL_X, LOW, wide_x=False)
    rect(METAL2, WBL_X - 0.1, LOW - 0.145, WBL_X + 0.1, HEIGHT)

    # SETP from its Metal3 line, left of the SO channel
    sheet.poly_contact(SETP_GATE, HIGH)
    rect(METAL1, 0.645, HIGH - 0.08, SETP_GATE + 0.13, HIGH + 0.08)
    setp_x = 0.75
    sheet.via1(setp_x, HIGH, wide_x=False)
    rect(METAL2, setp_x - 0.1, HIGH - 0.36, setp_x + 0.1, HIGH + 0.36)
    sheet.via2(setp_x, SETP_Y)
    rect(METAL3, 0, SETP_Y - 0.1, WIDTH, SETP_Y + 0.1)

    # WCOL from its Metal3 line, right of the WBL track
    rect(POLY, WCOL_GATE, HIGH - 0.15, 2.55, HIGH + 0.15)
    sheet.contact(2.40, HIGH)
    wcol_x = 2.63
    rect(METAL1, 2.27, HIGH - 0.08, wcol_x + 0.105, HIGH + 0.08)
    sheet.via1(wcol_x, HIGH, wide_x=False)
    rect(METAL2, wcol_x - 0.1, HIGH - 0.36, wcol_x + 0.1, HIGH + 0.36)
    sheet.via2(wcol_x, WCOL_Y)
    rect(METAL3, 0, WCOL_Y - 0.1, WIDTH, WCOL_Y + 0.1)

    sheet.label(METAL2, "WBL", WBL_X, HEIGHT - 0.1)
    sheet.label(METAL2, "WD", WD_X, 0.1)
    sheet.label(METAL3, "SETP", 1.43, SETP_Y)
    sheet.label(METAL3, "WCOL", 1.43, WCOL_Y)
    sheet.label(METAL1, "VDD", 1.43, HEIGHT)
    sheet.label(METAL1, "VSS", 1.43, 0)
    rect(BOUNDARY, 0, 0, WIDTH, HEIGHT)
    return sheet.cell, WIDTH, HEIGHT


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/wbl_driver.gds")
    args = parser.parse_args()

    top, width, height = wbl_driver()
    out = write(top, args.out)
    print(f"{out}: {width:.2f} x {height:.2f} um, {width * height:.2f} um2")


if __name__ == "__main__":
    main()
