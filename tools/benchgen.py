#!/usr/bin/env python3
"""Writes the macro-level testbenches in benches/ from cycle tables."""

import argparse
import random
from dataclasses import dataclass
from pathlib import Path

WORDS = 32
BITS = 8
ROWS = WORDS // 2
EDGE = "0.15n"
SOURCE_OHMS = 500
# Inputs move 1 ns after the falling edge. When they moved with it, D and the clock of the input flip-flops
# crossed mid-rail together on the gated supply, and whole-macro runs stopped with "timestep too small"
# 70 ps into the edge (doc/failures.md).
INPUT_DELAY = "1n"
DOUT_LOAD = "20f"
STEP = "100p"
MAX_STEP = "200p"
# The whole pattern and the 22-cycle power deck stop with "timestep too small" in some runs at
# 200 ps on the extracted word pair (doc/failures.md); at 100 ps every corner ran through, so the
# two long decks keep it, and so does the sleep deck. With KLU, 200 ps stopped the sleep deck at ss
# 4 ns in, and 300 ps a pattern slice at tt.
LONG_MAX_STEP = "100p"
# With every block drawn, the read deck stopped with "timestep too small" on node clk at sf 2.8 ns in and at
# ss 2.5 ns after an edge; 0.1 fF from each node to ground (cshunt) let every corner through (doc/failures.md).
# KLU factors the extracted matrix about five times faster than the default Sparse solver and took the same
# time points on a pattern slice, but the whole pattern at sf stopped with it at 1454 ns (doc/failures.md).
SPARSE_OPTIONS = "rshunt=1e12 vntol=1e-4 abstol=1e-10 cshunt=1e-16"
# The whole extracted macro's read deck once needed reltol=1e-4 to get past node clk at ss; with cshunt and
# KLU it runs through at every corner at the default reltol, 4 minutes a corner against 13.
OPTIONS = SPARSE_OPTIONS + " klu"
# With phase A shortened, the read deck at ss stopped with "timestep too small" on node clk 4.2 ns into its
# power-up. reltol=1e-4 takes every corner and crossing through at about twice the time; 5e-4 stopped at
# ss, -40 C, 1.32 V instead (doc/failures.md).
READ_OPTIONS = OPTIONS + " reltol=1e-4"
# the leakage deck leaves out rshunt, whose current to ground would add to the leakage
LEAK_OPTIONS = "vntol=1e-4 abstol=1e-10 cshunt=1e-16"
# a read in cycle n is captured at the rising edge that ends cycle n + 1, 1.5 periods after cycle n starts
CAPTURE = 1.5

# The SLEEP input's node is not called sleep: with the standby block drawn, a node of that name made sign-off
# rename the presets below as if the macro were flat (doc/failures.md).
SLEEP_NODE = "sleep_pin"

# state presets reach the cells through these instance names
CELL = "xmem.xwp{column}_{tile}{tile_separator}xbit{row}_{bit}"
WWL = "xmem.xwp{column}_{tile}.wwl{row}"

# The extracted word pair is flat, so a cell's q is xbit0_0_q there and xbit0_0.q in the schematic.
# In the extracted macro the tile's own level goes too: xwp0_0_xbit0_0_q.
CELL_SEPARATOR = {"extracted": "_", "schematic": ".", "macro": "_"}
TILE_SEPARATOR = {"extracted": ".", "schematic": ".", "macro": "_"}
view = "extracted"


@dataclass
class Cycle:
    read: int | None = None
    write: int | None = None
    data: int = 0
    note: str = ""
    clock: bool = True


def place(word):
    """Tile, row within the tile and word column of a word."""
    row = word >> 1
    return row >> 1, row & 1, word & 1


def cell_node(word, bit, node):
    tile, row, column = place(word)
    cell = CELL.format(column=column, tile=tile, tile_separator=TILE_SEPARATOR[view], row=row, bit=bit)
    return cell + CELL_SEPARATOR[view] + node


def wwl_node(word):
    tile, row, column = place(word)
    return WWL.format(column=column, tile=tile, row=row)


def complement(value):
    return ~value & 0xFF


# Address-derived data, with the column-0 words of the floating-foot case
def pattern_data(word):
    special = {0: 0xFC, 2: 0xFE, 4: 0x00, 6: 0x02}
    if word in special:
        return special[word]
    return ((word * 37) ^ (word << 3) ^ 0x5A) & 0xFF


