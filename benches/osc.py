import argparse
import contextlib
import csv
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import ring

TARGET_GHZ = 4.0
LEVELS = 7

# fixed-band drift: the band that holds 4 GHz at the corner, across temperature and 0.7 V +-5 %
COLD_C = 0.0
HOT_C = 100.0
SUPPLY_LOW = 0.665
SUPPLY_HIGH = 0.735
# 0.02 % of 4 GHz is about 0.15 mV of vctrl
DRIFT_TOLERANCE = 2e-4
# wider than the window, so that a point outside it is found and shown rather than clamped
DRIFT_MARGIN = 0.1

_TEMP_CARD = re.compile(r"^\.temp\s+\S+\s*$", re.I | re.M)


def header_at(text, temp):
    """The corner's header with its one .temp card set to temp."""
    cards = _TEMP_CARD.findall(text)
    if len(cards) != 1:
        raise ValueError(f"header has {len(cards)} .temp cards, expected one")
    return _TEMP_CARD.sub(f".temp {temp:g}", text)


@contextlib.contextmanager
def temperature(workdir, temp):
    source = os.environ["SIGNOFF_HEADER"]
    with open(source) as handle:
        text = header_at(handle.read(), temp)
    path = os.path.join(workdir, f"header_{temp:g}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    os.environ["SIGNOFF_HEADER"] = path
    try:
        yield
    finally:
        os.environ["SIGNOFF_HEADER"] = source


def hold_band(workdir, band, start, temp, vdd, kvco, wire=1.0):
    """vctrl for 4 GHz in one band at temp and vdd, by secant steps from start; kvco (GHz/V) aims the second."""
    low, high = DRIFT_MARGIN, vdd - DRIFT_MARGIN
    with temperature(workdir, temp):
        found = {}

        def run(vctrl):
            if vctrl not in found:
                found[vctrl] = ring.sweep(workdir, [(band, vctrl, vdd)], wire=wire, name="drift")[0][0]
            return found[vctrl]

        first = run(start)
        if abs(first - TARGET_GHZ) <= DRIFT_TOLERANCE * TARGET_GHZ:
            return start
        second = min(max(start + (TARGET_GHZ - first) / kvco, low), high)
        vctrl, _ = ring.secant(run, TARGET_GHZ, start, second, low, high, tolerance=DRIFT_TOLERANCE)
    return vctrl


def drift_figures(hold, point_vctrl, corner_temp, corner_vdd):
    """Figures of the fixed-band run; hold(temp, vdd) gives vctrl for 4 GHz there, and is run once a point.

    slow is cold at the low supply and fast hot at the high supply, the two ends of vctrl."""
    found = {(corner_temp, corner_vdd): point_vctrl}

    def at(temp, vdd):
        key = next((known for known in found if math.isclose(known[0], temp) and math.isclose(known[1], vdd)), None)
        if key is None:
            key = (temp, vdd)
            found[key] = hold(temp, vdd)
        return found[key]

    cold = at(COLD_C, corner_vdd)
    hot = at(HOT_C, corner_vdd)
    low = at(corner_temp, SUPPLY_LOW)
    high = at(corner_temp, SUPPLY_HIGH)
    slow = at(COLD_C, SUPPLY_LOW)
    fast = at(HOT_C, SUPPLY_HIGH)
    slow_low, slow_high = ring.window(SUPPLY_LOW)
    fast_low, fast_high = ring.window(SUPPLY_HIGH)
    margin = min(slow - slow_low, slow_high - slow, fast - fast_low, fast_high - fast)
    return {
        "vctrl_cold_v": cold,
        "vctrl_hot_v": hot,
        "vctrl_drift_mv": (hot - cold) * 1e3,
        "vctrl_supply_low_mv": (low - point_vctrl) * 1e3,
        "vctrl_supply_high_mv": (high - point_vctrl) * 1e3,
        "vctrl_slow_v": slow,
        "vctrl_fast_v": fast,
        "drift_margin_mv": margin * 1e3,
    }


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

    # fixed band over temperature and supply
    def hold(temp, supply):
        return hold_band(workdir, point["band"], point["vctrl"], temp, supply, point["kvco_ghz_per_v"], args.wire)

    drift = drift_figures(hold, point["vctrl"], float(os.environ["SIGNOFF_TEMP"]), vdd)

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
        **drift,
        "cpu_s": ring.cpu_seconds(),
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"osc: {name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
