#!/usr/bin/env python3
"""Datasheet plots from the folder of a whole signoff run of signoff/ashen_duet.toml."""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
SAMPLED_CORNERS = ["ss", "sf"]
HOLD_VDD = 1.08
SIGMAS = 4
WRITE_MARGIN_MIN_MV = 150.0
STROBE_MARGIN_MIN_PS = 0.0
READ_ACCESS_MAX_NS = 5.0

EXTRACTED = "extracted word pair"
BITCELL = "bitcell schematic"

COLORS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:purple", "fs": "tab:orange"}
SIZE_IN = (8.0, 5.0)
DPI = 100

LOGS = ["run.log", "post.log", "command.log"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE_SUFFIX = re.compile(r"_sample_(\d+)$")
AT_VDD = re.compile(r"(?:^|_)vdd_(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)(?=_|$)")


class PlotError(Exception):
    pass


# Run folders

def run_folders(spec, bench, corner):
    """Run folders of one bench at one corner, keyed by (conditions, sample).

    signoff names them CORNER, CORNER_sample_N, CORNER_vdd_1.08 or CORNER_vdd_1.08_sample_N.
    The conditions are the part between corner and sample ("" or "vdd_1.08"), and the
    sample is None for the run without mismatch.
    """
    folder = spec / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder")
    runs = {}
    for path in folder.iterdir():
        name = path.name
        if not path.is_dir() or not (name == corner or name.startswith(corner + "_")):
            continue
        sample = None
        match = SAMPLE_SUFFIX.search(name)
        if match:
            sample = int(match.group(1))
            name = name[:match.start()]
        runs[(name[len(corner):].lstrip("_"), sample)] = path
    return runs


def printed_figures(folder):
    """Every "name = value" line of a run's logs: deck, post script or command."""
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder")
    logs = [folder / name for name in LOGS]
    if not any(log.is_file() for log in logs):
        raise PlotError(f"{folder}: none of {', '.join(LOGS)}")
    printed = {}
    for log in logs:
        if log.is_file():
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    printed.setdefault(match.group(1), []).append(match.group(2))
    return printed


def figure(folder, name):
    printed = printed_figures(folder).get(name)
    if not printed:
        raise PlotError(f"{folder}: {name} is not printed in {' or '.join(LOGS)}")
    if len(printed) > 1:
        raise PlotError(f"{folder}: {name} is printed {len(printed)} times")
    try:
        value = float(printed[0])
    except ValueError:
        raise PlotError(f"{folder}: {name} = {printed[0]} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{folder}: {name} = {printed[0]}")
    return value


def sample_values(spec, bench, corner, name):
    """The figure of every mismatch sample at a corner, in sample order."""
    runs = {sample: path for (conditions, sample), path in run_folders(spec, bench, corner).items()
            if conditions == "" and sample is not None}
    if len(runs) < 2:
        raise PlotError(f"{spec / bench}: {len(runs)} mismatch samples at {corner}, need two or more")
    numbers = sorted(runs)
    if numbers != list(range(numbers[0], numbers[0] + len(numbers))):
        raise PlotError(f"{spec / bench}: samples at {corner} are not numbered without gaps")
    return np.array([figure(runs[number], name) for number in numbers])


# Report and values table

def read_report(folder):
    """The run's report.json, which a run writes last; its spec check must have run."""
    path = folder / "report.json"
    if not path.is_file():
        raise PlotError(f"{path}: no such file, so the run did not finish")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
    except (ValueError, KeyError, TypeError):
        raise PlotError(f"{path}: no spec check in the report") from None
    print(f"run {report.get('name')}: verdict {report.get('verdict')}, spec {spec.get('status')}")
    return report


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise PlotError(f"{path}: no rows with the columns row, where and value")
    # Rows that have no value here are other benches' business, so they are only skipped.
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except (TypeError, ValueError):
            row["value"] = None
    return rows


def check_listed(rows, where, value, what):
    """A figure read from the run folders must be one that the spec check judged."""
    listed = [row["value"] for row in rows if row["where"] == where and row["value"] is not None]
    if not any(math.isclose(number, value, rel_tol=1e-6, abs_tol=1e-9) for number in listed):
        raise PlotError(f"{what} = {value:.6g} is in no row of spec/values.csv at '{where}'")


def check_mean(rows, corner, values, what):
    check_listed(rows, f"{corner}, mean of {len(values)} samples", float(np.mean(values)), f"mean of {what} at {corner}")


# Plot files

def new_figure(plt, columns=1):
    figure_, axes = plt.subplots(1, columns, figsize=SIZE_IN, dpi=DPI, sharey=columns > 1)
    return figure_, axes


def save(plt, figure_, path):
    figure_.tight_layout()
    figure_.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure_)
    print(f"wrote {path} ({path.stat().st_size // 1024} KB)")


# Butterfly

