#!/usr/bin/env python3
"""Draws the control block (cells/ctrl.spice): the 20 input flip-flops in two rows along the bottom edge and
the timing block over them, inputs at the bottom edge and outputs at the top edge."""

import argparse

import gdstk

from sheet import (
    METAL1,
    METAL2,
    METAL3,
    METAL4,
    BOUNDARY,
    Sheet,
    write,
)
import dff as flop
from timing import OUTPUTS, timing

# flip-flops, left to right along the bottom edge; each column holds one in the lower row and one above it
FLOPS = ("RE", "RA0", "RA1", "RA2", "RA3", "RA4", "WE", "WA0", "WA1", "WA2", "WA3", "WA4",
         "WD0", "WD1", "WD2", "WD3", "WD4", "WD5", "WD6", "WD7")
COLUMNS = 10

# The flops start right of the replica sense, whose well is VDDA and must stay 1.8 um from theirs.
FLOPS_LEFT = 6.2
# the timing block's first VSS rail, clear of the upper flop row's
TIMING_Y = 2 * flop.HEIGHT + 1.0
BOTTOM = -1.2
PIN_LENGTH = 0.8

# an upper-row flop takes its D line down this far right of the lower flop's
D_STEP = 0.6
# Via2 on the Q track, one end for each row, so that the two Q lines of a column never meet
Q_LOWER = 6.35
Q_UPPER = 7.30
# CLK comes up left of the flops and turns under the timing block to its column there
CLK_X = 4.2
# Q lines turn from Metal3 to Metal4 just under the timing block, above the CLK turn
TURN = TIMING_Y - 0.3
CLK_TURN = TIMING_Y - 0.8


def output_name(name):
    return name + "Q" if name in ("RE", "WE") else name[:2] + "Q" + name[2:]


