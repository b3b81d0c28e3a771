#!/usr/bin/env python3
"""Model bench: read-path stages from block simulations, the model in Icarus, the read bench beside it."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BITS = 8
PERIOD = 20e-9
EDGE = 0.15e-9
SOURCE_OHMS = 500
# A stage input from the block ahead is a ramp with that block's measured 10-90 time through this
# resistance, close to the output resistance of the drivers in ctrl and rowdec.
DRIVER_OHMS = 100
OPTIONS = "rshunt=1e12 vntol=1e-4 abstol=1e-10"
TRAN = ".tran 10p {stop} 0 50p uic"

# nets of a word pair, as in cells/wordpair.spice
WORDPAIR_PORTS = [f"RBL{b}" for b in range(BITS)] + [f"WBL{b}" for b in range(BITS)] + [
    "RROW0", "RROW1", "WROW0", "WROW1", "RCOL", "WCOL", "SETP", "VWL", "SLEEPB", "VSSC", "VDD", "VSS"]

FLOP_INPUT = """\
* next-stage input: the D and CLK input stages of the kit's sg13g2_dfrbpq_1, as in the read bench
.subckt flop_input D CLK VDD VSS
XP1 db D VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN0 db D n1 VSS sg13_lv_nmos w=0.42u l=0.13u
XN1 n1 VDD VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP0 db VDD VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XP2 clkneg CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 clkneg CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP3 clkpos clkneg VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN3 clkpos clkneg VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends flop_input
"""


class BenchError(Exception):
    pass


def ns(seconds):
    return seconds * 1e9


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def step_wave(vdd, edges, start=0.0, ramp=EDGE):
    """Levels that change at the given times: [(time, level), ...] from a start level."""
    points = [(0.0, start * vdd)]
    level = start
    for time, new in edges:
        if new == level:
            continue
        points += [(time, level * vdd), (time + ramp, new * vdd)]
        level = new
    return pwl(points)


def wordpair_loads(netlist):
    """Capacitance that the word pair's own wiring puts on each port, from the netlist in use.
    Coupling capacitors count as grounded, since their far ends are quiet or on a rail."""
    body = re.search(r"^\.subckt wordpair .*?^\.ends", netlist, re.S | re.M | re.I)
    if not body:
        raise BenchError("no wordpair subcircuit in the netlist")
    ports = set(WORDPAIR_PORTS)
    loads = {port: 0.0 for port in ports}
    for line in body.group(0).splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        value = spice_number(fields[3])
        for node in fields[1:3]:
            if node in loads:
                loads[node] += value
    return loads


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)\w*", text.strip())
    if not match:
        raise BenchError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def select_load(name, caps, count):
    """count NAND2 inputs of the word pair's sub-wordline drivers and their wire, on one net.
    The gates are those of XRNP0a and XRNN0a, the wire is what the netlist puts on the port."""
    lines = []
    for n in range(count):
        lines.append(f"XLP{name}_{n} VDD {name} VDD VDD sg13_lv_pmos w=0.4u l=0.13u")
        lines.append(f"XLN{name}_{n} VSS {name} VSS VSS sg13_lv_nmos w=0.6u l=0.13u")
    lines.append(f"CL{name} {name} VSS {caps * count:.4g}")
    return lines


# Wires between blocks, which only the whole macro's extraction carries, as estimates at 0.2 fF/um of
# Metal2 to Metal4: row lines 60 um, column lines 100 um, SETP and SLEEPB 200 um, PREB 100 um,
# STROBE 60 um, flip-flop outputs 40 um and write data 80 um.
WIRE_FF_PER_UM = 0.2
MACRO_WIRES_UM = {"RCOL0": 100, "RCOL1": 100, "WCOL0": 100, "WCOL1": 100, "WDCOL0": 100, "WDCOL1": 100,
                  "SETP": 200, "SLEEPB": 200, "PREB": 100, "STROBE": 60, "REQ": 40, "WEQ": 40}


def macro_wires():
    """Wire estimates between blocks, by net, in farads."""
    lengths = dict(MACRO_WIRES_UM)
    for row in range(16):
        lengths[f"RROW{row}"] = lengths[f"WROW{row}"] = 60
    for bit in range(5):
        lengths[f"RAQ{bit}"] = lengths[f"WAQ{bit}"] = 40
    for bit in range(BITS):
        lengths[f"WDQ{bit}"] = 80
    return {net: length * WIRE_FF_PER_UM * 1e-15 for net, length in lengths.items()}


def front_deck(vdd, loads, wires):
    """ctrl and the read row decoder, loaded as in the macro, with the eight dout blocks on STROBE."""
    edge = [0.5 * PERIOD + n * PERIOD for n in range(4)]
    ctrl_ports = (["CLK", "RE"] + [f"RA{i}" for i in range(5)] + ["WE"] + [f"WA{i}" for i in range(5)]
                  + [f"WD{i}" for i in range(BITS)] + [f"RAQ{i}" for i in range(5)]
                  + [f"WAQ{i}" for i in range(5)] + [f"WDQ{i}" for i in range(BITS)]
                  + ["REQ", "WEQ", "RCOL0", "RCOL1", "WCOL0", "WCOL1", "WDCOL0", "WDCOL1", "SETP",
                     "PREB", "STROBE", "VDD", "VDD", "VSS"])
    lines = ["model bench: control and read decoder", ".options " + OPTIONS, "",
             "* supplies", f"Vdd VDD 0 {vdd}", "Vss VSS 0 0", f"Vload vload 0 {vdd}", ""]

    # clock and inputs through the bench's source resistance
    lines.append(f"Vclk clk_src 0 pulse(0 {vdd} {edge[0]:.6g} {EDGE} {EDGE} "
                 f"{0.5 * PERIOD - EDGE:.6g} {PERIOD:.6g})")
    lines.append(f"Rclk clk_src CLK {SOURCE_OHMS}")
    # read row 1 (RA = 2) at the second edge, row 0 (RA = 0) at the third, word column 0 both times
    inputs = {"RE": [(PERIOD, 1)], "RA1": [(PERIOD, 1), (2 * PERIOD, 0)]}
    for name in ["RE", "WE"] + [f"RA{i}" for i in range(5)] + [f"WA{i}" for i in range(5)] \
            + [f"WD{i}" for i in range(BITS)]:
        wave = step_wave(vdd, inputs.get(name, []))
        lines.append(f"V{name} {name}_src 0 {wave}")
        lines.append(f"R{name} {name}_src {name} {SOURCE_OHMS}")

    lines += ["", "* blocks", "Xctrl " + " ".join(ctrl_ports) + " ctrl",
              "Xrdec RAQ1 RAQ2 RAQ3 RAQ4 REQ " + " ".join(f"RROW{r}" for r in range(16)) + " VDD VSS rowdec"]

    # row lines reach one word pair in each word column, column selects eight word pairs
    lines += ["", "* word pair inputs and wires"]
    for row in range(16):
        net = f"RROW{row}"
        lines += select_load(net, loads[f"RROW{row % 2}"], 2)
        lines.append(f"Cw{net} {net} VSS {wires[net]:.4g}")
    for column in range(2):
        net = f"RCOL{column}"
        lines += select_load(net, loads["RCOL"], 8)
        lines.append(f"Cw{net} {net} VSS {wires[net]:.4g}")
    for net, value in wires.items():
        if not net.startswith(("RROW", "RCOL", "WROW")):
            lines.append(f"Cw{net} {net} VSS {value:.4g}")

    # precharge gates of the sixteen read bitlines
    lines += ["", "* sense blocks on PREB, their bitlines held by the precharge"]
    for bit in range(2 * BITS):
        lines.append(f"Xsense{bit} rbl{bit} PREB so_idle{bit} VDD VSS rbl_sense")
        lines.append(f"Crbl{bit} rbl{bit} VSS 30f")

    # dout blocks: bits 0-3 read 0 then 1, bits 4-7 read 1 then 0, so DOUT rises on 0-3 and falls on 4-7
    lines += ["", "* dout blocks, sense outputs as a read sets them, 0.3 ns after the edge"]
    for bit in range(BITS):
        first = 1 if bit < 4 else 0
        rises = []
        for n, value in ((1, first), (2, 1 - first)):
            if value:
                rises += [(edge[n] + 0.3e-9, 1), (edge[n] + 0.5 * PERIOD, 0)]
        lines.append(f"Vso{bit} so_src{bit} 0 {step_wave(vdd, rises)}")
        lines.append(f"Rso{bit} so_src{bit} so{bit} {DRIVER_OHMS}")
        lines.append(f"Xdout{bit} so{bit} VSS RAQ0 STROBE dout{bit} VDD VSS dout")
        lines.append(f"Xload{bit} dout{bit} CLK vload VSS flop_input")
        lines.append(f"Cload{bit} dout{bit} VSS 20f")

    lines += ["", FLOP_INPUT]
    half = 0.5 * vdd
    t_edge = edge[2] - 0.1e-9
    lines += [
        ".save v(CLK) v(RROW0) v(RCOL0) v(STROBE) v(PREB) " + " ".join(f"v(dout{b})" for b in range(BITS)),
        TRAN.format(stop=f"{edge[2] + 0.5 * PERIOD:.6g}"), "",
        ".control", "run",
        f"meas tran t_clk when v(CLK)={half} rise=1 td={t_edge}",
        f"meas tran t_row when v(RROW0)={half} rise=1 td={t_edge}",
        f"meas tran t_column when v(RCOL0)={half} rise=1 td={t_edge}",
        f"meas tran t_strobe when v(STROBE)={half} rise=1 td={t_edge}",
        f"meas tran t_preb when v(PREB)={half} rise=1 td={t_edge}",
        f"meas tran row_10 when v(RROW0)={0.1 * vdd} rise=1 td={t_edge}",
        f"meas tran row_90 when v(RROW0)={0.9 * vdd} rise=1 td={t_edge}",
        f"meas tran column_10 when v(RCOL0)={0.1 * vdd} rise=1 td={t_edge}",
        f"meas tran column_90 when v(RCOL0)={0.9 * vdd} rise=1 td={t_edge}",
        f"meas tran preb_10 when v(PREB)={0.1 * vdd} rise=1 td={t_edge}",
        f"meas tran preb_90 when v(PREB)={0.9 * vdd} rise=1 td={t_edge}",
    ]
    for bit in range(BITS):
        direction = "rise" if bit < 4 else "fall"
        lines.append(f"meas tran t_dout{bit} when v(dout{bit})={half} {direction}=1 td={t_edge}")
    names = ["t_clk", "t_row", "t_column", "t_strobe", "t_preb", "row_10", "row_90", "column_10",
             "column_90", "preb_10", "preb_90"] + [f"t_dout{b}" for b in range(BITS)]
    lines += [f'echo "{name} = $&{name}"' for name in names]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def column_deck(vdd, front, cell_separator):
    """Word column 0: eight word pairs on its read bitlines, the sense blocks and the dout masters.
    Row 0 of tile 0 holds 0x00, as does every other word of the column, the slowest read."""
    start = 10e-9
    lines = ["model bench: read word line, bitline and sense", ".options " + OPTIONS, "",
             "* supplies", f"Vdd VDD 0 {vdd}", "Vss VSS 0 0", ""]

    # select lines and precharge, timed and shaped as the control block drives them
    def ramp(name, delay, rise_10_90):
        ramp_time = rise_10_90 / 0.8
        wave = pwl([(0, 0), (start + delay - 0.5 * ramp_time, 0), (start + delay + 0.5 * ramp_time, vdd)])
        return [f"V{name} {name}_src 0 {wave}", f"R{name} {name}_src {name} {DRIVER_OHMS}"]

    lines += ["* inputs from the control block and the row decoder"]
    lines += ramp("RROW0", front["row"], front["row_slew"])
    lines += ramp("RCOL", front["column"], front["column_slew"])
    lines += ramp("PREB", front["preb"], front["preb_slew"])
    lines += ["Vidle idle 0 0", f"Vpark park 0 {vdd}", "Vstrobe STROBE 0 0", "Vsel SEL 0 0", ""]

    lines.append("* word column 0, write port idle with its bitlines parked high")
    for tile in range(8):
        ports = [f"rbl{b}" for b in range(BITS)] + ["park"] * BITS
        ports += ["RROW0" if tile == 0 else "idle", "idle", "idle", "idle", "RCOL", "idle", "idle",
                  "VDD", "VDD", f"vssc{tile}", "VDD", "VSS"]
        lines.append(f"Xwp{tile} " + " ".join(ports) + " wordpair")
    lines += ["", "* sense and dout masters, word column 1 deselected"]
    for bit in range(BITS):
        lines.append(f"Xsense{bit} rbl{bit} PREB so{bit} VDD VSS rbl_sense")
        lines.append(f"Xdout{bit} so{bit} idle SEL STROBE dout{bit} VDD VSS dout")
        lines.append(f"Cload{bit} dout{bit} VSS 20f")

    lines += ["", "* every word 0x00"]
    for tile in range(8):
        for row in range(2):
            for bit in range(BITS):
                cell = f"xwp{tile}.xbit{row}_{bit}{cell_separator}"
                lines.append(f".ic v({cell}q)=0 v({cell}qb)={vdd}")

    half = 0.5 * vdd
    t_from = start - 0.1e-9
    lines += [
        "", ".save v(RCOL) v(RROW0) v(xwp0.rf0) " + " ".join(f"v(so{b}) v(xdout{b}.m)" for b in range(BITS)),
        TRAN.format(stop=f"{start + 8e-9:.6g}"), "",
        ".control", "run",
        f"meas tran t_select when v(RCOL)={half} rise=1 td={t_from}",
        f"meas tran t_foot when v(xwp0.rf0)={half} fall=1 td={t_from}",
    ]
    for bit in range(BITS):
        lines.append(f"meas tran t_so{bit} when v(so{bit})={half} rise=1 td={t_from}")
        lines.append(f"meas tran t_m{bit} when v(xdout{bit}.m)={half} fall=1 td={t_from}")
    names = ["t_select", "t_foot"] + [f"t_so{b}" for b in range(BITS)] + [f"t_m{b}" for b in range(BITS)]
    lines += [f'echo "{name} = $&{name}"' for name in names]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def read_bench_deck():
    """The read bench as it stands, its macro included by absolute path."""
    text = (ROOT / "benches/read.sp").read_text()
    macro = ROOT / "macro/ashen_duet.spice"
    text = text.replace(".include macro/ashen_duet.spice", f".include {macro}")
    if str(macro) not in text:
        raise BenchError("benches/read.sp no longer includes macro/ashen_duet.spice")
    return text


def spiceinit():
    """ngspice start-up for the kit's compact models, one thread a run."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        path = osdi / f"{model}.osdi"
        if not path.exists():
            raise BenchError(f"missing compact model {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def run_ngspice(workdir, name, body, header, netlist):
    deck = workdir / f"{name}.sp"
    title, rest = body.split("\n", 1)
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{rest}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name}.sp (exit {result.returncode}), see {name}.log")
    return result.stdout


