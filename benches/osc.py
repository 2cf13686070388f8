import argparse
import csv
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import ring

TARGET_GHZ = 4.0
LEVELS = 7


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wire", type=float, default=1.0)
    args = parser.parse_args()

    workdir = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "run")
    vdd = ring.corner_vdd()
    low, high = ring.window(vdd)
    levels = np.linspace(low, high, LEVELS)

    # band table
    points = [(band, float(level), None) for band in range(16) for level in levels]
    results = ring.sweep(workdir, points, wire=args.wire, name="table")
    freq = np.array([f for f, _ in results]).reshape(16, LEVELS)
    power = np.array([current * vdd * 1e3 for _, current in results]).reshape(16, LEVELS)

    with open(os.path.join(workdir, f"tuning_{corner}.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "f_ghz", "power_mw"])
        for band in range(16):
            for k, level in enumerate(levels):
                writer.writerow([band, f"{level:.4f}", f"{freq[band, k]:.5f}", f"{power[band, k]:.5f}"])

    # 4 GHz point
    curves = {band: (levels, freq[band]) for band in range(16)}
    point = ring.tune(workdir, TARGET_GHZ, wire=args.wire, curves=curves)

    middle = LEVELS // 2
    spans = [100 * (row.max() - row.min()) / (row.max() + row.min()) for row in freq]
    figures = {
        "fmin_ghz": freq[0].min(),
        "fmax_ghz": freq[15].max(),
        "overlap_pct": ring.overlap_pct({band: freq[band] for band in range(16)}),
        "kvco_ghz_per_v": point["kvco_ghz_per_v"],
        "band_4ghz": point["band"],
        "vctrl_4ghz": point["vctrl"],
        "f_4ghz": point["f_ghz"],
        "ratio_15_0": freq[15, middle] / freq[0, middle],
        "span_min_pct": min(spans),
        "power_mw": point["power_mw"],
        "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"osc: {name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