def pattern_cycles():
    """About 100 cycles of one read and one write each."""
    by_column = [w for c in (0, 1) for w in range(c, WORDS, 2)]
    natural = list(range(WORDS))
    cycles = [Cycle(note="idle, flops settle")]

    # true data, column order: consecutive words share a column
    for n, word in enumerate(by_column):
        read = by_column[n - 1] if n else None
        cycles.append(Cycle(read, word, pattern_data(word), "write true data"))

    # complement, address order: consecutive words share a row
    for n, word in enumerate(natural):
        read = natural[n - 1] if n else by_column[-1]
        cycles.append(Cycle(read, word, complement(pattern_data(word)), "write complement"))

    # same-column write of 0 at bit 1 during a read of 1 at bit 1, neighbours 0
    cycles.append(Cycle(natural[-1], 6, 0x02, "set 0x02 for the coupling case"))
    cycles.append(Cycle(6, 4, 0xFD, "read 0x02 while bit 1 of word 4 is written 0"))
    cycles.append(Cycle(6, None, 0, "back-to-back read of equal data"))

    # clear word column 1 while reading column 0
    odd = list(range(1, WORDS, 2))
    even = list(range(0, WORDS, 2))
    for n, word in enumerate(odd):
        cycles.append(Cycle(even[n], word, 0x00, "clear column 1"))

    # read zeros from a cleared column, then refill it and read the mixed words
    cycles.append(Cycle(1, None, 0, "0x00 in an all-zero column"))
    cycles.append(Cycle(31, 3, 0xFE, "0x00 in an all-zero column"))
    cycles.append(Cycle(3, 5, 0x02, "0xFE beside 0x00 words"))
    cycles.append(Cycle(5, 7, 0xA5, "0x02 beside 0x00 words"))
    for word in (9, 11, 13, 15):
        cycles.append(Cycle(word - 2, word, pattern_data(word), "refill column 1"))
    cycles.append(Cycle(15, None, 0, "last refill"))
    return cycles


def expected_reads(cycles, start=None):
    """Reads with their expected data; a read of a word never written is skipped."""
    memory = dict(start or {})
    checks = []
    for n, cycle in enumerate(cycles):
        if cycle.read is not None and cycle.read == cycle.write:
            raise ValueError(f"cycle {n}: same-address read and write is undefined")
        if cycle.read is not None and cycle.read in memory:
            checks.append((n, cycle.read, memory[cycle.read]))
        if cycle.write is not None:
            memory[cycle.write] = cycle.data
    return checks, memory


def source(name, node, points):
    text = " ".join(f"{t} {v}" for t, v in points)
    return [f"V{name} {node}_src 0 pwl({text})", f"R{name} {node}_src {node} {SOURCE_OHMS}"]


def input_sources(cycles, after_edge=None):
    """Bench drivers: inputs change INPUT_DELAY after the falling edge before their cycle, or
    after_edge past the rising edge of the cycle before, as a flip-flop upstream would move them."""
    signals = {"RE": [], "WE": []}
    for i in range(5):
        signals[f"RA{i}"] = []
        signals[f"WA{i}"] = []
    for i in range(BITS):
        signals[f"WD{i}"] = []
    held = {"read": 0, "write": 0, "data": 0}
    for cycle in cycles:
        if cycle.read is not None:
            held["read"] = cycle.read
        if cycle.write is not None:
            held["write"] = cycle.write
            held["data"] = cycle.data
        signals["RE"].append(int(cycle.read is not None))
        signals["WE"].append(int(cycle.write is not None))
        for i in range(5):
            signals[f"RA{i}"].append((held["read"] >> i) & 1)
            signals[f"WA{i}"].append((held["write"] >> i) & 1)
        for i in range(BITS):
            signals[f"WD{i}"].append((held["data"] >> i) & 1)

    lines = []
    for name, values in signals.items():
        level = lambda bit: "{vdd}" if bit else "0"
        points = [("0", level(values[0]))]
        for n in range(1, len(values)):
            if values[n] != values[n - 1]:
                change = f"{n}*period_ns*1n+{INPUT_DELAY}" if after_edge is None else f"({n}-0.5)*period_ns*1n+{after_edge}"
                points.append((f"{{{change}}}", level(values[n - 1])))
                points.append((f"{{{change}+{EDGE}}}", level(values[n])))
        lines += source(name.lower(), name.lower(), points)
    return lines


LOAD_CELL = [
    "* next-stage input: the D and CLK input stages of the kit's sg13g2_dfrbpq_1",
    ".subckt flop_input D CLK VDD VSS",
    "XP1 db D VDD VDD sg13_lv_pmos w=0.42u l=0.13u  $ as XP1 of sg13g2_dfrbpq_1, D into the NAND2 with RESET_B",
    "XN0 db D n1 VSS sg13_lv_nmos w=0.42u l=0.13u  $ as XN0",
    "XN1 n1 VDD VSS VSS sg13_lv_nmos w=0.42u l=0.13u  $ as XN1, RESET_B held high",
    "XP0 db VDD VDD VDD sg13_lv_pmos w=0.42u l=0.13u  $ as XP0, off, its drain loads db",
    "XP2 clkneg CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u  $ as XP2, first clock inverter",
    "XN2 clkneg CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u  $ as XN2",
    "XP3 clkpos clkneg VDD VDD sg13_lv_pmos w=1.12u l=0.13u  $ as XP3, second clock inverter, the load of clkneg",
    "XN3 clkpos clkneg VSS VSS sg13_lv_nmos w=0.74u l=0.13u  $ as XN3",
    ".ends flop_input",
]


