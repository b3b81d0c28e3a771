#!/usr/bin/env python3
"""Butterfly static noise margin and edge timing from ngspice wrdata files."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

# D/2 below this is taken as simulator noise when the lobes are counted. Leakage at
# 105 C leaves slivers of about 0.05 mV where the curves meet near the rails.
LOBE_FLOOR = 1e-3


class MeasureError(Exception):
    pass


# Reading

def read_wrdata(path):
    """Rows of numbers from an ngspice wrdata file.

    An optional first line of vector names (set wr_vecnames) is skipped. Every other line
    must hold the same number of finite numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    try:
        [float(token) for token in lines[0]]
    except ValueError:
        lines = lines[1:]
    if not lines:
        raise MeasureError(f"{path}: names but no data")

    width = len(lines[0])
    rows = []
    for number, tokens in enumerate(lines, start=1):
        if len(tokens) != width:
            raise MeasureError(f"{path}: data line {number} has {len(tokens)} columns, expected {width}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise MeasureError(f"{path}: data line {number} is not numeric: {' '.join(tokens)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    return data


def vectors(data, count):
    """The value columns of a wrdata table of count vectors, with its scale.

    ngspice writes a scale column before every vector (scale v1 scale v2 ...), or one scale
    column in front of all of them with wr_singlescale set. Both layouts are accepted.
    """
    columns = data.shape[1]
    if columns == 2 * count:
        values = [data[:, 2 * k + 1] for k in range(count)]
    elif columns == count + 1:
        values = [data[:, k + 1] for k in range(count)]
    else:
        raise MeasureError(f"{columns} columns, expected {2 * count} or {count + 1} for {count} vectors")
    return data[:, 0], values


# Edges

def crossing(time, wave, level, edge="either", n=1, after=None):
    """Time of the n-th crossing of level in the given direction, linearly interpolated.

    edge is "rise", "fall" or "either". Only crossings later than after count.
    """
    if edge not in ("rise", "fall", "either"):
        raise ValueError(f"edge must be rise, fall or either, not {edge}")
    if n < 1:
        raise ValueError("n counts from 1")
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float) - level
    below = wave[:-1] < 0
    above = wave[:-1] > 0
    rising = below & (wave[1:] >= 0)
    falling = above & (wave[1:] <= 0)
    if edge == "rise":
        hits = rising
    elif edge == "fall":
        hits = falling
    else:
        hits = rising | falling

    found = 0
    for k in np.nonzero(hits)[0]:
        t = time[k] + (0 - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])
        if after is not None and t <= after:
            continue
        found += 1
        if found == n:
            return float(t)
    raise MeasureError(f"{edge} crossing {n} of {level:g} not found")


def delay(time, trigger, target, level, trigger_edge, target_edge, n=1, target_level=None, after=None):
    """From the n-th trigger edge to the first target edge after it."""
    start = crossing(time, trigger, level, trigger_edge, n=n, after=after)
    goal = level if target_level is None else target_level
    end = crossing(time, target, goal, target_edge, after=start)
    return end - start


# Static noise margin

def rotated(x, y):
    """Points of a curve in the plane (q, qb) as t = q - qb and d = q + qb, sorted by t.

    A transfer curve with slope below 1 gives one d for each t.
    """
    t = np.asarray(x, dtype=float) - np.asarray(y, dtype=float)
    d = np.asarray(x, dtype=float) + np.asarray(y, dtype=float)
    order = np.argsort(t, kind="stable")
    t, d = t[order], d[order]
    keep = np.concatenate(([True], np.diff(t) > 0))
    return t[keep], d[keep]


def check_curve(swept, response, supply, name):
    if swept[0] > swept[-1]:
        swept, response = swept[::-1], response[::-1]
    if swept[0] > 0.02 * supply or swept[-1] < 0.98 * supply:
        raise MeasureError(
            f"{name}: swept from {swept[0]:.4g} to {swept[-1]:.4g} V, not across the {supply:.4g} V supply"
        )
    if response[0] - response[-1] < 0.2 * supply:
        raise MeasureError(f"{name}: does not invert ({response[0]:.4g} V to {response[-1]:.4g} V)")


