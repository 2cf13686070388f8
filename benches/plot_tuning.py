import argparse
import csv
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_tuning(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no rows")
    curves = {}
    for row in rows:
        curves.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["f_ghz"])))
    return {band: sorted(points) for band, points in curves.items()}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("csv", help="tuning_<corner>.csv of an osc run")
    parser.add_argument("png", nargs="?", default=os.path.join("doc", "plots", "tuning_tt.png"))
    parser.add_argument("--title", default="Oscillator tuning at tt, bands 0 to 15")
    args = parser.parse_args(argv)

    curves = read_tuning(args.csv)
    figure, axes = plt.subplots(figsize=(5, 3.6))
    colours = plt.get_cmap("viridis")
    for band, points in sorted(curves.items()):
        vctrl, freq = zip(*points)
        axes.plot(vctrl, freq, color=colours(band / 15), linewidth=1, marker=".", markersize=3)
        axes.annotate(str(band), (vctrl[-1], freq[-1]), fontsize=6, xytext=(2, 0), textcoords="offset points")
    for edge in (3.0, 5.0):
        axes.axhline(edge, color="gray", linestyle="--", linewidth=0.6)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency at out (GHz)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()

    os.makedirs(os.path.dirname(args.png) or ".", exist_ok=True)
    figure.savefig(args.png, dpi=110)
    plt.close(figure)


if __name__ == "__main__":
    main()