def header(title, cycles, options=OPTIONS, after_edge=None, include=True):
    ports = ("clk re " + " ".join(f"ra{i}" for i in range(5)) + " we "
             + " ".join(f"wa{i}" for i in range(5)) + " "
             + " ".join(f"wd{i}" for i in range(BITS)) + f" {SLEEP_NODE} "
             + " ".join(f"dout{i}" for i in range(BITS)) + " vdd 0")
    lines = [
        title,
        f"* generated by tools/benchgen.py from its cycle table, do not edit",
        "",
        *([".include macro/ashen_duet.spice"] if include else []),
        ".param period_ns=20",
        *([f".options {options}"] if options else []),
        "",
        "* supplies: the macro alone on vdd, the output loads on vload",
        "Vdd vdd 0 {vdd}",
        "Vload vload 0 {vdd}",
        "Vperiod period 0 {period_ns}",
        "",
        "* clock, first rising edge half a period in",
        f"Vclk clk_src 0 pulse(0 {{vdd}} {{0.5*period_ns*1n}} {EDGE} {EDGE} "
        f"{{0.5*period_ns*1n-{EDGE}}} {{period_ns*1n}})",
        f"Rclk clk_src clk {SOURCE_OHMS}",
        "",
        "* inputs",
    ]
    lines += input_sources(cycles, after_edge)
    lines += source("sleep", SLEEP_NODE, [("0", "0")])
    lines += ["", "* macro", f"xmem {ports} ashen_duet", ""]
    lines += LOAD_CELL
    lines += ["", "* output loads: a flip-flop input and 20 fF"]
    for i in range(BITS):
        lines.append(f"xload{i} dout{i} clk vload 0 flop_input")
        lines.append(f"Cload{i} dout{i} 0 {DOUT_LOAD}")
    return lines


def transient(stop, max_step=MAX_STEP):
    """Every check interpolates its crossings, so the step may grow to max_step."""
    return f".tran {STEP} {stop} 0 {max_step} uic"


def presets(memory, low_nodes=True):
    """Cell states by .ic, for benches that skip the writes. Without the low nodes, an operating
    point leaves each low node at the source of its pull-down."""
    lines = []
    for word in sorted(memory):
        for bit in range(BITS):
            one = (memory[word] >> bit) & 1
            q, qb = ("{vdd}", "0") if one else ("0", "{vdd}")
            if low_nodes:
                lines.append(f".ic v({cell_node(word, bit, 'q')})={q} v({cell_node(word, bit, 'qb')})={qb}")
            else:
                lines.append(f".ic v({cell_node(word, bit, 'q' if one else 'qb')})={{vdd}}")
    return lines


def stop_time(cycles, extra=0):
    """End of the last cycle, or extra periods later."""
    return f"{{{len(cycles) + extra}*period_ns*1n}}"


def window_marks(checks):
    """A breakpoint at the end of each read window, so the window holds a time point at any step."""
    times = " ".join(f"{{{n + CAPTURE}*period_ns*1n-0.1n}} 0" for n, _, _ in checks)
    return ["* time points in the read windows", f"Vmark mark 0 pwl(0 0 {times})"]


def read_checks(checks):
    """DOUT over the last 0.4 ns before the next rising edge, counted wrong outside 10% of a rail."""
    lines = [
        "let per = v(period)[0]*1e-9",
        "let high = 0.9*v(vdd)[0]",
        "let low = 0.1*v(vdd)[0]",
        "let errors = 0",
    ]
    for n, word, data in checks:
        lines.append(f"let late = {window(f'{n + CAPTURE}*per - 0.5e-9', f'{n + CAPTURE}*per - 0.1e-9')}")
        # a window with no time point (a run cut short) counts as a wrong read
        lines.append("let errors = errors + (vecmax(late) lt 1)")
        for bit in range(BITS):
            node = f"v(dout{bit})"
            if (data >> bit) & 1:
                lines.append(f"let errors = errors + (vecmin({node} * late + (1 - late) * high) lt high)")
            else:
                lines.append(f"let errors = errors + (vecmax({node} * late) gt low)")
    lines += [
        'echo "bit_errors = $&errors"',
        f'echo "reads_checked = {len(checks)}"',
    ]
    return lines


def cycle_table(cycles):
    lines = ["* cycle table"]
    for n, cycle in enumerate(cycles):
        read = "-" if cycle.read is None else f"{cycle.read:2d}"
        write = "-" if cycle.write is None else f"{cycle.write:2d}=0x{cycle.data:02X}"
        lines.append(f"* {n:3d} read {read:>3} write {write:>8}  {cycle.note}")
    return lines


