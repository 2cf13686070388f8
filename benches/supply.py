import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import ring
import waves

TARGET_GHZ = 4.0
RIPPLE_V = 0.01
RIPPLE_HZ = 100e6
SETTLE = 20e-9
CYCLES = 3
STATIC_DELTA = 0.01


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wire", type=float, default=1.0)
    args = parser.parse_args()

    workdir = os.environ["SIGNOFF_DIR"]
    vdd = ring.corner_vdd()

    # lock point, then vctrl is held through the filter's r3 and c3
    point = ring.tune(workdir, TARGET_GHZ, wire=args.wire)
    band, vctrl = point["band"], point["vctrl"]

    # static supply sensitivity
    static = ring.sweep(workdir, [(band, vctrl, vdd - STATIC_DELTA), (band, vctrl, vdd + STATIC_DELTA)],
                        wire=args.wire, name="static")
    kvdd_static = (static[1][0] - static[0][0]) / (2 * STATIC_DELTA)

    # supply sinusoid
    stop = SETTLE + CYCLES / RIPPLE_HZ
    path = ring.simulate(workdir, [(band, vctrl, None)], wire=args.wire, stop=stop,
                         supply=(RIPPLE_V, RIPPLE_HZ), vctrl_filter=True, name="ripple")[0]
    data = waves.read_wrdata(path)
    time = data["time"]
    late = time >= SETTLE
    edges = waves.crossings(time[late], data["v(out)"][late], vdd / 2, "rise")
    if len(edges) < 0.5 * TARGET_GHZ * 1e9 * (stop - SETTLE):
        raise SystemExit(f"supply: {len(edges)} edges, the ring did not run at the tuned frequency")
    tie = waves.tie(edges)
    periods = waves.periods(edges)
    deviation, mean = ring.tone(0.5 * (edges[1:] + edges[:-1]), 1 / periods, RIPPLE_HZ)

    figures = {
        "tie_pp_ps": waves.peak_to_peak(tie) * 1e12,
        "kvdd_ghz_per_v": deviation / RIPPLE_V / 1e9,
        "kvdd_static_ghz_per_v": kvdd_static,
        "f_ghz": mean / 1e9,
        "band": band,
        "vctrl": vctrl,
        "kvco_ghz_per_v": point["kvco_ghz_per_v"],
        "cpu_s": ring.cpu_seconds(),
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"supply: {name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
