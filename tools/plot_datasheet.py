#!/usr/bin/env python3
"""Draw the datasheet's curves from the tt runs of `make datasheet`.

Reads the wrdata files and logs that the benches gmbw, zout, codes and startup leave in their
signoff sim folders and writes small PNG plots. Every curve is at the tt corner, with every
leaf but kx_rx extracted as in signoff/kardix.toml.
"""
import argparse
import os
import re
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt

LABEL = "tt, leaves extracted"
INPUT_PEAK_V = 0.08


class PlotError(Exception):
    pass


def run_folder(sims, bench):
    return os.path.join(sims, f"kardix.sim.{bench}", "spec", bench, "tt")


def read_columns(path, columns=2, least=10):
    """The first columns of a wrdata file without a header line."""
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from error
    if data.shape[0] < least or data.shape[1] < columns:
        raise PlotError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    return [data[:, k] for k in range(columns)]


def read_codes(path):
    """Amplitude of each trim code from the sweep lines of the codes bench."""
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    amplitudes = {}
    with open(path) as handle:
        for line in handle:
            if not line.startswith("sweep_amp_ua"):
                continue
            match = re.fullmatch(r"sweep_amp_ua (\d+) ([-+0-9.eE]+)", line.strip())
            if not match:
                raise PlotError(f"{path}: unparsed line {line.strip()!r}")
            amplitudes[int(match.group(1))] = float(match.group(2))
    if sorted(amplitudes) != list(range(64)):
        raise PlotError(f"{path}: {len(amplitudes)} of 64 codes")
    return [amplitudes[code] for code in range(64)]


def new_axes(title):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=90)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


def save(figure, folder, name):
    figure.tight_layout()
    path = os.path.join(folder, name)
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def plot_load_current(sims, folder):
    figure, axes = new_axes(f"Load current amplitude at 80 mV peak input ({LABEL})")
    for code in (0, 32, 63):
        freq, gm_ms = read_columns(os.path.join(run_folder(sims, "gmbw"), f"gmbw_c{code}.dat"))
        axes.semilogx(freq, gm_ms * 1e-3 * INPUT_PEAK_V * 1e6, label=f"code {code}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("load current (uA peak)")
    axes.legend(fontsize=8)
    save(figure, folder, "ds_load_current.png")


def plot_zout(sims, folder):
    figure, axes = new_axes(f"Output impedance, servo holding out at vcm ({LABEL})")
    names = {"quiet": "quiescence", "pos": "positive peak", "neg": "negative peak"}
    for state, name in names.items():
        freq, zmag = read_columns(os.path.join(run_folder(sims, "zout"), f"zout_{state}.dat"))
        axes.loglog(freq, zmag / 1e3, label=name)
    axes.axhline(50, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Z_out| (kohm)")
    axes.legend(fontsize=8)
    save(figure, folder, "ds_zout.png")


def plot_codes(sims, folder):
    amplitudes = read_codes(os.path.join(run_folder(sims, "codes"), "run.log"))
    figure, axes = new_axes(f"Load current amplitude at 100 kHz against trim code ({LABEL})")
    axes.plot(range(64), amplitudes, marker=".", linewidth=0.8)
    axes.axhline(500, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("load current (uA peak)")
    save(figure, folder, "ds_trim_code.png")


def plot_startup(sims, folder):
    times, out = read_columns(os.path.join(run_folder(sims, "startup"), "startup_out.dat"))
    figure, axes = new_axes(f"out from the supply ramp, load returned to vss ({LABEL})")
    axes.plot(times * 1e3, out)
    axes.axhline(1.6, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("out (V)")
    save(figure, folder, "ds_startup.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sims", help="folder holding the kardix.sim.BENCH folders")
    parser.add_argument("images", help="folder for the PNG files")
    args = parser.parse_args()
    os.makedirs(args.images, exist_ok=True)
    try:
        plot_load_current(args.sims, args.images)
        plot_zout(args.sims, args.images)
        plot_codes(args.sims, args.images)
        plot_startup(args.sims, args.images)
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