def pattern_deck(limit=None):
    cycles = pattern_cycles()[:limit]
    checks, _ = expected_reads(cycles)
    lines = header("ashen_duet concurrent read/write pattern", cycles, SPARSE_OPTIONS)
    lines += [""] + cycle_table(cycles)
    lines += [""] + window_marks(checks)
    # the last cycle may hold a read, so the run lasts until the edge that captures it
    periods = len(cycles) + CAPTURE - 1
    lines += [
        "",
        ".save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(vdd) v(period)",
        transient(stop_time(cycles, CAPTURE - 1), LONG_MAX_STEP),
        ".csparam period_value={period_ns}",
        "",
        ".control",
        # Runs at 20 ns keep Sparse, with which every corner ran through; KLU stopped whole runs (doc/failures.md).
        # The 40 ns run takes KLU at 200 ps, the same number of steps a cycle as the 20 ns runs at 100 ps.
        "if period_value > 30",
        "  option klu",
        f"  let stop = {periods}*period_value*1e-9",
        f"  tran {STEP} $&stop 0 {MAX_STEP} uic",
        "else",
        "  run",
        "end",
    ]
    lines += read_checks(checks)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def larger(a, b):
    """ngspice has no two-argument max."""
    return f"((({a}) + ({b}) + abs(({a}) - ({b})))/2)"


def smaller(a, b):
    return f"((({a}) + ({b}) - abs(({a}) - ({b})))/2)"


def window(start, stop):
    return f"((time ge {start}) * (time le {stop}))"


def sample_at(vector, instant):
    """Value of vector at a time that is one of its samples."""
    return f"vecmax({vector} * (time eq {instant}) - 1e3 * (time ne {instant}))"


def between(name, vector, level, early, late):
    """Lines that set name to the time vector passes level between the samples at early and late."""
    return [
        f"let v_early = {sample_at(vector, early)}",
        f"let v_late = {sample_at(vector, late)}",
        f"let part = ({level} - v_early) / {larger('v_late - v_early', '1e-12')}",
        f"let {name} = {early} + ({late} - {early}) * {smaller(larger('part', '0'), '1')}",
    ]


def first_rise(name, vector, level, start, stop):
    """Lines that set name to the time vector first rises through level inside the window,
    interpolated between the samples either side, or 1 s when it never does."""
    inside = f"({vector} gt {level}) * {window(start, stop)}"
    return [
        f"let above = vecmin(time * {inside} + (1 - {inside}))",
        "let below = vecmax(time * (time lt above))",
        *between("crossed", vector, level, "below", "above"),
        f"let {name} = (above lt 1) * crossed + (above ge 1)",
    ]


def last_rise(name, vector, level, start, stop):
    """Lines that set name to the time vector last rises through level inside the window,
    interpolated, or to the start when it is above level all through."""
    outside = f"({vector} lt {level}) * {window(start, stop)}"
    return [
        f"let below = vecmax(time * {outside})",
        "let above = vecmin(time * (time gt below) + (time le below))",
        *between("crossed", vector, level, "below", "above"),
        f"let {name} = (below gt 0) * crossed + (below eq 0) * {start}",
    ]


def common_vectors():
    return [
        "let per = v(period)[0]*1e-9",
        "let vsupply = v(vdd)[0]",
        "let half = 0.5*vsupply",
    ]


def clock_edge(n, name="tclk"):
    """Rising clock edge of cycle n, at the macro pin."""
    return first_rise(name, "v(clk)", "half", f"{n + 0.25}*per", f"{n + 0.75}*per")


def save_line(nodes):
    return ".save " + " ".join(f"v({node})" for node in nodes)


def dout_nodes():
    return [f"dout{bit}" for bit in range(BITS)]


READ_START = {w: 0x00 for w in range(WORDS)}
READ_START.update({1: 0xFF, 3: 0x55})


def read_cycles():
    return [
        Cycle(note="idle"),
        Cycle(1, 30, 0x00, "0xFF beside 0x00 words"),
        Cycle(0, 31, 0x00, "0x00 in an all-zero column, DOUT falls"),
        Cycle(0, 29, 0x00, "same data again, DOUT holds"),
        Cycle(1, 28, 0x00, "0xFF again, DOUT rises"),
        Cycle(3, 27, 0x00, "0x55 beside 0x00 words"),
        Cycle(note="idle"),
    ]


