"""Lock transient of a closed_loop run: phase error at the detector and vint against time."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import measure


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="closed_loop run folder holding loop.txt")
    parser.add_argument("output", type=pathlib.Path, help="PNG to write")
    arguments = parser.parse_args()

    table = measure.read_table(arguments.run / "loop.txt")
    threshold = table["v(ref_pin)"].max() / 2
    reference = measure.crossings(table["time"], table["v(ref_pin)"], threshold, "rise")
    feedback = measure.crossings(table["time"], table["v(xtop.fb)"], threshold, "rise")
    feedback = feedback[feedback > reference[0] - 1e-9]
    offsets = measure.edge_offsets(reference, feedback)

    figure, (phase, control) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    phase.plot(feedback * 1e9, offsets * 1e12, marker=".", linewidth=0.8)
    phase.axhspan(-5, 5, color="0.9")
    phase.set_ylabel("fb - ref (ps)")
    phase.grid(True, linewidth=0.3)
    control.plot(table["time"] * 1e9, table["v(xtop.vint)"], linewidth=0.8)
    control.set_ylabel("vint (V)")
    control.set_xlabel("time (ns)")
    control.grid(True, linewidth=0.3)
    figure.suptitle(f"bocquad lock transient, {arguments.run.name}, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        sys.exit(1)