def q_x(index):
    x0 = FLOPS_LEFT + (index // 2) * flop.WIDTH
    return x0 + (Q_UPPER if index % 2 else Q_LOWER)


def input_lines():
    """x of the Q lines that the timing block reads as they cross it on Metal4."""
    lines = {output_name(name): q_x(index) for index, name in enumerate(FLOPS)}
    return {name: lines[name] for name in ("REQ", "RAQ0", "WEQ", "WAQ0")}


def ctrl():
    sheet = Sheet("ctrl")
    rect = sheet.rect
    block, frame = timing(input_lines())
    cell, pins = flop.dff()
    sheet.cell.add(gdstk.Reference(block, (0, TIMING_Y)))

    flops_right = FLOPS_LEFT + COLUMNS * flop.WIDTH
    right = max(flops_right, frame["width"]) + 1.8
    top = TIMING_Y + frame["top"] + 1.0
    pitch = 2 * flop.HEIGHT
    ports = {name: (x, TIMING_Y + y) for name, (x, y) in frame["ports"].items()}

    # flops: the upper row mirrored, so that it shares the lower row's VDD rail
    d_x, d_y = pins["D"]
    clock_x, clock_y = pins["CLK"]
    q_y = pins["Q"][1]
    for index, name in enumerate(FLOPS):
        x0 = FLOPS_LEFT + (index // 2) * flop.WIDTH
        upper = index % 2 == 1
        if upper:
            sheet.cell.add(gdstk.Reference(cell, (x0, pitch), x_reflection=True))
        else:
            sheet.cell.add(gdstk.Reference(cell, (x0, 0)))

        # D down to its pin, an upper flop's stepping clear of the lower flop's line
        y = pitch - d_y if upper else d_y
        sheet.via2(x0 + d_x, y)
        line_x = x0 + d_x + (D_STEP if upper else 0)
        if upper:
            rect(METAL3, x0 + d_x - 0.145, y - 0.1, line_x + 0.145, y + 0.1)
        rect(METAL3, line_x - 0.1, BOTTOM + 0.155, line_x + 0.1, y + 0.145)
        pin(sheet, name, line_x, BOTTOM)

        # Q up on Metal3 past the flops, then on Metal4 over the timing block to its pin
        x = q_x(index)
        y = pitch - q_y if upper else q_y
        turn = TURN
        sheet.via2(x, y)
        rect(METAL3, x - 0.1, y - 0.145, x + 0.1, turn + 0.145)
        sheet.via3(x, turn)
        rect(METAL4, x - 0.1, turn - 0.145, x + 0.1, top - 0.255)
        top_pin(sheet, output_name(name), x, top)

        # clock pin onto the row's Metal4 clock line
        y = pitch - clock_y if upper else clock_y
        sheet.via2(x0 + clock_x, y)
        sheet.via3(x0 + clock_x, y)
        rect(METAL3, x0 + clock_x - 0.1, y - 0.375, x0 + clock_x + 0.1, y + 0.375)

    # clock lines of both rows, and CK down to them from the timing block
    for y in (clock_y, pitch - clock_y):
        rect(METAL4, FLOPS_LEFT + clock_x - 0.145, y - 0.1, flops_right - flop.WIDTH + clock_x + 0.145, y + 0.1)
    ck_x, ck_y = ports["CK"]
    rect(METAL4, ck_x - 0.1, clock_y - 0.1, ck_x + 0.1, ck_y)

    # timing's outputs rise to their pins
    edge = TIMING_Y + frame["top"]
    for name in OUTPUTS + ("VDDA",):
        x = ports[name][0]
        rect(METAL4, x - 0.1, edge - 0.1, x + 0.1, top - 0.255)
        top_pin(sheet, name, x, top, half=0.3 if name == "VDDA" else 0.1)

    # CLK up beside the flops, then along under the timing block to its column
    x, y = ports["CLK"]
    rect(METAL4, CLK_X - 0.1, BOTTOM + 0.255, CLK_X + 0.1, CLK_TURN + 0.1)
    rect(METAL4, CLK_X - 0.1, CLK_TURN - 0.1, x + 0.1, CLK_TURN + 0.1)
    rect(METAL4, x - 0.1, CLK_TURN - 0.1, x + 0.1, y + 0.1)
    sheet.via3(CLK_X, BOTTOM + 0.4)
    rect(METAL3, CLK_X - 0.1, BOTTOM + 0.025, CLK_X + 0.1, BOTTOM + 0.775)
    pin(sheet, "CLK", CLK_X, BOTTOM)

    # supplies: the flops' rails run to the right edge, where the macro takes them on, and meet
    # timing's first row on two straps
    vss_strap = right - 1.2
    vdd_strap = right - 0.6
    timing_vss = TIMING_Y + frame["vss"][0]
    timing_vdd = TIMING_Y + frame["vdd"]
    for y in (0, flop.HEIGHT, pitch):
        rect(METAL1, flops_right - 0.1, y - 0.2, right, y + 0.2)
    for y in (timing_vss, timing_vdd):
        rect(METAL1, frame["width"] - 0.1, y - 0.2, vdd_strap + 0.3, y + 0.2)
    for x, y in ((vss_strap, 0), (vss_strap, pitch), (vss_strap, timing_vss), (vdd_strap, flop.HEIGHT), (vdd_strap, timing_vdd)):
        sheet.via1(x, y, wide_x=False)
    rect(METAL2, vss_strap - 0.1, -0.145, vss_strap + 0.1, timing_vss + 0.145)
    rect(METAL2, vdd_strap - 0.1, flop.HEIGHT - 0.145, vdd_strap + 0.1, timing_vdd + 0.145)

    sheet.label(METAL1, "VDD", FLOPS_LEFT + 0.5, flop.HEIGHT)
    sheet.label(METAL1, "VSS", FLOPS_LEFT + 0.5, 0)
    rect(BOUNDARY, 0, BOTTOM, right, top)
    return sheet.cell, right, top - BOTTOM


def pin(sheet, name, x, edge):
    """Metal2 pin on the bottom edge, reached from the Metal3 line above it."""
    sheet.rect(METAL2, x - 0.1, edge, x + 0.1, edge + PIN_LENGTH)
    sheet.via2(x, edge + 0.4)
    sheet.label(METAL2, name, x, edge + PIN_LENGTH / 2)


def top_pin(sheet, name, x, top, half=0.1):
    """Metal2 pin on the top edge under the end of a Metal4 line, through a Metal3 landing."""
    y = top - 0.4
    sheet.via3(x, y)
    sheet.via2(x, y)
    sheet.rect(METAL3, x - 0.1, top - 0.775, x + 0.1, top - 0.025)
    sheet.rect(METAL2, x - half, top - PIN_LENGTH, x + half, top)
    sheet.label(METAL2, name, x, top - PIN_LENGTH / 2, half=min(half, 0.1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/ctrl.gds")
    args = parser.parse_args()

    cell, width, height = ctrl()
    out = write(cell, args.out)
    print(f"{out}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
