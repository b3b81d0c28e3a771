#!/usr/bin/env python3
"""Assembles the ashen-duet macro from the drawn blocks: tiles by abutment, channels of explicit wires."""

import argparse
from collections import defaultdict

import gdstk

from sheet import (
    METAL1,
    METAL2,
    METAL3,
    METAL4,
    VIA1,
    VIA2,
    VIA3,
    BOUNDARY,
    Sheet,
    snap,
    write,
)

GDS = "build/gds"

# array, from the word-pair tile
TILE_WIDTH = 40.135
TILE_HEIGHT = 9.16
# The word columns stand apart: abutted, a tile's cell well came 0.175 um from the next tile's N+ (NW.d, 0.31),
# and wells of one net closer than 0.62 um are a notch (NW.b).
COLUMN_GAP = 0.7
COLUMN_PITCH = TILE_WIDTH + COLUMN_GAP
TILES = 8
WORD_COLUMNS = 2
BITS = 8
CELLS_LEFT = 17.105
CELL_PITCH = 2.86
RBL_X = 0.295
SHIELD_X = 1.28
WBL_X = 2.195
COLUMN_LINES = {"RCOL": 1.005, "WCOL": 7.47, "VWL": 9.62, "SETP": 11.695, "SLEEPB": 15.22}
ROW_LINES = {"RROW": (2.27, 6.89), "WROW": (3.50, 5.66)}

# floorplan gaps: NWells on VDDP and VDD must be 1.8 um apart at least
DECODER_GAP = 1.2
ARRAY_GAP = 2.4
STRAP = 1.0
STRAP_SPACE = 0.8
DOUT_PITCH = 10.0
DOUT_OFFSET = 16.03

# where the macro's own wires meet the dout row (from a slice's left edge) and the slice rows (from a tile's)
# The dout offset keeps every Metal4 of the dout row 0.5 um from the column lines and taps that pass it.
WDQ_X = 3.5
SEL_X = 6.5
STROBE_X = 7.1
GROUP_TAPS = {"PREB": 12.9, "SETP": 14.1, "WDCOL": 13.5}

# channels of Metal3 tracks
TRACK = 0.6
TRACK_WIDTH = 0.24
WIRE = 0.2
PAD = 0.29
NARROW = 0.21
LANDING = 0.4
PIN_DEPTH = 0.6


class Block:
    """A drawn block read back from its GDS: outline, pins and cell."""

    def __init__(self, name, library):
        source = gdstk.read_gds(f"{GDS}/{name}.gds")
        self.cell = next(c for c in source.top_level() if c.name == name)
        for cell in self.cell.dependencies(True):
            if cell.name not in library:
                library[cell.name] = cell
        library[name] = self.cell
        outline = [p for p in self.cell.polygons if (p.layer, p.datatype) == BOUNDARY]
        (self.left, self.bottom), (self.right, self.top) = outline[0].bounding_box()
        self.metals = {(p.layer, p.datatype) for p in self.cell.get_polygons()} & {METAL2, METAL3, METAL4}
        self.width = self.right - self.left
        self.height = self.top - self.bottom
        self.pins = {}
        for label in self.cell.labels:
            metal = (label.layer, 0)
            shapes = [p for p in self.cell.polygons if (p.layer, p.datatype) == (label.layer, 2)]
            for shape in shapes:
                (x0, y0), (x1, y1) = shape.bounding_box()
                if x0 - 1e-6 <= label.origin[0] <= x1 + 1e-6 and y0 - 1e-6 <= label.origin[1] <= y1 + 1e-6:
                    self.pins[label.text] = (metal, (x0, y0, x1, y1))
                    break


