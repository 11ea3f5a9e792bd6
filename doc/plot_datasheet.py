#!/usr/bin/env python3
"""Draws the datasheet's curves from signoff run folders.

Usage: python3 doc/plot_datasheet.py SPEC_FOLDER SPEC_LABEL CURVES_FOLDER CURVES_LABEL

SPEC_FOLDER is the spec folder of a `signoff run` of signoff/dansvf.toml (range, qrange and p1db
at each corner), CURVES_FOLDER the spec folder of `make curves` (response and noise density at
150, 300 and 450 MHz). Each label names its run in the titles of the plots it made.
"""
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter, ScalarFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TARGETS_MHZ = (150, 300, 450)
SIZE = (5.0, 3.2)
DPI = 80


# LOG PARSING

def printed_vector(log, name):
    """Values of a vector that ngspice's print wrote to a log, over every page."""
    values = {}
    lines = log.splitlines()
    for number, line in enumerate(lines):
        if line.split() == ["Index", name]:
            for row in lines[number + 2:]:
                fields = row.split()
                if len(fields) != 2 or not fields[0].isdigit():
                    break
                values[int(fields[0])] = float(fields[1])
    if not values:
        raise ValueError(f"no printed vector {name}")
    if sorted(values) != list(range(len(values))):
        raise ValueError(f"vector {name} has gaps")
    return np.array([values[index] for index in range(len(values))])


def peak_frequencies(log):
    """Frequencies of every 'm_pk ... at= F' line of a range log, in order."""
    found = [float(value) for value in re.findall(r"^m_pk\s*=\s*\S+\s+at=\s*(\S+)", log, re.M)]
    if len(found) != 64:
        raise ValueError(f"range log holds {len(found)} peaks, 64 expected")
    return np.array(found).reshape(32, 2)


def p1db_amplitudes():
    text = (ROOT / "benches" / "lib" / "p1db.ctl").read_text()
    found = {int(index): float(value) for index, value in re.findall(r"let amps\[(\d+)\] = (\S+)", text)}
    return np.array([found[index] for index in sorted(found)])


def compression_curve(log):
    """Amplitudes (V peak) and gains (dB) that the p1db bench ran; it leaves untried gains at 0."""
    gains = printed_vector(log, "gains")
    amps = p1db_amplitudes()
    if len(gains) != len(amps):
        raise ValueError("p1db log and p1db.ctl disagree on the number of amplitudes")
    tried = len(gains)
    while tried > 1 and gains[tried - 1] == 0.0:
        tried -= 1
    return amps[:tried], gains[:tried]


def read_columns(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < columns:
        raise ValueError(f"{path}: {data.shape[1]} columns, {columns} expected")
    return data


def run_log(folder, bench, corner):
    path = Path(folder) / bench / corner / "run.log"
    if not path.is_file():
        raise FileNotFoundError(path)
    return path.read_text(errors="replace")


# PLOTS

def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel(xlabel, fontsize=8)
    axes.set_ylabel(ylabel, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, alpha=0.3)
    return fig, axes


def plain_log(axis, ticks):
    axis.set_major_formatter(ScalarFormatter())
    axis.set_minor_formatter(NullFormatter())
    axis.set_ticks(ticks)


def save(fig, name):
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / name)
    plt.close(fig)


def main(spec, label, curves, curves_label):
    fig, axes = figure(f"Centre frequency against bank code ({label})", "bank code", "f0 (MHz)")
    for corner in CORNERS:
        peaks = peak_frequencies(run_log(spec, "range", corner)) / 1e6
        line, = axes.plot(range(32), peaks[:, 0], label=f"{corner}, vtap 0")
        axes.plot(range(32), peaks[:, 1], "--", color=line.get_color(), label=f"{corner}, vtap 31")
    axes.axhspan(150, 450, color="0.9", zorder=0)
    axes.set_yscale("log")
    plain_log(axes.yaxis, [80, 100, 150, 200, 300, 450, 600])
    axes.legend(fontsize=6, ncol=2)
    save(fig, "fc_code.png")

    fig, axes = figure(f"Q at 300 MHz against Q code ({label})", "Q code", "Q")
    for corner in CORNERS:
        axes.plot(printed_vector(run_log(spec, "qrange", corner), "qs"), label=corner)
    axes.axhspan(2, 20, color="0.9", zorder=0)
    axes.set_yscale("log")
    plain_log(axes.yaxis, [2, 3, 5, 10, 20, 40])
    axes.legend(fontsize=7)
    save(fig, "q_code.png")

    fig, axes = figure(f"Gain at 300 MHz, Q 10, against input level ({label})",
                       "input (mV peak differential)", "gain (dB)")
    for corner in CORNERS:
        amps, gains = compression_curve(run_log(spec, "p1db", corner))
        axes.semilogx(amps * 1e3, gains, "o-", markersize=3, label=corner)
    plain_log(axes.xaxis, [5, 10, 20, 50, 100, 200])
    axes.legend(fontsize=7)
    save(fig, "gain_level.png")

    fig, axes = figure(f"Response at Q 10, tt ({curves_label})", "frequency (MHz)", "gain (dB)")
    noise = []
    for target in TARGETS_MHZ:
        folder = Path(curves) / "response" / f"tt_f_target_{target * 1e6:.1f}"
        response = read_columns(folder / "response.txt", 2)
        axes.semilogx(response[:, 0] / 1e6, response[:, 1], label=f"{target} MHz")
        plain_log(axes.xaxis, [50, 100, 150, 300, 450, 1000])
        noise.append((target, read_columns(folder / "noise_density.txt", 2)))
    axes.set_ylim(-50, 10)
    axes.legend(fontsize=7)
    save(fig, "response.png")

    fig, axes = figure(f"Input noise density at Q 10, tt ({curves_label})", "frequency (MHz)", "nV/sqrt(Hz)")
    for target, density in noise:
        axes.semilogx(density[:, 0] / 1e6, density[:, 1] * 1e9, label=f"tuned to {target} MHz")
    axes.set_yscale("log")
    plain_log(axes.xaxis, [100, 150, 300, 450, 1000])
    plain_log(axes.yaxis, [10, 20, 50, 100, 200])
    axes.legend(fontsize=7)
    save(fig, "noise_density.png")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(*sys.argv[1:])
