"""Datasheet plots from a unit run folder"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import deck, frame, rawfile, tables


def plot_unit(folder, target):
    """Held output and switch gate over the five conversions of each table."""
    folder = Path(folder)
    figure, axes = plt.subplots(2, 1, figsize=(8, 5.5), sharex=False)
    for axis, (name, table) in zip(axes, (("points", deck.TABLE), ("fullscale", deck.STRESS_TABLE))):
        data = rawfile.read_raw(folder / f"{name}.raw")
        entries = tables.read_table(table)
        time_axis = data["time"] * 1e6
        axis.plot(time_axis, data["v(vout)"], lw=0.8, label="vout")
        (_, t0_edges), = deck.schedule([len(frame.POINTS)])
        for point, t0_edge in zip(frame.POINTS, t0_edges):
            vin = frame.step_centre(point)
            tap = frame.tap_voltage(entries[frame.step_of_input(vin)])
            sample = deck.edge_time(t0_edge + frame.PHI_RAMP_RISE) * 1e6
            axis.plot([sample], [tap], "rx")
        axis.set_xlim(time_axis[0], time_axis[-1])
        axis.set_ylabel("V")
        axis.set_title(f"{name} table: vout and the intended taps (x) at clock 74", fontsize=9)
        axis.grid(True, lw=0.3)
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m spiketime.plots UNIT_RUN_FOLDER OUTPUT.png")
    plot_unit(argv[1], argv[2])
    print(f"wrote {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
