"""Lock transient of a closed_loop run: phase error per reference cycle, vint and vring against time."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

import measure

# vring is shown as its mean over one reference period, since it carries the ring's
# own ripple at eight times the ring frequency.
VRING_WINDOW = 3.2e-9


def read_offsets(path):
    try:
        rows = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if rows.shape[1] != 2 or rows.shape[0] < 2:
        raise ValueError(f"{path}: expected two columns (time, offset) and at least two rows")
    return rows[:, 0], rows[:, 1]


def read_model(path, cycles):
    """The model's phase error at each reference cycle of the run, or None when the run has no model output."""
    if not path.exists():
        return None
    try:
        values = numpy.loadtxt(path, ndmin=1)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if values.ndim != 1 or values.size < cycles:
        raise ValueError(f"{path}: expected one column of at least {cycles} values")
    return values[:cycles]


def running_mean(time, value, window):
    grid = numpy.arange(time[0] + window, time[-1], window / 4)
    area = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (value[1:] + value[:-1]) * numpy.diff(time))))
    upper = numpy.interp(grid, time, area)
    lower = numpy.interp(grid - window, time, area)
    return grid, (upper - lower) / window


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="closed_loop run folder holding loop.txt and phase_error.txt")
    parser.add_argument("output", type=pathlib.Path, help="PNG to write")
    arguments = parser.parse_args()
    table = measure.read_table(arguments.run / "loop.txt")
    edges, offsets = read_offsets(arguments.run / "phase_error.txt")
    # From one reference period before the first comparison to the last one. After it
    # the reference stops and the detector holds dn.
    keep = (table["time"] >= edges[0] - VRING_WINDOW) & (table["time"] <= edges[-1])
    time = table["time"][keep]
    ring_time, ring_mean = running_mean(time, table["v(xtop.vring)"][keep], VRING_WINDOW)

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.4), dpi=100, sharex=True)
    axes[0].plot(edges * 1e9, offsets * 1e12, "o-", markersize=3, linewidth=0.8, label="transistors")
    model = read_model(arguments.run / "model_phase_error.txt", offsets.size)
    if model is not None:
        axes[0].plot(edges * 1e9, model * 1e12, "s--", markersize=2.5, linewidth=0.8, label="model")
        axes[0].legend(fontsize=8)
    axes[0].axhspan(-5, 5, color="0.92")
    axes[0].set_ylabel("fb − ref (ps)")
    axes[1].plot(time * 1e9, table["v(xtop.vint)"][keep] * 1e3, linewidth=0.8)
    axes[1].set_ylabel("vint (mV)")
    axes[2].plot(ring_time * 1e9, ring_mean * 1e3, linewidth=0.8)
    axes[2].set_ylabel("vring, 3.2 ns mean (mV)")
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title(f"lock transient, N = 16, {arguments.run.name}, schematic", fontsize=10)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, measure.MeasureError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        sys.exit(1)