def figures(text, names, deck):
    values = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)\s*$", text, re.M)
        if not match:
            raise BenchError(f"{deck}: no figure {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise BenchError(f"{deck}: {name} = {match.group(1)} is not a number") from None
    return values


def latest(times):
    """Latest of the bits' crossing times, the one the read waits for."""
    if not times:
        raise BenchError("no crossing times")
    return max(times)


def run_model(workdir, stages, name="model_tb"):
    """The model in Icarus: writes 0x00 and 0xFF, reads them in turn. With stages None the model is
    instantiated bare and keeps its own defaults."""
    binary = workdir / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "model_tb"]
    if stages is None:
        command.append("-Pmodel_tb.DEFAULTS=1")
    else:
        command += [f"-Pmodel_tb.{stage}={value:.6f}" for stage, value in stages.items()]
    command += [str(ROOT / "model/ashen_duet_model.sv"), str(ROOT / "benches/model_tb.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed on the model:\n" + compiled.stderr)
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=workdir, capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model testbench failed, see {name}.log")
    return figures(result.stdout, ["access_fall_ns", "access_rise_ns", "read_errors"], name)


def error_pct(model, transistors):
    return 100 * abs(model - transistors) / transistors


def main():
    # --stages stops after the model, for the short bench that checks the stage order alone
    stages_only = "--stages" in sys.argv[1:]
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    (workdir / ".spiceinit").write_text(spiceinit())

    netlist = Path(netlist_path).read_text()
    loads = wordpair_loads(netlist)
    separator = "_" if "xbit0_0_q" in netlist else "."

    # control, decoder and output stages
    body, names = front_deck(vdd, loads, macro_wires())
    front = figures(run_ngspice(workdir, "front", body, header, netlist_path), names, "front")
    clock = front["t_clk"]
    rise = latest([front[f"t_dout{b}"] for b in range(4)]) - front["t_strobe"]
    fall = latest([front[f"t_dout{b}"] for b in range(4, BITS)]) - front["t_strobe"]
    timing = {
        "row": front["t_row"] - clock,
        "column": front["t_column"] - clock,
        "preb": front["t_preb"] - clock,
        "row_slew": front["row_90"] - front["row_10"],
        "column_slew": front["column_90"] - front["column_10"],
        "preb_slew": front["preb_90"] - front["preb_10"],
    }

    # word line, bitline and sense on the word column
    body, names = column_deck(vdd, timing, separator)
    column = figures(run_ngspice(workdir, "column", body, header, netlist_path), names, "column")
    sense = latest([column[f"t_so{b}"] for b in range(BITS)])
    master = latest([column[f"t_m{b}"] for b in range(BITS)])
    stages = {
        "T_ROW": ns(timing["row"]),
        "T_COLUMN": ns(timing["column"]),
        "T_WORDLINE": ns(column["t_foot"] - column["t_select"]),
        "T_BITLINE": ns(sense - column["t_foot"]),
        "T_MASTER": ns(master - sense),
        "T_STROBE": ns(front["t_strobe"] - clock),
        "T_OUTPUT_FALL": ns(fall),
        "T_OUTPUT_RISE": ns(rise),
    }
    for name, value in stages.items():
        if not 0 < value < 10:
            raise BenchError(f"stage {name} = {value:.4f} ns is outside 0 to 10 ns")

    data_path = (max(stages["T_ROW"], stages["T_COLUMN"]) + stages["T_WORDLINE"] + stages["T_BITLINE"]
                 + stages["T_MASTER"])
    model = run_model(workdir, stages)
    access = max(model["access_fall_ns"], model["access_rise_ns"])

    for name, value in stages.items():
        print(f"{name.lower()}_ns = {value:.4f}")
    print(f"data_path_ns = {data_path:.4f}")
    print(f"strobe_lead_ns = {stages['T_STROBE'] - data_path:.4f}")
    print(f"model_reads_wrong = {model['read_errors']:g}")
    print(f"access_fall_ns = {model['access_fall_ns']:.4f}")
    print(f"access_rise_ns = {model['access_rise_ns']:.4f}")
    print(f"access_ns = {access:.4f}")
    if stages_only:
        return

    # the transistors at the same corner
    transistors = figures(run_ngspice(workdir, "read", read_bench_deck(), header, netlist_path),
                          ["access_ns", "access_fall_ns", "access_rise_ns", "bit_errors"], "read")
    print(f"read_bits_wrong = {transistors['bit_errors']:g}")
    print(f"read_access_ns = {transistors['access_ns']:.4f}")
    print(f"access_error_pct = {error_pct(access, transistors['access_ns']):.2f}")

    # The model as a user instantiates it, with no parameters. Its defaults are the tt stages, so
    # only the tt row holds this figure.
    defaults = run_model(workdir, None, "model_defaults")
    defaults_access = max(defaults["access_fall_ns"], defaults["access_rise_ns"])
    print(f"defaults_access_ns = {defaults_access:.4f}")
    print(f"defaults_error_pct = {error_pct(defaults_access, transistors['access_ns']):.2f}")

if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        sys.exit(1)
