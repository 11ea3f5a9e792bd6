#!/usr/bin/env python3
"""Draws doc/tuning.png from the system bench's transient (system_tran.raw of one run folder).

Usage: python3 doc/plot_tuning.py RUN_FOLDER TITLE
"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_raw(path):
    """Vectors of an ngspice binary raw file with real data."""
    data = Path(path).read_bytes()
    split = data.index(b"Binary:\n")
    lines = data[:split].decode().split("\n")
    count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
    first = next(index for index, line in enumerate(lines) if line.startswith("Variables:")) + 1
    names = [lines[first + index].split()[1] for index in range(count)]
    values = np.frombuffer(data[split + 8:split + 8 + 8 * count * points], dtype=np.float64).reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def code(vectors, field, width):
    return sum((vectors[f"v(a_{field}{bit})"] > 0.6 * vectors[f"v(a_{field}{bit})"].max()).astype(int) << bit
               for bit in range(width))


def main():
    vectors = read_raw(Path(sys.argv[1]) / "system_tran.raw")
    time = vectors["time"] * 1e6
    figure, (codes, detector) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for field, width in (("bank", 5), ("vtap", 5), ("qcode", 6)):
        codes.step(time, code(vectors, field, width), where="post", label=field)
    codes.set_ylabel("code")
    codes.legend(loc="upper right")
    codes.set_title(sys.argv[2])
    detector.plot(time, vectors["v(xdut.vdet)"], linewidth=0.5, label="vdet")
    detector.plot(time, vectors["v(xdut.vstore)"], linewidth=0.5, label="vstore")
    detector.set_ylabel("V")
    detector.set_xlabel("time (us)")
    detector.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(Path(__file__).parent / "tuning.png", dpi=90)


if __name__ == "__main__":
    main()