def read_deck(title="ashen_duet read access", include=True, options=READ_OPTIONS):
    cycles = read_cycles()
    checks, _ = expected_reads(cycles, READ_START)
    lines = header(title, cycles, options=options, include=include)
    lines += ["", "* cell states"] + presets(READ_START)
    lines += [""] + window_marks(checks)
    lines += [
        "",
        save_line(["clk", "vdd", "period"] + dout_nodes() + [f"xmem.rbl0_{b}" for b in range(BITS)]
                  + [f"xmem.rbl1_{b}" for b in range(BITS)]),
        transient(stop_time(cycles)),
        "",
        ".control",
        "run",
    ]
    lines += common_vectors()

    # access of each bit, falling in cycle 2 and rising in cycle 4
    lines.append("let access = 0")
    for n, edge in ((2, "fall"), (4, "rise")):
        lines += clock_edge(n)
        lines.append(f"let worst_{edge} = 0")
        for bit in range(BITS):
            node = f"v(dout{bit})" if edge == "rise" else f"(vsupply - v(dout{bit}))"
            lines += first_rise("crossing", node, "half", "tclk", f"{n + 1}*per")
            lines.append(f"let worst_{edge} = {larger(f'worst_{edge}', 'crossing - tclk')}")
        lines.append(f"let access = {larger('access', f'worst_{edge}')}")
    lines += [
        "let access_ns = access*1e9",
        "let fall_ns = worst_fall*1e9",
        "let rise_ns = worst_rise*1e9",
    ]

    # DOUT must not move on the second read of equal data
    lines.append("let glitch = 0")
    for bit in range(BITS):
        high = f"vecmax(v(dout{bit}) * {window('3*per', '4*per')})"
        lines.append(f"let glitch = {larger('glitch', high)}")
    # lowest read-1 bitline beside fifteen zero cells
    lines.append("let rbl_low = vsupply")
    for bit in range(BITS):
        inside = window("4*per", "4.9*per")
        low = f"vecmin(v(xmem.rbl1_{bit}) * {inside} + (1 - {inside}) * vsupply)"
        lines.append(f"let rbl_low = {smaller('rbl_low', low)}")
    lines += [
        "let glitch_mv = glitch*1e3",
        "let rbl_low_mv = rbl_low*1e3",
    ]
    lines += read_checks(checks)
    lines += [
        'echo "access_ns = $&access_ns"',
        'echo "access_fall_ns = $&fall_ns"',
        'echo "access_rise_ns = $&rise_ns"',
        'echo "dout_glitch_mv = $&glitch_mv"',
        'echo "rbl1_low_mv = $&rbl_low_mv"',
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


WRITE_START = {w: pattern_data(w) for w in range(WORDS)}
WRITE_START.update({0: 0xFF, 2: 0x00, 4: 0xFE})


def write_cycles():
    return [
        Cycle(note="idle"),
        Cycle(3, 0, 0x00, "0x00 over 0xFF"),
        Cycle(0, 2, 0xFF, "read back, 0xFF over 0x00"),
        Cycle(2, 0, 0xA5, "read back, 0xA5 over 0x00"),
        Cycle(0, 4, 0xFF, "read back, 0xFF over 0xFE: one pass gate lifts VSSW"),
        Cycle(4, None, 0, "read back"),
        Cycle(note="idle"),
    ]


def write_deck():
    cycles = write_cycles()
    checks, _ = expected_reads(cycles, WRITE_START)
    writes = [(n, c.write, c.data) for n, c in enumerate(cycles) if c.write is not None]
    nodes = ["clk", "vdd", "period"] + dout_nodes()
    for word in sorted({w for _, w, _ in writes}):
        nodes.append(wwl_node(word))
        nodes.append(wwl_node(word).replace("wwl", "vssw"))
        for bit in range(BITS):
            nodes += [cell_node(word, bit, "q"), cell_node(word, bit, "qb")]
    lines = header("ashen_duet write settling", cycles)
    lines += [""] + cycle_table(cycles)
    lines += ["", "* cell states"] + presets(WRITE_START)
    lines += [""] + window_marks(checks)
    lines += ["", save_line(nodes), transient(stop_time(cycles)), "", ".control", "run"]
    lines += common_vectors()
    lines += ["let settle = 0", "let vssw_fall = 0"]
    prints = []
    for n, word, data in writes:
        wwl = f"v({wwl_node(word)})"
        lines += first_rise("twwl", wwl, "half", f"{n + 0.25}*per", f"{n + 1}*per")
        # a wordline that never rose reads as 1 s of settling
        lines.append("let word_settle = twwl * (twwl ge 1)")
        for bit in range(BITS):
            q = f"v({cell_node(word, bit, 'q')})"
            qb = f"v({cell_node(word, bit, 'qb')})"
            high, low = (q, qb) if (data >> bit) & 1 else (qb, q)
            for node in (high, f"(vsupply - {low})"):
                lines += last_rise("tin", node, "0.9*vsupply", "twwl", f"{n + 1}*per")
                lines.append(f"let word_settle = {larger('word_settle', 'tin - twwl')}")
        lines.append(f"let settle_cycle{n}_ns = word_settle*1e9")
        lines.append(f"let settle = {larger('settle', 'word_settle')}")
        prints.append(f'echo "settle_cycle{n}_ns = $&settle_cycle{n}_ns"')
        # WA must stay on through the falling edge
        vssw = f"v({wwl_node(word).replace('wwl', 'vssw')})"
        peak = f"vecmax({vssw} * {window(f'{n + 1}*per', f'{n + 1.4}*per')})"
        lines.append(f"let vssw_fall = {larger('vssw_fall', peak)}")
    lines += ["let settle_ns = settle*1e9", "let vssw_fall_mv = vssw_fall*1e3"]
    lines += read_checks(checks)
    lines += [
        'echo "settle_ns = $&settle_ns"',
        *prints,
        'echo "vssw_fall_mv = $&vssw_fall_mv"',
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


# The macro's netlist alone, with no simulator options, through a read of one word of a row while
# the other word of that row is written 0xFF, with inputs that move 1 ns after the clock edge, then
# a short standby and the first read and write after it.
ROW_SHARE_START = {w: pattern_data(w) for w in range(WORDS)}
ROW_SHARE_START.update({0: 0x5A, 1: 0x35})


def no_options_deck():
    cycles = [
        Cycle(note="idle"),
        Cycle(0, 1, 0xFF, "read word 0 while word 1 of its row is written 0xFF"),
        Cycle(1, 0, 0xFF, "read word 1 back while word 0 is written 0xFF"),
        Cycle(0, 1, 0x00, "read word 0 back while word 1 is written 0x00"),
        Cycle(1, None, 0, "read word 1 back"),
        Cycle(note="idle, SLEEP rises after"),
    ]
    cycles += [Cycle(note="standby, clock stopped", clock=False)] * 3
    cycles += [
        Cycle(0, 1, 0xA5, "first edge after wake-up: read word 0 while word 1 is written 0xA5"),
        Cycle(1, note="read word 1 back"),
        Cycle(note="idle"),
    ]
    checks, _ = expected_reads(cycles, ROW_SHARE_START)
    lines = with_standby(header("ashen_duet netlist without simulator options", cycles, None, "1n"), cycles)
    lines += [""] + cycle_table(cycles)
    lines += ["", "* cell states"] + presets(ROW_SHARE_START)
    lines += [""] + window_marks(checks)
    lines += ["", save_line(["clk", "vdd", "period"] + dout_nodes()), transient(stop_time(cycles)),
              "", ".control", "run"]
    lines += read_checks(checks)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def power_cycles():
    rng = random.Random(7)
    cycles = [Cycle(note="idle"), Cycle(0, 1, 0x3C, "warm-up")]
    for _ in range(10):
        read = rng.randrange(WORDS)
        write = rng.choice([w for w in range(WORDS) if w != read])
        cycles.append(Cycle(read, write, rng.randrange(256), "random"))
    for n in range(10):
        cycles.append(Cycle((2 * n + 5) % WORDS, (2 * n + 20) % WORDS, 0x00, "all-zero data"))
    return cycles


POWER_START = {w: random.Random(11 + w).randrange(256) for w in range(WORDS)}
POWER_START.update({w: 0x00 for w in range(5, WORDS, 2)})


def power_deck():
    cycles = power_cycles()
    checks, _ = expected_reads(cycles, POWER_START)
    lines = header("ashen_duet supply power, one read and one write a cycle", cycles)
    lines += ["", "* cell states"] + presets(POWER_START)
    lines += ["", save_line(["clk", "vdd", "period"] + dout_nodes()) + " i(vdd)",
              transient(stop_time(cycles), LONG_MAX_STEP), "", ".control", "run"]
    # charge from the supply in each window, integrated over the raw time points
    lines += [
        "let per = v(period)[0]*1e-9",
        "let vsupply = v(vdd)[0]",
        f"let random_charge = integ(-i(vdd) * {window('2*per', '12*per')})",
        f"let zero_charge = integ(-i(vdd) * {window('12*per', '22*per')})",
        "let random_uw = 1e6 * vsupply * random_charge[length(time)-1] / (10*per)",
        "let zero_uw = 1e6 * vsupply * zero_charge[length(time)-1] / (10*per)",
        f"let power_uw = {larger('random_uw', 'zero_uw')}",
        'echo "power_uw = $&power_uw"',
        'echo "power_random_uw = $&random_uw"',
        'echo "power_zero_uw = $&zero_uw"',
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


LEAK_START = {w: (0x55 if w % 2 else 0xAA) for w in range(WORDS)}


def leakage_deck():
    cycles = [Cycle(note="clock stopped")] * 2
    lines = header("ashen_duet standby leakage", cycles, LEAK_OPTIONS)
    # clock held low, SLEEP from a parameter that the second run raises
    replaced = {"Vclk ": "Vclk clk_src 0 0", "Vsleep ": f"Vsleep {SLEEP_NODE}_src 0 {{standby*vdd}}"}
    lines = [next((new for old, new in replaced.items() if line.startswith(old)), line) for line in lines]
    lines.insert(lines.index(".param period_ns=20") + 1, ".param standby=0")
    probes = ["xmem.vddp", "xmem.vssc0_0", "xmem.vssc1_0"]
    # Only the high node of each cell is preset. The standby run starts from an operating point with
    # those nodes held, which settles VDDP and every VSSC at once; a low node held at 0 V there would
    # pull its VSSC down with it.
    lines += ["", "* cell states"] + presets(LEAK_START, low_nodes=False)
    lines += ["", save_line(["vdd", "period"] + probes) + " i(vdd)", transient("30n"), "", ".control"]

    # idle: SLEEP low, clock stopped, from power-up
    lines += [
        "run",
        f"let charge = integ(-i(vdd) * {window('20e-9', '30e-9')})",
        "let idle = charge[length(time)-1] / 10e-9",
        f"let idle_leak_per_bit_pa = idle * 1e12 / {WORDS * BITS}",
        "let idle_leak_total_na = idle * 1e9",
        'echo "idle_leak_per_bit_pa = $&idle_leak_per_bit_pa"',
        'echo "idle_leak_total_na = $&idle_leak_total_na"',
    ]

    # standby: SLEEP high, from the operating point
    lines += [
        "alterparam standby=1",
        "reset",
        f"tran {STEP} 30n 0 {MAX_STEP}",
        f"let charge = integ(-i(vdd) * {window('20e-9', '30e-9')})",
        "let leak = charge[length(time)-1] / 10e-9",
        f"let leak_per_bit_pa = leak * 1e12 / {WORDS * BITS}",
        "let leak_total_na = leak * 1e9",
        'echo "leak_per_bit_pa = $&leak_per_bit_pa"',
        'echo "leak_total_na = $&leak_total_na"',
    ]
    lines += sample_before("tstart", "20e-9")
    lines += sample_before("tstop", "30e-9")
    for probe in probes:
        name = probe.split(".")[-1]
        for edge, instant in (("start", "tstart"), ("end", "tstop")):
            lines += [f"let {name}_{edge}_mv = 1e3 * {sample_at(f'v({probe})', instant)}",
                      f'echo "{name}_{edge}_mv = $&{name}_{edge}_mv"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Checkerboard words, with one word column of tiles 0 and 7 all zeros beside all ones
def sleep_data(word):
    row = word >> 1
    if row < 2:
        first = 0x00
    elif row >= ROWS - 2:
        first = 0xFF
    else:
        first = 0x55 if row % 2 == 0 else 0xAA
    return first if word % 2 == 0 else complement(first)


SLEEP_START = {w: sleep_data(w) for w in range(WORDS)}
# 51 cycles hold SLEEP high for 1008 ns at 20 ns
STANDBY_CYCLES = 51
SLEEP_AFTER_FALL = "2n"


def sleep_cycles():
    cycles = [
        Cycle(note="idle, flops settle"),
        Cycle(1, 9, 0x3C, "0x3C over 0xAA"),
        Cycle(9, 16, 0xC3, "read back, 0xC3 over 0x55"),
        Cycle(16, 23, 0x0F, "read back, 0x0F over 0x55"),
        Cycle(4, 5, 0x55, "0x55 over 0xAA beside a read of its row neighbour, SLEEP rises after"),
    ]
    cycles += [Cycle(note="standby, clock stopped", clock=False)] * STANDBY_CYCLES
    cycles.append(Cycle(0, 2, 0xA5, "first edge after wake-up: 0xA5 over 0x00 in the tile read"))

    # every word read back, each one written over once it has been read
    for word in range(1, WORDS):
        previous = cycles[-1].read
        if word % 2:
            cycles.append(Cycle(word, previous, complement(SLEEP_START[previous]), "read back, rewrite the last word read"))
        else:
            cycles.append(Cycle(word, note="read back"))
    return cycles


def stopped_clock(cycles):
    """The clock pulse of every cycle that has one, low through the rest."""
    points = [("0", "0")]
    for n, cycle in enumerate(cycles):
        if cycle.clock:
            rise = f"{n + 0.5}*period_ns*1n"
            fall = f"{n + 1}*period_ns*1n"
            points += [(f"{{{rise}}}", "0"), (f"{{{rise}+{EDGE}}}", "{vdd}"),
                       (f"{{{fall}}}", "{vdd}"), (f"{{{fall}+{EDGE}}}", "0")]
    return source("clk", "clk", points)[0]


def with_standby(lines, cycles):
    """Header lines with the clock stopped through the stopped cycles and SLEEP high over them: it rises
    just after the last access and falls one period before the next rising edge."""
    stopped = [n for n, cycle in enumerate(cycles) if not cycle.clock]
    rise = f"{stopped[0]}*period_ns*1n+{SLEEP_AFTER_FALL}"
    fall = f"{stopped[-1] + 0.5}*period_ns*1n"
    sleep = source("sleep", SLEEP_NODE, [("0", "0"), (f"{{{rise}}}", "0"), (f"{{{rise}+{EDGE}}}", "{vdd}"),
                                      (f"{{{fall}}}", "{vdd}"), (f"{{{fall}+{EDGE}}}", "0")])[0]
    return [stopped_clock(cycles) if line.startswith("Vclk ")
            else sleep if line.startswith("Vsleep ") else line for line in lines]


def sample_before(name, instant):
    """Lines that set name to the last time point at or before instant."""
    return [f"let {name} = vecmax(time * (time le {instant}))"]


def probe_name(node):
    return node.split(".")[-1] + "_copy"


def sleep_deck():
    cycles = sleep_cycles()
    stopped = [n for n, cycle in enumerate(cycles) if not cycle.clock]
    last, wake = stopped[0] - 1, stopped[-1] + 1
    checks, _ = expected_reads(cycles, SLEEP_START)
    tiles = [f"xmem.vssc{column}_{tile}" for column in range(2) for tile in range(ROWS // 2)]

    lines = with_standby(header("ashen_duet standby and wake-up", cycles), cycles)
    lines += [""] + cycle_table(cycles)
    lines += ["", "* cell states"] + presets(SLEEP_START)
    # A stop condition reads only saved top-level nodes. At power-up VSSC may start high, so each copy
    # follows its tile only while SLEEP is high.
    copies = [probe_name(tile) for tile in tiles]
    lines += ["", "* VSSC copies at the top level, in standby"]
    lines += [f"B{copy} {copy} 0 V=v({tile})*v({SLEEP_NODE})/v(vdd)" for tile, copy in zip(tiles, copies)]
    lines += [""] + window_marks(checks)
    lines += [
        "",
        save_line(["clk", SLEEP_NODE, "vdd", "period", "xmem.vddp", "xmem.xsleep.hold"] + dout_nodes() + tiles + copies),
        # At 200 ps the tt run stopped with "timestep too small" as VDDP rose from 0 V at wake-up.
        transient(stop_time(cycles, CAPTURE - 1), LONG_MAX_STEP),
        "",
        ".control",
    ]
    # A tile whose VSSC passes 400 mV, above the 350 mV row, has lost its clamp, and the run ends there
    # instead of running on to the same verdict. Every figure below reads the cut run.
    lines += [f"stop when v({copy}) > 0.4" for copy in copies]
    lines += ["run"]
    lines += common_vectors()
    lines += read_checks(checks)

    # wake-up, from SLEEP falling to VDDP up and the clamps let go
    lines += first_rise("tsleep", f"(vsupply - v({SLEEP_NODE}))", "half", f"{wake - 1}*per", f"{wake}*per")
    lines += first_rise("tvddp", "v(xmem.vddp)", "0.9*vsupply", "tsleep", f"{wake + 1}*per")
    lines += first_rise("thold", "(vsupply - v(xmem.xsleep.hold))", "half", "tsleep", f"{wake + 1}*per")
    # a VDDP still above 90% when SLEEP falls counts as no wait
    lines += [
        f"let wake_vddp_ns = {larger('tvddp - tsleep', '0')}*1e9",
        f"let wake_hold_ns = {larger('thold - tsleep', '0')}*1e9",
        f"let wake_ns = {larger('wake_vddp_ns', 'wake_hold_ns')}",
    ]

    # supplies at the end of standby
    lines += sample_before("tend", f"{wake - 0.5}*per")
    lines.append(f"let vddp_standby_mv = 1e3 * {sample_at('v(xmem.vddp)', 'tend')}")
    lines += ["let vssc_high = -vsupply", "let vssc_low = vsupply"]
    for tile in tiles:
        lines += [
            f"let level = {sample_at(f'v({tile})', 'tend')}",
            f"let vssc_high = {larger('vssc_high', 'level')}",
            f"let vssc_low = {smaller('vssc_low', 'level')}",
        ]
    lines += ["let vssc_mv = vssc_high*1e3", "let vssc_low_mv = vssc_low*1e3"]

    # DOUT from the last read before standby to the first rising edge after it
    lines += sample_before("tlast", f"{last + CAPTURE}*per - 0.1e-9")
    lines += clock_edge(wake, "tfirst")
    lines.append("let dout_changes = 0")
    for bit in range(BITS):
        node = f"v(dout{bit})"
        lines += [
            f"let held = {sample_at(node, 'tlast')}",
            f"let moved = vecmax(abs({node} - held) * {window('tlast', 'tfirst')})",
            "let dout_changes = dout_changes + (moved gt 0.1*vsupply)",
        ]
    lines += [
        'echo "wake_ns = $&wake_ns"',
        'echo "wake_vddp_ns = $&wake_vddp_ns"',
        'echo "wake_hold_ns = $&wake_hold_ns"',
        'echo "vssc_mv = $&vssc_mv"',
        'echo "vssc_low_mv = $&vssc_low_mv"',
        'echo "vddp_standby_mv = $&vddp_standby_mv"',
        'echo "dout_changes = $&dout_changes"',
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def macro_read_deck():
    """The read deck on the whole extracted macro, which sign-off supplies in place of the schematic."""
    global view
    saved, view = view, "macro"
    try:
        return read_deck("ashen_duet read access, whole extracted macro", include=False, options=OPTIONS)
    finally:
        view = saved


DECKS = {
    "pattern": pattern_deck,
    "read": read_deck,
    "macro_read": macro_read_deck,
    "write": write_deck,
    "power": power_deck,
    "no_options": no_options_deck,
    "leakage": leakage_deck,
    "sleep": sleep_deck,
}


def main():
    global view
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", default=sorted(DECKS))
    parser.add_argument("--out", default="benches")
    parser.add_argument("--slice", type=int, metavar="CYCLES",
                        help="write only the first CYCLES of the pattern, for run-time estimates")
    parser.add_argument("--view", choices=sorted(CELL_SEPARATOR), default=view,
                        help="word pair netlist that the decks probe")
    args = parser.parse_args()
    view = args.view
    if args.slice:
        Path(args.out, "pattern.sp").write_text(pattern_deck(args.slice))
        return
    for name in args.benches:
        Path(args.out, f"{name}.sp").write_text(DECKS[name]())


if __name__ == "__main__":
    main()