def hold_run(spec, corner):
    """The run without mismatch at 1.08 V, or else its lowest-numbered sample."""
    runs = {}
    for (conditions, sample), path in run_folders(spec, "hold", corner).items():
        match = AT_VDD.search(conditions)
        if match and math.isclose(float(match.group(1)), HOLD_VDD, abs_tol=1e-6):
            runs[sample] = path
    if not runs:
        raise PlotError(f"{spec / 'hold'}: no run at {corner} and vdd = {HOLD_VDD}")
    if None in runs:
        return runs[None], None
    first = min(runs)
    return runs[first], first


def snm_square(q_a, qb_a, qb_b, q_b):
    """Lower-left corner and side of the smaller lobe's square, in volts.

    This repeats the grid of measure.butterfly to find where D/2 peaks, and
    returns None when a lobe is missing.
    """
    lobe_q0, lobe_q1 = measure.butterfly(q_a, qb_a, qb_b, q_b)
    if min(lobe_q0, lobe_q1) <= 0:
        return None
    t_a, d_a = measure.rotated(q_a, qb_a)
    t_b, d_b = measure.rotated(q_b, qb_b)
    low, high = max(t_a[0], t_b[0]), min(t_a[-1], t_b[-1])
    grid = np.union1d(t_a, t_b)
    grid = grid[(grid >= low) & (grid <= high)]
    d_lower = np.interp(grid, t_b, d_b)
    half = (np.interp(grid, t_a, d_a) - d_lower) / 2
    peak = int(np.argmax(half)) if lobe_q0 <= lobe_q1 else int(np.argmax(-half))
    side = abs(float(half[peak]))
    t, d = grid[peak], d_lower[peak]
    if half[peak] > 0:
        return (d + t) / 2, (d - t) / 2, side
    # Q = 1 lobe: the corner on curve A is the lower left one
    d_corner = d + 2 * half[peak]
    return (d_corner + t) / 2, (d_corner - t) / 2, side


