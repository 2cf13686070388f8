import argparse
import os
import sys
from fractions import Fraction

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import monitor_logic


def read_cases(path):
    # rate and phase of each case, in the order the testbench ran them
    cases = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 10:
                raise ValueError(f"{path}: garbled case line {line!r}")
            cases.append((float(fields[0]), float(fields[1])))
    if not cases:
        raise ValueError(f"{path}: no cases")
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(description="the monitor's histograms, first phase of each rate")
    parser.add_argument("folder", help="the row folder of a monitor bench run (logic/row)")
    parser.add_argument("png", nargs="?", default=os.path.join("doc", "plots", "monitor_histogram_tt.png"))
    parser.add_argument("--title", default="Monitor histograms at tt, 20 ps modulation, first phase of each rate")
    args = parser.parse_args(argv)

    cases = read_cases(os.path.join(args.folder, "cases.txt"))
    with open(os.path.join(args.folder, "run.log")) as handle:
        blocks = monitor_logic.parse_registers(handle.read(), len(cases))

    chosen = {}
    for (rate, phase), block in zip(cases, blocks):
        chosen.setdefault(rate, (phase, block))
    figure, axes = plt.subplots(1, len(chosen), figsize=(3 * len(chosen), 3), sharey=True)
    for axis, (rate, (phase, block)) in zip(np.atleast_1d(axes), sorted(chosen.items(), reverse=True)):
        fraction = Fraction(rate).limit_denominator(100)
        axis.bar(np.arange(len(block["histogram"])), block["histogram"], color="tab:blue")
        axis.set_title(f"rate {fraction.numerator}/{fraction.denominator}, code {block['cal_base']}", fontsize=9)
        axis.set_xlabel("bin (ones in the line)")
    np.atleast_1d(axes)[0].set_ylabel("count (full at 4095)")
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
