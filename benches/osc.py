import argparse
import csv
import os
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
    levels = [float(level) for level in np.linspace(low, high, LEVELS)]
    middle = levels[LEVELS // 2]
    coarse = [low, middle, high]

    # every band at the window ends and middle
    table = {}
    points = [(band, level, None) for band in range(16) for level in coarse]
    for (band, level, _), result in zip(points, ring.sweep(workdir, points, wire=args.wire, name="table")):
        table.setdefault(band, {})[level] = result

    def curve(band):
        row = sorted(table[band])
        return row, [table[band][level][0] for level in row]

    # every level for the bands that may be nearest to 4 GHz
    def more(band):
        inner = [(band, level, None) for level in levels if level not in table[band]]
        for (_, level, _), result in zip(inner, ring.sweep(workdir, inner, wire=args.wire, name="curve")):
            table[band][level] = result
        return curve(band)

    curves = ring.refine({band: curve(band) for band in range(16)}, TARGET_GHZ, more)

    with open(os.path.join(workdir, f"tuning_{corner}.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "f_ghz", "power_mw"])
        for band in range(16):
            for level in sorted(table[band]):
                f_ghz, current = table[band][level]
                writer.writerow([band, f"{level:.4f}", f"{f_ghz:.5f}", f"{current * vdd * 1e3:.5f}"])

    # 4 GHz point
    point = ring.tune(workdir, TARGET_GHZ, wire=args.wire, curves=curves)

    freq = {band: curve(band)[1] for band in range(16)}
    spans = [100 * (max(row) - min(row)) / (max(row) + min(row)) for row in freq.values()]
    figures = {
        "fmin_ghz": min(freq[0]),
        "fmax_ghz": max(freq[15]),
        "overlap_pct": ring.overlap_pct(freq),
        "kvco_ghz_per_v": point["kvco_ghz_per_v"],
        "band_4ghz": point["band"],
        "vctrl_4ghz": point["vctrl"],
        "f_4ghz": point["f_ghz"],
        "ratio_15_0": table[15][middle][0] / table[0][middle][0],
        "span_min_pct": min(spans),
        "power_mw": point["power_mw"],
        "cpu_s": ring.cpu_seconds(),
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"osc: {name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
