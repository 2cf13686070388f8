import argparse
import csv
import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import loop

SCALES = (0.65, 0.8, 1.0, 1.18, 1.2)
FILTER = ("r1", "c1", "c2", "r3", "c3")
PARAMETERS = ("icp_a", "kvco_hz_per_v", "n", "fref_hz") + FILTER


def read_lock(path):
    """ref edges and phase errors (s) of a run, from the loop bench's lock.csv."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    edges, errors = [], []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"time_ns", "phase_error_ps"} - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
        for row in reader:
            try:
                edge, error = float(row["time_ns"]) * 1e-9, float(row["phase_error_ps"]) * 1e-12
            except (TypeError, ValueError):
                raise ValueError(f"{path}: garbled line {reader.line_num}") from None
            if not (math.isfinite(edge) and math.isfinite(error)):
                raise ValueError(f"{path}: value that is not finite on line {reader.line_num}")
            edges.append(edge)
            errors.append(error)
    if len(errors) < 2:
        raise ValueError(f"{path}: {len(errors)} cycles")
    return dict(ref_edges=np.array(edges), errors=np.array(errors))


def read_parameters(path):
    """The linear loop's parameters that the loop bench wrote beside lock.csv."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        try:
            found = json.load(handle)
        except json.JSONDecodeError:
            raise ValueError(f"{path}: garbled") from None
    if not isinstance(found, dict):
        raise ValueError(f"{path}: garbled")
    missing = set(PARAMETERS) - set(found)
    if missing:
        raise ValueError(f"{path}: no {', '.join(sorted(missing))}")
    # the bench's comparison is made at its own ratio and reference, so a file that differs is refused
    if found["n"] != 2 * loop.RATIO or abs(found["fref_hz"] * loop.REFERENCE - 1) > 1e-9:
        raise ValueError(f"{path}: N = {found['n']} and fref = {found['fref_hz']:g} Hz, not the bench's")
    return found


def gain_errors(folder, scales=SCALES):
    """step_error of the sampled loop with the pump current scaled, against one run's recorded errors:
    (scale, % of the step, cycle) for each scale."""
    lock = read_lock(os.path.join(folder, "lock.csv"))
    found = read_parameters(os.path.join(folder, "model.json"))
    rows = []
    for scale in scales:
        if not (math.isfinite(scale) and scale > 0):
            raise ValueError(f"scale {scale!r} is not a positive number")
        _, times, model_errors = loop.linear_response(lock, scale * found["icp_a"], found["kvco_hz_per_v"],
                                                      {name: found[name] for name in FILTER})
        pct, cycle = loop.step_error(times, lock["errors"], times, model_errors)
        rows.append((scale, pct, cycle))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="the loop bench's comparison with the pump current scaled")
    parser.add_argument("folders", nargs="+", help="run folders holding lock.csv and model.json")
    parser.add_argument("--scales", type=float, nargs="+", default=list(SCALES))
    args = parser.parse_args(argv)
    print(f"{'run':40s} {'scale':>6s} {'step_error_pct':>15s} {'cycle':>6s}")
    for folder in args.folders:
        for scale, pct, cycle in gain_errors(folder, args.scales):
            print(f"{folder:40s} {scale:6.2f} {pct:15.2f} {cycle:6d}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as error:
        print(f"gain_error: {error}", file=sys.stderr)
        sys.exit(1)
