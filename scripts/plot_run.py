#!/usr/bin/env python3
"""Plot the last cycles of a modulator run: y1, y2 and the summing nodes."""

import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

NAMES = ["y1 (O1)", "y2 (O2)", "S1", "X1", "S2", "X2"]


def main(source, target, window=12e-6):
    data = np.loadtxt(source, ndmin=2)
    if data.shape[1] != 2 * len(NAMES):
        print(f"plot_run: {source} has {data.shape[1]} columns, {2 * len(NAMES)} expected", file=sys.stderr)
        return 1
    time = data[:, 0]
    keep = time >= time[-1] - window
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100)
    for index, name in enumerate(NAMES):
        axis = top if index < 2 else bottom
        axis.plot(1e6 * time[keep], data[keep, 2 * index + 1], label=name, linewidth=0.8)
    top.set_ylabel("V")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    top.legend(loc="upper right", fontsize=7, ncol=2)
    bottom.legend(loc="upper right", fontsize=7, ncol=4)
    top.grid(alpha=0.3)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_run.py WAVES.txt OUT.png", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
