import argparse
import copy
import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import monitor_logic
import monitor_transfer


def load_mismatch(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        try:
            record = json.load(handle)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: {error}") from None
    nominal = record.get("nominal") if isinstance(record, dict) else None
    seeds = record.get("seeds") if isinstance(record, dict) else None
    if not isinstance(nominal, dict) or not isinstance(seeds, dict) or not seeds:
        raise ValueError(f"{path}: no nominal row or no seeds")
    for name, row in [("nominal", nominal)] + sorted(seeds.items()):
        points, units = row.get("vernier_points_s"), row.get("unit_delays_s")
        if not isinstance(points, list) or len(points) != monitor_transfer.WIDTH:
            raise ValueError(f"{path}: {name} has not {monitor_transfer.WIDTH} vernier points")
        if not isinstance(units, list) or len(units) != monitor_transfer.CODES:
            raise ValueError(f"{path}: {name} has not {monitor_transfer.CODES} unit delays")
        for value in points + units:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{path}: {name} holds {value!r}")
    return record


def points_step(points):
    cells = np.arange(len(points))
    return float(np.polyfit(cells, np.asarray(points, dtype=float), 1)[0])


def with_mismatch(transfer, nominal, seed, scale):
    # the seed's deviations from the nominal copy, scaled from the corner of the mismatch run to this one
    shifted = copy.deepcopy(transfer)
    cells = np.asarray(seed["vernier_points_s"]) - np.asarray(nominal["vernier_points_s"])
    for row in shifted["thresholds_s"]:
        row[:] = [float(value + scale * change) for value, change in zip(row, cells)]
    units = np.asarray(seed["unit_delays_s"]) - np.asarray(nominal["unit_delays_s"])
    # code k takes the start edge through units 0 to k - 1
    lines = np.concatenate([[0.0], np.cumsum(units)[:-1]])
    shifted["coarse_delay_s"] = [float(value + scale * change)
                                 for value, change in zip(shifted["coarse_delay_s"], lines)]
    return monitor_transfer.check(shifted)


def shares(result, true_step_ps, amplitude_ps):
    # the reading scales with the step, so the calibration's share is the reading less its value at the true step
    at_true_step = result.reading_ps * true_step_ps / result.step_ps
    return {"quantisation_ps": at_true_step - amplitude_ps, "calibration_ps": result.reading_ps - at_true_step}


def without_offset(transfer):
    # the thresholds moved so that their straight line passes through 0 at cell 0, where the step calibration
    # takes it to be; the offset is that line's value at cell 0, in steps
    thresholds = np.mean(np.array(transfer["thresholds_s"], dtype=float), axis=0)
    step, offset = np.polyfit(np.arange(monitor_transfer.WIDTH), thresholds, 1)
    shifted = copy.deepcopy(transfer)
    for row in shifted["thresholds_s"]:
        row[:] = [float(value - offset) for value in row]
    return monitor_transfer.check(shifted), float(offset / step)


def worst_signed(values):
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def budget(transfer, record, workdir, rates=monitor_logic.RATES):
    true_step = monitor_logic.threshold_step_ps(transfer)
    scale = true_step / (points_step(record["nominal"]["vernier_points_s"]) * 1e12)
    amplitude_ps = monitor_logic.AMPLITUDE_S * 1e12

    nominal = monitor_logic.sweep(transfer, rates=rates, amplitudes=(), workdir=os.path.join(workdir, "nominal"))
    split = [shares(result, true_step, amplitude_ps) for result in nominal["readings"]]
    figures = {
        "error_ps": nominal["error_ps"],
        "quantisation_ps": worst_signed(entry["quantisation_ps"] for entry in split),
        "calibration_ps": worst_signed(entry["calibration_ps"] for entry in split),
        "step_error_pct": nominal["step_error_pct"],
        "scale": scale,
    }

    # the same line with the vernier's zero moved to cell 0, the share of the step error that the offset makes
    centred, offset_steps = without_offset(transfer)
    summary = monitor_logic.sweep(centred, rates=rates, amplitudes=(), workdir=os.path.join(workdir, "centred"))
    figures["offset_steps"] = offset_steps
    figures["centred_error_ps"] = summary["error_ps"]
    figures["centred_step_error_pct"] = summary["step_error_pct"]

    errors = {}
    for name, seed in sorted(record["seeds"].items()):
        shifted = with_mismatch(transfer, record["nominal"], seed, scale)
        summary = monitor_logic.sweep(shifted, rates=rates, amplitudes=(), workdir=os.path.join(workdir, name))
        errors[name] = summary["error_ps"]
        figures[f"seed{name}_error_ps"] = summary["error_ps"]
        figures[f"seed{name}_step_error_pct"] = summary["step_error_pct"]
    worst = max(errors, key=lambda name: (abs(errors[name]), name))
    figures["mismatch_worst_seed"] = int(worst)
    figures["mismatch_error_ps"] = errors[worst]
    figures["mismatch_shift_ps"] = worst_signed(value - nominal["error_ps"] for value in errors.values())
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="the monitor's error budget on a measured transfer")
    parser.add_argument("--transfer", required=True, help="transfer.json of the monitor bench at one corner")
    parser.add_argument("--mismatch", required=True, help="monitor_mismatch.json of the mismatch bench")
    parser.add_argument("--workdir", required=True)
    args = parser.parse_args(argv)
    try:
        transfer = monitor_transfer.load(args.transfer)
        record = load_mismatch(args.mismatch)
        figures = budget(transfer, record, args.workdir)
    except (monitor_logic.MonitorLogicError, ValueError, OSError) as error:
        print(f"monitor budget failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
