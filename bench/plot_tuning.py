"""Tuning curves of the ring from a ring_bands run: frequency against vint for every band."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy


def read_tuning(path):
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if len(header) != 4 or header[0] != "band":
        raise ValueError(f"{path}: unexpected header {lines[0]!r}")
    volts = [float(name.rsplit("_", 1)[1]) for name in header[1:]]
    rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    if len(rows) != 32 or any(len(row) != 4 for row in rows):
        raise ValueError(f"{path}: expected 32 bands of three frequencies")
    return numpy.array(volts), numpy.array(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="ring_bands run folder holding ring_bands_tuning.txt")
    parser.add_argument("output", type=pathlib.Path, help="PNG to write")
    arguments = parser.parse_args()
    volts, rows = read_tuning(arguments.run / "ring_bands_tuning.txt")

    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    for row in rows:
        axes.plot(volts, row[1:], color="tab:blue", linewidth=0.8)
    axes.axhspan(3.125, 5.0, color="0.92")
    axes.set_xlabel("vint (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"ring tuning curves, 32 bands, {arguments.run.name}, schematic", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        sys.exit(1)
