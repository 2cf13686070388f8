import argparse
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import noise

# sources under this share of the total variance are drawn together as one line
MINOR_SHARE = 0.01


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("csv", help="noise_spectra.csv of a noise budget run")
    parser.add_argument("png", nargs="?", default=os.path.join("doc", "plots", "phase_noise_tt.png"))
    parser.add_argument("--title", default="Estimated output phase noise at 4 GHz, tt")
    args = parser.parse_args(argv)

    offsets, sources = noise.read_spectra(args.csv)
    total = sources.pop("total")
    jitter = {name: noise.jitter_s(offsets, s_phi) for name, s_phi in sources.items()}
    variance = sum(value ** 2 for value in jitter.values())
    major = sorted((name for name in sources if jitter[name] ** 2 >= MINOR_SHARE * variance),
                   key=lambda name: -jitter[name])
    minor = [name for name in sources if name not in major]

    figure, axes = plt.subplots(figsize=(5.6, 3.8))
    colours = plt.get_cmap("tab10")
    for k, name in enumerate(major):
        axes.semilogx(offsets, 10 * np.log10(sources[name] / 2), color=colours(k % 10), linewidth=1,
                      label=f"{name} {jitter[name] * 1e12:.2f} ps")
    if minor:
        rest = sum(sources[name] for name in minor)
        axes.semilogx(offsets, 10 * np.log10(rest / 2), color="gray", linewidth=0.8, linestyle=":",
                      label=f"{len(minor)} others {noise.jitter_s(offsets, rest) * 1e12:.2f} ps")
    axes.semilogx(offsets, 10 * np.log10(total / 2), color="black", linewidth=1.6,
                  label=f"total {math.sqrt(variance) * 1e12:.2f} ps rms")
    axes.set_xlabel("offset from 4 GHz (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="lower left", ncol=2)
    figure.text(0.01, 0.01, "estimate from simulated sensitivities and device noise; made by benches/plot_noise.py",
                fontsize=5, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    os.makedirs(os.path.dirname(args.png) or ".", exist_ok=True)
    figure.savefig(args.png, dpi=110, metadata={"Software": "benches/plot_noise.py"})
    plt.close(figure)


if __name__ == "__main__":
    main()