class Placed:
    """A block placed with its outline's lower-left corner at (x, y), mirrored top to bottom if asked."""

    def __init__(self, block, x, y, mirror=False):
        self.block = block
        self.mirror = mirror
        if mirror:
            self.origin = (x - block.left, y + block.top)
        else:
            self.origin = (x - block.left, y - block.bottom)
        self.left, self.bottom = x, y
        self.right, self.top = x + block.width, y + block.height

    def reference(self):
        return gdstk.Reference(self.block.cell, self.origin, x_reflection=self.mirror)

    def pin(self, name):
        metal, (x0, y0, x1, y1) = self.block.pins[name]
        ox, oy = self.origin
        if self.mirror:
            y0, y1 = -y1, -y0
        return metal, (ox + x0, oy + y0, ox + x1, oy + y1)

    def pin_x(self, name):
        _, (x0, _, x1, _) = self.pin(name)
        return (x0 + x1) / 2


class Macro(Sheet):
    """The top cell, with wires that remember their nets so that the assembly can check itself."""

    def __init__(self, name):
        super().__init__(name)
        self.segments = defaultdict(list)
        self.landings = []

    def wire(self, net, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.rect(layer, x0, y0, x1, y1)
        self.segments[layer].append((net, snap(x0), snap(y0), snap(x1), snap(y1)))

    def vertical(self, net, layer, x, y0, y1, width=WIRE):
        y0, y1 = sorted((y0, y1))
        self.wire(net, layer, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)

    def horizontal(self, net, layer, y, x0, x1, width=WIRE):
        x0, x1 = sorted((x0, x1))
        self.wire(net, layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)

    def via(self, net, cut, x, y):
        """A cut with its two landings, each long along its own layer's direction (Metal2 and Metal4 vertical)."""
        lower, upper = {VIA1: (METAL1, METAL2), VIA2: (METAL2, METAL3), VIA3: (METAL3, METAL4)}[cut]
        self.square(cut, x, y, 0.19)
        for layer in (lower, upper):
            long_x = layer in (METAL1, METAL3)
            half_x, half_y = (PAD / 2, NARROW / 2) if long_x else (NARROW / 2, PAD / 2)
            self.wire(net, layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def stack(self, net, x, y, lower, upper):
        """Vias from lower to upper at one point; a landing that no wire continues is drawn to the minimum area."""
        order = [METAL1, METAL2, METAL3, METAL4]
        cuts = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3}
        layers = order[order.index(lower):order.index(upper) + 1]
        for layer in layers[:-1]:
            self.via(net, cuts[layer], x, y)
        for layer in layers[1:-1]:
            self.wire(net, layer, x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)

    def check(self, keepouts):
        """Fails on two nets closer than the wide spacing on one layer, or on a wire over a block's own metal."""
        problems = []
        for layer, items in self.segments.items():
            items = sorted(items, key=lambda item: item[1])
            for i, (net, x0, y0, x1, y1) in enumerate(items):
                for other, u0, v0, u1, v1 in items[i + 1:]:
                    if u0 > x1 + 0.21:
                        break
                    if other != net and v0 < y1 + 0.21 and v1 > y0 - 0.21:
                        problems.append(f"{layer}: {net} at ({x0}, {y0}, {x1}, {y1}) meets {other} at ({u0}, {v0}, {u1}, {v1})")
            for block, layers, (bx0, by0, bx1, by1), free, pins in keepouts:
                if layer not in layers:
                    continue
                # pins lie within PIN_DEPTH of a block's edge, and a wire may reach that far in to meet one
                for net, x0, y0, x1, y1 in items:
                    if layer == METAL2 and any(abs((x0 + x1) / 2 - x) < 0.01 for x in free):
                        continue
                    if any(p0 - 0.2 <= x0 and x1 <= p1 + 0.2 and q0 - 0.2 <= y0 and y1 <= q1 + 0.2
                           for p0, q0, p1, q1 in pins + self.landings):
                        continue
                    if x0 < bx1 - PIN_DEPTH and x1 > bx0 + PIN_DEPTH and y0 < by1 - PIN_DEPTH and y1 > by0 + PIN_DEPTH:
                        problems.append(f"{layer}: {net} crosses {block} at ({x0}, {y0}, {x1}, {y1})")
        if problems:
            raise SystemExit("macro wiring:\n  " + "\n  ".join(problems[:40]))



def bit_x(array_x, column, bit):
    """Left edge of a bit column, where its sense and write-driver slices are placed."""
    return array_x + column * COLUMN_PITCH + CELLS_LEFT + bit * CELL_PITCH


def macro():
    library = {}
    tile = Block("wordpair", library)
    decoder = Block("rowdec", library)
    sense = Block("rbl_sense", library)
    driver = Block("wbl_driver", library)
    data_out = Block("dout", library)
    control = Block("ctrl", library)
    standby = Block("sleep", library)
    top = Macro("ashen_duet")
    keepouts = []

    # a slice keeps a column free of Metal2 (free, from its left edge) for a wire of the macro
    def place(block, x, y, mirror=False, free=()):
        placed = Placed(block, x, y, mirror)
        top.cell.add(placed.reference())
        box = (placed.left, placed.bottom, placed.right, placed.top)
        pins = [placed.pin(name)[1] for name in block.pins]
        keepouts.append((block.cell.name, block.metals, box, [x + offset for offset in free], pins))
        return placed

    # ctrl along the bottom edge, its inputs on that edge
    left = 2.0
    ctrl = place(control, left, 0.0)

    # channel B above ctrl
    tracks_b = (
        ["VSS", None, "VDD", None]
        + [f"DOUT{bit}" for bit in range(BITS)]
        + ["RAQ1", "RAQ2", "RAQ3", "RAQ4", "REQ", "WAQ1", "WAQ2", "WAQ3", "WAQ4", "WEQ", "RAQ0", "STROBE"]
        + ["RCOL0", "RCOL1", "WCOL0", "WCOL1", "SETP", "SLEEPB", "PREB", "WDCOL0", "WDCOL1"]
        + [f"WDQ{bit}" for bit in range(BITS)]
        + [None, "VDDP", None]
    )
    channel_b = ctrl.top + 1.2
    track_b = {net: channel_b + (index + 0.5) * TRACK for index, net in enumerate(tracks_b) if net}
    above_b = channel_b + len(tracks_b) * TRACK + 1.2
    spans_b = defaultdict(list)

    # left column: sleep, the VDDP strap, the write and read decoders
    sleep = place(standby, left, above_b, mirror=True)
    vddp_x = sleep.right + 1.2
    write_x = vddp_x + 1.2
    read_x = write_x + decoder.width + DECODER_GAP
    array_x = read_x + decoder.width + ARRAY_GAP
    tracks_a = [f"WDQ{bit}" for bit in range(BITS)] + [f"SO{column}_{bit}" for column in range(WORD_COLUMNS) for bit in range(BITS)]
    below_array = data_out.height + len(tracks_a) * TRACK + 2.5 + driver.height + sense.height
    array_y = above_b + max(below_array, -decoder.bottom)
    array_right = array_x + WORD_COLUMNS * TILE_WIDTH + COLUMN_GAP
    array_top = array_y + TILES * TILE_HEIGHT

    # array and decoders, the decoder slices on the word rows
    for column in range(WORD_COLUMNS):
        for row in range(TILES):
            place(tile, array_x + column * COLUMN_PITCH, array_y + row * TILE_HEIGHT)
    write_decoder = place(decoder, write_x, array_y + decoder.bottom)
    read_decoder = place(decoder, read_x, array_y + decoder.bottom)

    # sense and write-driver slices under each bit column, then channel A and dout above channel B
    sense_y = array_y - sense.height
    driver_y = sense_y - driver.height
    channel_a = driver_y - 1.2
    track_a = {net: channel_a - (index + 0.5) * TRACK for index, net in enumerate(tracks_a)}
    dout_y = above_b
    dout_x = array_x + DOUT_OFFSET
    if channel_a - len(tracks_a) * TRACK - 1.2 < dout_y + data_out.height:
        raise SystemExit("macro: channel A does not fit between the write drivers and dout")
    spans_a = defaultdict(list)
    for column in range(WORD_COLUMNS):
        for bit in range(BITS):
            x0 = bit_x(array_x, column, bit)
            place(sense, x0, sense_y, free=[WBL_X])
            place(driver, x0, driver_y, free=[SHIELD_X])

            # write bitline through the sense slice, sense output through the write driver
            top.vertical(f"WBL{column}_{bit}", METAL2, x0 + WBL_X, array_y + 0.1, sense_y - 0.1)
            net = f"SO{column}_{bit}"
            top.vertical(net, METAL2, x0 + SHIELD_X, sense_y + 0.1, track_a[net])
            top.via(net, VIA2, x0 + SHIELD_X, track_a[net])
            spans_a[net].append(x0 + SHIELD_X)

            # write data down to its track
            net = f"WDQ{bit}"
            top.vertical(net, METAL2, x0 + RBL_X, driver_y + 0.1, track_a[net])
            top.via(net, VIA2, x0 + RBL_X, track_a[net])
            spans_a[net].append(x0 + RBL_X)

    douts = [place(data_out, dout_x + bit * DOUT_PITCH, dout_y) for bit in range(BITS)]

    # from below onto a channel track: Metal2 up from a pin
    def up_to(tracks, spans, net, placed, pin):
        _, (x0, y0, x1, y1) = placed.pin(pin)
        x = (x0 + x1) / 2
        top.vertical(net, METAL2, x, (y0 + y1) / 2, tracks[net])
        top.via(net, VIA2, x, tracks[net])
        spans[net].append(x)

    # from above onto a channel track: Metal2 out of the pin, then Metal4 down past what lies between
    def down_to(tracks, spans, net, placed, pin, stagger=False):
        _, (x0, y0, x1, y1) = placed.pin(pin)
        x = (x0 + x1) / 2
        knee = placed.bottom - (1.4 if stagger else 0.6)
        top.vertical(net, METAL2, x, (y0 + y1) / 2, knee)
        top.stack(net, x, knee, METAL2, METAL4)
        top.vertical(net, METAL4, x, knee, tracks[net])
        top.via(net, VIA3, x, tracks[net])
        spans[net].append(x)

    # from a channel B track up to a point, on Metal4, landing on Metal3 or Metal2 there
    def rise(net, x, y, land):
        top.via(net, VIA3, x, track_b[net])
        top.vertical(net, METAL4, x, track_b[net], y)
        top.stack(net, x, y, land, METAL4)
        spans_b[net].append(x)

    # dout sense inputs, from below onto channel A, on Metal4 past the slice's own Metal2
    for bit, placed in enumerate(douts):
        for port, column in (("SO0", 0), ("SO1", 1)):
            net = f"SO{column}_{bit}"
            _, (x0, y0, x1, y1) = placed.pin(port)
            x = (x0 + x1) / 2
            knee = placed.top + 0.6
            top.vertical(net, METAL2, x, (y0 + y1) / 2, knee)
            top.stack(net, x, knee, METAL2, METAL4)
            top.vertical(net, METAL4, x, knee, track_a[net])
            top.via(net, VIA3, x, track_a[net])
            spans_a[net].append(x)

        # data out down to its channel B track and along it to the right edge
        down_to(track_b, spans_b, f"DOUT{bit}", placed, "DOUT")

        # write data from channel B up to channel A
        x = placed.left + WDQ_X
        net = f"WDQ{bit}"
        rise(net, x, track_a[net], METAL3)
        spans_a[net].append(x)

    # select and strobe lines of the dout row, from the first slice
    # The pin marks only part of each line, which runs the whole width of the row.
    for net, port, offset in (("RAQ0", "SEL", SEL_X), ("STROBE", "STROBE", STROBE_X)):
        _, (x0, y0, x1, y1) = douts[0].pin(port)
        x, y = douts[0].left + offset, (y0 + y1) / 2
        top.landings.append((x - 0.2, y - 0.2, x + 0.2, y + 0.2))
        rise(net, x, y, METAL3)

    # ctrl outputs up onto channel B
    for net in ["RAQ0", "RAQ1", "RAQ2", "RAQ3", "RAQ4", "REQ", "WAQ1", "WAQ2", "WAQ3", "WAQ4", "WEQ",
                "RCOL0", "RCOL1", "WCOL0", "WCOL1", "WDCOL0", "WDCOL1", "SETP", "PREB", "STROBE"]:
        up_to(track_b, spans_b, net, ctrl, net)
    for bit in range(BITS):
        up_to(track_b, spans_b, f"WDQ{bit}", ctrl, f"WDQ{bit}")
    up_to(track_b, spans_b, "VDD", ctrl, "VDDA")

    # decoder inputs and sleep outputs down onto channel B
    for placed, port in ((read_decoder, "R"), (write_decoder, "W")):
        for index in range(4):
            down_to(track_b, spans_b, f"{port}AQ{index + 1}", placed, f"A{index}")
        down_to(track_b, spans_b, f"{port}EQ", placed, "EN")
    # the sleep outputs are 0.45 um apart, so their via stacks alternate in height
    for index, net in enumerate(("SLEEPB", "RCOL1", "RCOL0", "WCOL1", "WCOL0", "WDCOL1", "WDCOL0", "SETP", "STROBE")):
        down_to(track_b, spans_b, net, sleep, net, stagger=index % 2 == 1)

    # column lines of the array, from channel B up to their ends under the tiles
    knee = array_y - 1.0
    for column in range(WORD_COLUMNS):
        for name, offset in COLUMN_LINES.items():
            x = array_x + column * COLUMN_PITCH + offset
            net = {"RCOL": f"RCOL{column}", "WCOL": f"WCOL{column}", "VWL": "VDD"}.get(name, name)
            if name == "VWL":
                top.vertical(net, METAL2, x, array_y + 0.1, sense_y)
                top.via(net, VIA1, x, sense_y)
                continue
            top.vertical(net, METAL2, x, array_y + 0.1, knee)
            rise(net, x, knee, METAL2)

    # lines of the slice rows, from the left end of each group
    for column in range(WORD_COLUMNS):
        group_x = bit_x(array_x, column, 0)
        tile_x = array_x + column * COLUMN_PITCH
        for net, block, placed_y, port, offset in (
            ("PREB", sense, sense_y, "PREB", GROUP_TAPS["PREB"]),
            ("SETP", driver, driver_y, "SETP", GROUP_TAPS["SETP"]),
            (f"WDCOL{column}", driver, driver_y, "WCOL", GROUP_TAPS["WDCOL"]),
        ):
            _, (x0, y0, x1, y1) = block.pins[port]
            y = placed_y + (y0 + y1) / 2 - block.bottom
            x = tile_x + offset
            top.horizontal(net, METAL3, y, x, group_x + 0.2)
            rise(net, x, y, METAL3)

    # row lines: a Via3 on each decoder output at the height of its port's line, Metal4 to the array
    for placed, line in ((read_decoder, "RROW"), (write_decoder, "WROW")):
        for row in range(2 * TILES):
            _, (x0, y0, x1, y1) = placed.pin(f"ROW{row}")
            y = array_y + (row // 2) * TILE_HEIGHT + ROW_LINES[line][row % 2]
            x = (x0 + x1) / 2
            net = f"{line}{row}"
            top.via(net, VIA3, x, y)
            top.horizontal(net, METAL4, y, x, array_x + 0.1)

    # right edge: VSS and VDD straps on Metal2, every row's rails out to them on Metal1
    right = max(array_right, ctrl.right, douts[-1].right) + 1.4
    vss_x = right + 0.5
    vdd_x = vss_x + STRAP + STRAP_SPACE
    edge = vdd_x + STRAP / 2 + 0.6
    # the top tile row's VSS rail and ties are shared across its edge, so the outline takes their half too
    outline_top = array_top + 0.2
    for net, x in (("VSS", vss_x), ("VDD", vdd_x)):
        top.vertical(net, METAL2, x, STRAP / 2, outline_top - STRAP / 2, STRAP)

    def rail(net, y, x0):
        x = vss_x if net == "VSS" else vdd_x
        top.horizontal(net, METAL1, y, x0, x, 0.4)
        top.via(net, VIA1, x, y)

    for row in range(TILES + 1):
        rail("VSS", array_y + row * TILE_HEIGHT, array_right - 0.1)
    for row in range(TILES):
        rail("VDD", array_y + row * TILE_HEIGHT + TILE_HEIGHT / 2, array_right - 0.1)

    # slice rows: rails across the gap between the word columns and out to the straps; VWL of
    # word column 0 lands on the VDD rail carried left under its driver strip
    group_ends = [(bit_x(array_x, column, 0), bit_x(array_x, column, BITS)) for column in range(WORD_COLUMNS)]
    for net, y in (("VDD", sense_y), ("VSS", driver_y)):
        top.horizontal(net, METAL1, y, group_ends[0][1] - 0.1, group_ends[1][0] + 0.1, 0.4)
        rail(net, y, group_ends[1][1] - 0.1)
    top.horizontal("VDD", METAL1, sense_y, array_x + COLUMN_LINES["VWL"] - 0.3, group_ends[0][0] + 0.1, 0.4)
    rail("VDD", dout_y + data_out.height, douts[-1].right - 0.1)
    rail("VSS", dout_y, douts[-1].right - 0.1)

    # ctrl: VSS rails of its flop rows to the strap, its VDD from the VDDP track down its right side
    ctrl_vdd = ctrl.pin("VDD")[1][1] + 0.2
    ctrl_vss = ctrl.pin("VSS")[1][1] + 0.2
    for y in (ctrl_vss, ctrl_vss + 2 * (ctrl_vdd - ctrl_vss)):
        rail("VSS", y, ctrl.right - 0.1)
    vddp_drop = ctrl.right + 0.7
    top.horizontal("VDDP", METAL1, ctrl_vdd, ctrl.right - 0.1, vddp_drop, 0.4)
    top.via("VDDP", VIA1, vddp_drop, ctrl_vdd)
    top.vertical("VDDP", METAL2, vddp_drop, ctrl_vdd, track_b["VDDP"])
    top.via("VDDP", VIA2, vddp_drop, track_b["VDDP"])
    spans_b["VDDP"].append(vddp_drop)

    # channel B supply tracks end on the straps
    for net, x in (("VSS", vss_x), ("VDD", vdd_x)):
        top.via(net, VIA2, x, track_b[net])
        spans_b[net].append(x)

    # sleep: VDD and VSS rails out of its left side and down to their tracks
    for net, x in (("VDD", 0.5), ("VSS", 1.2)):
        _, (x0, y0, x1, y1) = sleep.pin(net)
        y = (y0 + y1) / 2
        top.horizontal(net, METAL1, y, x, sleep.left + 0.3, 0.4)
        top.via(net, VIA1, x, y)
        top.vertical(net, METAL2, x, y, track_b[net])
        top.via(net, VIA2, x, track_b[net])
        spans_b[net].append(x)

    # VDDP: sleep's header output onto a strap beside the decoders, which feeds their supply rails
    _, (x0, y0, x1, y1) = sleep.pin("VDDP")
    top.wire("VDDP", METAL2, x1 - 0.5, y0, vddp_x, y1)
    top.vertical("VDDP", METAL2, vddp_x, track_b["VDDP"], array_top - TILE_HEIGHT / 2, STRAP)
    for offset in (-0.3, 0.3):
        top.via("VDDP", VIA2, vddp_x + offset, track_b["VDDP"])
    spans_b["VDDP"] += [vddp_x - 0.3, vddp_x + 0.3]
    for row in range(TILES):
        y = array_y + row * TILE_HEIGHT + TILE_HEIGHT / 2
        top.horizontal("VDDP", METAL1, y, vddp_x, write_decoder.left + 0.3, 0.4)
        top.via("VDDP", VIA1, vddp_x, y)

    # decoder rails: both supplies between the two decoders, VSS on to the array
    for row in range(TILES + 1):
        y = array_y + row * TILE_HEIGHT
        top.horizontal("VSS", METAL1, y, write_decoder.right - 0.1, read_decoder.left + 0.1, 0.4)
        top.horizontal("VSS", METAL1, y, read_decoder.right - 0.1, array_x + 0.1, 0.4)
    for row in range(TILES):
        y = array_y + row * TILE_HEIGHT + TILE_HEIGHT / 2
        top.horizontal("VDDP", METAL1, y, write_decoder.right - 0.1, read_decoder.left + 0.1, 0.4)

    # SLEEP leaves sleep at its top, now mirrored, for the left edge
    _, (x0, y0, x1, y1) = sleep.pin("SLEEP")
    x = (x0 + x1) / 2
    y = sleep.top + 0.6
    top.vertical("SLEEP", METAL2, x, (y0 + y1) / 2, y)
    top.via("SLEEP", VIA2, x, y)
    top.horizontal("SLEEP", METAL3, y, WIRE / 2, x)
    top.label(METAL3, "SLEEP", 0.1, y)

    # data out at the right edge
    for bit in range(BITS):
        spans_b[f"DOUT{bit}"].append(edge - 0.05 - TRACK_WIDTH / 2)
        top.label(METAL3, f"DOUT{bit}", edge - 0.2, track_b[f"DOUT{bit}"])

    # inputs at the bottom edge, on ctrl's own pins
    for name in ["CLK", "RE", "WE"] + [f"RA{i}" for i in range(5)] + [f"WA{i}" for i in range(5)] + [f"WD{i}" for i in range(BITS)]:
        _, (x0, y0, x1, y1) = ctrl.pin(name)
        top.label(METAL2, name, (x0 + x1) / 2, (y0 + y1) / 2)
    top.label(METAL2, "VSS", vss_x, array_top - 1.0, half=0.3)
    top.label(METAL2, "VDD", vdd_x, array_top - 1.0, half=0.3)

    # rails and row lines across the gap between the word columns
    gap_left = array_x + TILE_WIDTH - 0.1
    gap_right = array_x + COLUMN_PITCH + 0.1
    for row in range(TILES + 1):
        top.horizontal("VSS", METAL1, array_y + row * TILE_HEIGHT, gap_left, gap_right, 0.4)
    for row in range(TILES):
        top.horizontal("VDD", METAL1, array_y + row * TILE_HEIGHT + TILE_HEIGHT / 2, gap_left, gap_right, 0.4)
        for line, heights in ROW_LINES.items():
            for word, height in enumerate(heights):
                top.horizontal(f"{line}{2 * row + word}", METAL4, array_y + row * TILE_HEIGHT + height, gap_left, gap_right)

    # channel tracks, each from its leftmost to its rightmost drop, and long enough for Metal3's minimum area
    for tracks, spans in ((track_a, spans_a), (track_b, spans_b)):
        for net, xs in spans.items():
            middle = (min(xs) + max(xs)) / 2
            x0, x1 = min(min(xs) - 0.05, middle - 0.35), max(max(xs) + 0.05, middle + 0.35)
            top.horizontal(net, METAL3, tracks[net], x0, x1, TRACK_WIDTH)

    top.check(keepouts)
    width = edge
    height = outline_top
    top.rect(BOUNDARY, 0, 0, width, height)
    return top, width, height


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/ashen_duet.gds")
    args = parser.parse_args()
    top, width, height = macro()
    out = write(top.cell, args.out)
    print(f"{out}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2, {width * height / 256:.1f} um2 a bit")


if __name__ == "__main__":
    main()