def plot_butterfly(plt, spec, out):
    figure_, axes = new_figure(plt)
    samples = set()
    for corner in CORNERS:
        folder, sample = hold_run(spec, corner)
        samples.add(sample)
        curves = folder / "hold_vtc.txt"
        try:
            _, (q_a, qb_a, qb_b, q_b) = measure.vectors(measure.read_wrdata(curves), 4)
            snm = measure.snm_file(curves)[0] * 1e3
            square = snm_square(q_a, qb_a, qb_b, q_b)
        except measure.MeasureError as error:
            message = str(error)
            raise PlotError(message if message.startswith(str(curves)) else f"{curves}: {message}") from None
        printed = figure(folder, "snm_mv")
        if not math.isclose(printed, snm, abs_tol=0.01):
            raise PlotError(f"{folder}: snm_mv = {printed} printed, {snm:.3f} from hold_vtc.txt")

        color = COLORS[corner]
        axes.plot(q_a, qb_a, color=color, linewidth=1.2, label=f"{corner}, SNM {snm:.0f} mV")
        axes.plot(q_b, qb_b, color=color, linewidth=1.2)
        if square:
            q, qb, side = square
            axes.add_patch(plt.Rectangle((q, qb), side, side, fill=False, color=color, linestyle="--", linewidth=0.9))

    if samples == {None}:
        drawn = "without mismatch"
    elif len(samples) == 1:
        drawn = f"mismatch sample {samples.pop()}"
    else:
        drawn = "one sample per corner"
    axes.set_aspect("equal")
    axes.set_xlim(0, HOLD_VDD)
    axes.set_ylim(0, HOLD_VDD)
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(f"Hold butterfly at {HOLD_VDD:.2f} V, {drawn}, {BITCELL}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="center left", bbox_to_anchor=(1.02, 0.5), fontsize=9, title="dashed: SNM square", title_fontsize=8)
    save(plt, figure_, out / "butterfly.png")


# Histograms

def plot_distribution(plt, spec, rows, out, bench, name, what, unit, limit, filename, title):
    figure_, axes = new_figure(plt, len(SAMPLED_CORNERS))
    tallest = 0
    for axis, corner in zip(axes, SAMPLED_CORNERS):
        values = sample_values(spec, bench, corner, name)
        check_mean(rows, corner, values, f"{bench}.{name}")
        mean = float(np.mean(values))
        sigma = float(np.std(values, ddof=1))
        low = mean - SIGMAS * sigma

        counts, _, _ = axis.hist(values, bins=20, color="0.65", edgecolor="0.35", linewidth=0.5)
        tallest = max(tallest, int(counts.max()))
        axis.axvline(mean, color="black", linewidth=1.2, label=f"mean {mean:.1f} {unit}")
        axis.axvline(low, color="tab:blue", linestyle="--", linewidth=1.2, label=f"mean - {SIGMAS} sigma {low:.1f} {unit}")
        axis.axvline(limit, color="tab:red", linestyle=":", linewidth=1.5, label=f"limit {limit:g} {unit}")
        left = min(limit, low, float(values.min()))
        right = max(limit, float(values.max()))
        margin = 0.05 * (right - left)
        axis.set_xlim(left - margin, right + margin)
        axis.set_title(f"{corner}, {len(values)} samples", fontsize=10)
        axis.set_xlabel(f"{what} ({unit})")
        axis.legend(fontsize=8, loc="upper left")
        axis.grid(True, axis="y", linewidth=0.3)
        print(f"{filename}: {corner} {len(values)} samples, mean {mean:.2f}, sigma {sigma:.2f}, "
              f"mean - {SIGMAS} sigma {low:.2f} {unit}")
    axes[0].set_ylim(0, 1.35 * tallest)
    axes[0].set_ylabel("Samples")
    figure_.suptitle(title, fontsize=11)
    save(plt, figure_, out / filename)


# Read access

def model_figures(spec, rows, corner):
    """access_ns and read_access_ns of the model bench at a corner, or the reason they are missing.

    A run that signoff voided still leaves its log, so a corner counts only when its
    access_error_pct is the one that spec/values.csv lists there.
    """
    folder = spec / "model" / corner
    if not folder.is_dir():
        return None, f"no {folder}"
    try:
        printed = printed_figures(folder)
    except PlotError as error:
        return None, str(error)
    names = ["access_ns", "read_access_ns", "access_error_pct"]
    absent = [name for name in names if name not in printed]
    if absent:
        return None, f"{', '.join(absent)} not printed in {folder}"
    values = {name: figure(folder, name) for name in names}
    try:
        check_listed(rows, corner, values["access_error_pct"], f"model.access_error_pct at {corner}")
    except PlotError:
        return None, f"the run in {folder} is not in spec/values.csv"
    return values, None


def plot_read_access(plt, spec, rows, out):
    series = {}
    transistors = []
    for corner in CORNERS:
        value = figure(spec / "read" / corner, "access_ns")
        check_listed(rows, corner, value, f"read.access_ns at {corner}")
        transistors.append(value)
    series["read.access_ns"] = ("transistors, read bench", "o", "black", transistors)

    model = {}
    missing = []
    for corner in CORNERS:
        model[corner], reason = model_figures(spec, rows, corner)
        if reason:
            missing.append(f"at {corner}, {reason}")
    for name, label, marker, color in [("access_ns", "model", "s", "tab:blue"),
                                       ("read_access_ns", "transistors, model bench", "^", "tab:orange")]:
        series[f"model.{name}"] = (label, marker, color,
                                   [model[corner][name] if model[corner] else None for corner in CORNERS])

    figure_, axes = new_figure(plt)
    positions = np.arange(len(CORNERS))

    # The series sit side by side, since the two transistor series often agree exactly.
    for offset, (label, marker, color, values) in zip([-0.15, 0.0, 0.15], series.values()):
        shown = [(position + offset, value) for position, value in zip(positions, values) if value is not None]
        if shown:
            x, y = zip(*shown)
            axes.plot(x, y, linestyle="none", marker=marker, markersize=8, markerfacecolor="none",
                      markeredgewidth=1.5, color=color, label=label)
    axes.axhline(READ_ACCESS_MAX_NS, color="tab:red", linestyle=":", linewidth=1.5, label=f"limit {READ_ACCESS_MAX_NS:g} ns")
    axes.set_xticks(positions, CORNERS)
    axes.set_xlim(-0.5, len(CORNERS) - 0.5)
    axes.set_ylim(0, READ_ACCESS_MAX_NS * 1.1)
    axes.set_xlabel("Corner")
    axes.set_ylabel("Read access, CLK to DOUT (ns)")
    axes.set_title(f"Read access by corner, {EXTRACTED}", fontsize=11)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=9, loc="center left", bbox_to_anchor=(1.02, 0.5))
    save(plt, figure_, out / "read_access.png")
    model_series = "model.access_ns and model.read_access_ns"
    if not missing:
        print(f"read_access.png: read.access_ns, {model_series} at every corner")
    elif len(missing) == len(CORNERS):
        print(f"read_access.png: {model_series} missing, only read.access_ns drawn ({missing[0]})")
    else:
        print(f"read_access.png: {model_series} missing " + "; ".join(missing))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", type=Path, default=ROOT / "build" / "signoff" / "ashen_duet",
                        help="output folder of signoff run (default build/signoff/ashen_duet)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots", help="folder for the PNG files")
    args = parser.parse_args(argv)

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("plots.py: matplotlib is not installed (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1

    try:
        spec = args.folder / "spec"
        if not spec.is_dir():
            raise PlotError(f"{spec}: no such folder")
        read_report(args.folder)
        rows = read_values(args.folder)
        args.out.mkdir(parents=True, exist_ok=True)
        plt.rcParams.update({"font.size": 9})

        plot_butterfly(plt, spec, args.out)
        plot_distribution(plt, spec, rows, args.out, "wm", "write_margin_mv", "Write-1 margin", "mV",
                          WRITE_MARGIN_MIN_MV, "write_margin.png",
                          f"Write-1 margin under mismatch, {EXTRACTED}")
        plot_distribution(plt, spec, rows, args.out, "strobe", "margin_ps", "Strobe margin", "ps",
                          STROBE_MARGIN_MIN_PS, "strobe_margin.png",
                          f"Strobe margin over the DOUT master node under mismatch, {EXTRACTED}")
        plot_read_access(plt, spec, rows, args.out)
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