def butterfly(q_a, qb_a, qb_b, q_b):
    """Signed SNM of the two lobes, in volts.

    Curve A is qb = f1(q) from the sweep of q, curve B is q = f2(qb) from the sweep of qb.
    In t = q - qb, the side of the largest square between the curves whose lower-left corner
    lies on B and upper-right corner on A is D/2 = (dA - dB)/2. The lobe of the state
    Q = 0 (upper left) has D > 0, that of Q = 1 (lower right) has D < 0. A lobe that is
    missing gets the negative of the narrowest diagonal gap where it should be, so a
    monostable cell reads below zero and the figure moves smoothly through zero.
    Returns (lobe_q0, lobe_q1).
    """
    curves = [np.asarray(c, dtype=float) for c in (q_a, qb_a, qb_b, q_b)]
    if len({len(c) for c in curves}) != 1 or len(curves[0]) < 3:
        raise MeasureError("the curves need equal lengths of three points or more")
    q_a, qb_a, qb_b, q_b = curves
    supply = max(float(np.max(c)) for c in curves)
    if supply < 0.2:
        raise MeasureError(f"largest value {supply:.4g} V is not a supply")
    check_curve(q_a, qb_a, supply, "curve qb(q)")
    check_curve(qb_b, q_b, supply, "curve q(qb)")

    t_a, d_a = rotated(q_a, qb_a)
    t_b, d_b = rotated(q_b, qb_b)
    low, high = max(t_a[0], t_b[0]), min(t_a[-1], t_b[-1])
    if high <= low:
        raise MeasureError("the curves do not overlap")
    grid = np.union1d(t_a, t_b)
    grid = grid[(grid >= low) & (grid <= high)]
    half = (np.interp(grid, t_a, d_a) - np.interp(grid, t_b, d_b)) / 2

    lobes = significant_lobes(half)
    if lobes == [1, -1]:
        return float(np.max(half)), float(np.max(-half))
    if lobes == [1]:
        peak = int(np.argmax(half))
        return float(half[peak]), float(np.max(-half[peak:]))
    if lobes == [-1]:
        peak = int(np.argmax(-half))
        return float(np.max(half[:peak + 1])), float(-half[peak])
    if not lobes:
        raise MeasureError("not a butterfly: no lobe between the curves")
    raise MeasureError(f"not a butterfly: lobes {lobes} along the diagonal, expected [1, -1]")


def significant_lobes(half):
    """Signs of the runs of D/2 that rise above the noise floor, adjacent equal signs merged."""
    signs = []
    start = 0
    for k in range(1, len(half) + 1):
        if k == len(half) or np.sign(half[k]) != np.sign(half[start]):
            run = half[start:k]
            if np.max(np.abs(run)) >= LOBE_FLOOR:
                sign = int(np.sign(run[np.argmax(np.abs(run))]))
                if not signs or signs[-1] != sign:
                    signs.append(sign)
            start = k
    return signs


def snm_file(path):
    """Hold SNM from a wrdata file of four vectors, in this order:

        1. q of the sweep of q          2. qb of the sweep of q
        3. qb of the sweep of qb        4. q of the sweep of qb

    each behind its own scale column (ngspice's default) or all behind one (wr_singlescale).
    Both sweeps must have the same number of points. Returns (snm, lobe_q0, lobe_q1) in volts.
    """
    data = read_wrdata(path)
    try:
        _, (q_a, qb_a, qb_b, q_b) = vectors(data, 4)
        lobe_q0, lobe_q1 = butterfly(q_a, qb_a, qb_b, q_b)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return min(lobe_q0, lobe_q1), lobe_q0, lobe_q1


# Command line

def run_folder_path(name):
    """A relative path is taken in the signoff run folder when there is one."""
    path = Path(name)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not path.is_absolute():
        return Path(folder) / path
    return path


def command_snm(args):
    snm, lobe_q0, lobe_q1 = snm_file(run_folder_path(args.file))
    if lobe_q0 <= 0 or lobe_q1 <= 0:
        print(f"measure.py: monostable cell, lobes {lobe_q0 * 1e3:.2f} and {lobe_q1 * 1e3:.2f} mV", file=sys.stderr)
    if args.lobes:
        print(f"snm_q0_mv = {lobe_q0 * 1e3:.3f}")
        print(f"snm_q1_mv = {lobe_q1 * 1e3:.3f}")
    print(f"{args.name} = {snm * 1e3:.3f}")


def command_delay(args):
    time, values = vectors(read_wrdata(run_folder_path(args.file)), 2)
    seconds = delay(time, values[0], values[1], args.level, args.trigger_edge, args.target_edge, n=args.n)
    print(f"{args.name} = {seconds * 1e9:.4f}")


def command_cross(args):
    time, values = vectors(read_wrdata(run_folder_path(args.file)), 1)
    seconds = crossing(time, values[0], args.level, args.edge, n=args.n)
    print(f"{args.name} = {seconds * 1e9:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    snm = commands.add_parser("snm", help="butterfly SNM of a wrdata file, in mV")
    snm.add_argument("file")
    snm.add_argument("--name", default="snm_mv", help="figure name to print")
    snm.add_argument("--lobes", action="store_true", help="print both lobes too")
    snm.set_defaults(handler=command_snm)

    cross = commands.add_parser("cross", help="time of a crossing of one vector, in ns")
    cross.add_argument("file")
    cross.add_argument("--level", type=float, required=True)
    cross.add_argument("--edge", choices=["rise", "fall", "either"], default="either")
    cross.add_argument("--n", type=int, default=1)
    cross.add_argument("--name", default="cross_ns")
    cross.set_defaults(handler=command_cross)

    edges = commands.add_parser("delay", help="delay from an edge of the first vector to the second's, in ns")
    edges.add_argument("file")
    edges.add_argument("--level", type=float, required=True)
    edges.add_argument("--trigger-edge", choices=["rise", "fall", "either"], default="either")
    edges.add_argument("--target-edge", choices=["rise", "fall", "either"], default="either")
    edges.add_argument("--n", type=int, default=1)
    edges.add_argument("--name", default="delay_ns")
    edges.set_defaults(handler=command_delay)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
