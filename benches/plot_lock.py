import argparse
import csv
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLUMNS = ("time_ns", "phase_error_ps", "vctrl_v")


def read_lock(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no cycles")
    names = COLUMNS + (("model_error_ps",) if "model_error_ps" in rows[0] else ())
    try:
        return {name: [float(row[name]) for row in rows] for name in names}
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{path}: missing or garbled column") from None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("csv", help="lock.csv of a loop run")
    parser.add_argument("png", nargs="?", default=os.path.join("doc", "plots", "lock_tt.png"))
    parser.add_argument("--title", default="Closed loop at tt, every block on transistors, 30 ps initial error")
    parser.add_argument("--label", default="transistors", help="legend entry of the run")
    args = parser.parse_args(argv)

    lock = read_lock(args.csv)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    upper.plot(lock["time_ns"], lock["phase_error_ps"], marker=".", linewidth=1, label=args.label)
    if "model_error_ps" in lock:
        upper.plot(lock["time_ns"], lock["model_error_ps"], linewidth=1, linestyle="--", label="sampled linear model")
        upper.legend(fontsize=8)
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
