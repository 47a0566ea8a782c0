#!/usr/bin/env python3
"""Plot the load current of the sine bench from its wrdata file."""
import argparse
import os
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_load(path):
    """Time and load voltage from a wrdata file with a header line."""
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise SystemExit(f"plot_sine: {path}: too few points")
    return data[:, 0], data[:, 1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder")
    parser.add_argument("png")
    parser.add_argument("--rload", type=float, default=500.0)
    parser.add_argument("--label", default="tt corner, leaves extracted")
    args = parser.parse_args()
    times, volts = read_load(os.path.join(args.run_folder, "sine_load.txt"))
    start = times[-1] - 30e-6
    pairs = [(t, v) for t, v in zip(times, volts) if t >= start]
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.plot([(t - start) * 1e6 for t, _ in pairs], [v / args.rload * 1e6 for _, v in pairs])
    axes.set_xlabel("time (us)")
    axes.set_ylabel("load current (uA)")
    axes.set_title(f"KARDIX load current, 100 kHz, code 32 ({args.label})")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
