#!/usr/bin/env python3
"""Draws the read bitline sense slice (precharge, keeper and skewed inverter) for IHP SG13G2."""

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
HEIGHT = 3.82

# Metal2 tracks of the bit column
RBL_X = 0.295
SO_X = 1.28

# rows, VDD rail at 0 and VSS rail at HEIGHT
KEEP_BOTTOM = 0.40
P_BOTTOM = 1.43
P_TOP = 2.43
RBL_Y = 2.70
PREB_Y = 2.22
N_BOTTOM = 3.10
WELL_TOP = 2.75
PSD_TOP = 2.76


def rbl_sense():
    sheet = Sheet("rbl_sense")
    rect = sheet.rect

    # VDD rail with its well tie, drawn the same by the write driver below
    rect(METAL1, 0, -0.2, WIDTH, 0.2)
    rect(ACTIV, 0.3, -0.15, WIDTH - 0.3, 0.15)
    for index in range(5):
        sheet.contact(0.45 + 0.49 * index, 0)

    # the array's VSS rail continues over the top edge
    rect(METAL1, 0, HEIGHT - 0.2, WIDTH, HEIGHT + 0.2)

    # wells and implant
    # The well runs 0.12 past both sides, so that abutted slices share it and the end ones keep
    # their PMOS enclosure.
    rect(NWELL, -0.12, -0.40, WIDTH + 0.12, WELL_TOP)
    rect(PSD, 0, 0.20, WIDTH, PSD_TOP)

    # keeper XKEEP 0.15/1.0, VDD on the left, RBL on the right
    keep_top = KEEP_BOTTOM + 0.3
    rect(ACTIV, 0.20, KEEP_BOTTOM, 0.50, keep_top)
    rect(ACTIV, 0.50, keep_top - 0.15, 1.64, keep_top)
    rect(ACTIV, 1.64, KEEP_BOTTOM, 1.94, keep_top)
    keep_y = KEEP_BOTTOM + 0.15
    sheet.contact(0.35, keep_y)
    sheet.contact(1.79, keep_y)
    rect(POLY, 0.57, keep_top - 0.33, 1.57, keep_top + 0.18)
    sheet.poly_contact(0.86, 0.92)

    # inverter pull-up XSP, two fingers of 1.0, and precharge XPRE
    strip(sheet, [0.35, 0.86, 1.37], [0.605, 1.115], P_BOTTOM, P_TOP)
    strip(sheet, [1.88, 2.39], [2.135], P_BOTTOM, P_BOTTOM + 0.5)
    rect(POLY, 0.54, P_TOP + 0.07, 1.18, RBL_Y + 0.15)
    sheet.contact(0.86, RBL_Y)
    rect(POLY, 2.07, P_BOTTOM + 0.5, 2.20, PREB_Y + 0.15)
    sheet.poly_contact(2.30, PREB_Y)

    # pull-down stack XSN1 to XSN3, SO on the left, VSS on the right
    n_top = N_BOTTOM + 0.3
    rect(ACTIV, 1.13, N_BOTTOM, 1.43, n_top)
    rect(ACTIV, 1.43, N_BOTTOM, 2.36, N_BOTTOM + 0.15)
    rect(ACTIV, 2.36, N_BOTTOM, 2.66, n_top)
    n_y = N_BOTTOM + 0.15
    sheet.contact(SO_X, n_y)
    sheet.contact(2.51, n_y)
    for x in (1.565, 1.895, 2.225):
        rect(POLY, x - 0.065, N_BOTTOM - 0.18, x + 0.065, N_BOTTOM + 0.33)
    rect(POLY, 1.50, N_BOTTOM - 0.31, 2.29, N_BOTTOM - 0.18)
    sheet.poly_contact(1.80, RBL_Y)

    # substrate tie under the VSS rail, clear of the array's tie contacts on the edge
    rect(ACTIV, 0.25, N_BOTTOM, 0.75, HEIGHT)
    rect(PSD, 0.22, N_BOTTOM - 0.03, 0.78, HEIGHT + 0.03)
    sheet.contact(0.50, n_y)
    rect(METAL1, 0.42, n_y - 0.13, 0.58, HEIGHT)

    # supply straps
    for x, top in ((0.35, P_TOP - 0.02), (1.37, P_TOP - 0.02), (2.39, P_BOTTOM + 0.38)):
        rect(METAL1, x - 0.08, 0.1, x + 0.08, top)
    rect(METAL1, 2.43, n_y - 0.13, 2.59, HEIGHT)

    # SO: pull-up drain, keeper gate and the stack, on the Metal2 track down to the pin
    rect(METAL1, 0.78, 0.79, 0.94, P_TOP - 0.02)
    sheet.via1(0.86, 1.2)
    rect(METAL2, 0.715, 1.1, SO_X + 0.1, 1.3)
    sheet.via1(SO_X, n_y)
    rect(METAL2, SO_X - 0.1, 0, SO_X + 0.1, n_y + 0.145)

    # RBL: precharge and keeper drains, all gates, and the track from the array
    rect(METAL1, 1.71, keep_y - 0.13, 1.87, 1.70)
    rect(METAL1, 1.80, 1.55, 1.96, RBL_Y + 0.105)
    rect(METAL1, 0.15, RBL_Y - 0.105, 1.96, RBL_Y + 0.105)
    sheet.square(VIA1, RBL_X, RBL_Y, 0.19)
    rect(METAL2, RBL_X - 0.1, RBL_Y - 0.15, RBL_X + 0.1, HEIGHT)

    # PREB from its Metal3 line, right of the write bitline channel
    preb_x = 2.63
    rect(METAL1, 2.17, PREB_Y - 0.08, preb_x + 0.105, PREB_Y + 0.08)
    sheet.via1(preb_x, PREB_Y, wide_x=False)
    rect(METAL2, preb_x - 0.1, PREB_Y - 0.38, preb_x + 0.1, PREB_Y + 0.38)
    sheet.via2(preb_x, PREB_Y)
    rect(METAL3, 0, PREB_Y - 0.1, WIDTH, PREB_Y + 0.1)

    sheet.label(METAL2, "RBL", RBL_X, HEIGHT - 0.1)
    sheet.label(METAL2, "SO", SO_X, 0.1)
    sheet.label(METAL3, "PREB", 1.43, PREB_Y)
    sheet.label(METAL1, "VDD", 1.43, 0)
    sheet.label(METAL1, "VSS", 1.43, HEIGHT)
    rect(BOUNDARY, 0, 0, WIDTH, HEIGHT)
    return sheet.cell, WIDTH, HEIGHT


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/rbl_sense.gds")
    args = parser.parse_args()

    top, width, height = rbl_sense()
    out = write(top, args.out)
    print(f"{out}: {width:.2f} x {height:.2f} um, {width * height:.2f} um2")


if __name__ == "__main__":
    main()
