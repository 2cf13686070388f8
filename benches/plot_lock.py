import argparse
import csv
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_lock(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no cycles")
    columns = {name: [float(row[name]) for row in rows] for name in ("time_ns", "phase_error_ps", "vctrl_v")}
    return columns


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("csv", help="lock.csv of a loop run")
    parser.add_argument("png", nargs="?", default=os.path.join("doc", "plots", "lock_tt.png"))
    parser.add_argument("--title", default="Closed loop at tt, 4 GHz, 50 ps initial phase error")
    args = parser.parse_args(argv)

    lock = read_lock(args.csv)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    upper.plot(lock["time_ns"], lock["phase_error_ps"], marker=".", linewidth=1)
    upper.axhline(0, color="gray", linewidth=0.5)
    upper.set_ylabel("phase error (ps)")
    upper.set_title(args.title, fontsize=10)
    lower.plot(lock["time_ns"], [1e3 * value for value in lock["vctrl_v"]], linewidth=1)
    lower.set_ylabel("vctrl (mV)")
    lower.set_xlabel("time (ns)")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()

    os.makedirs(os.path.dirname(args.png) or ".", exist_ok=True)
    figure.savefig(args.png, dpi=90)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
