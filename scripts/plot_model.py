"""Plot the model bench: VSO of the model against the transistors, and the buck's inductor current."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from himslope.measure import MeasureError, crossing  # noqa: E402
from himslope.rawfile import read  # noqa: E402

HOLD = 13.3e-6


def ramps(folder, output, vddl):
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3), dpi=90)
    for axis, name, title in zip(axes, ("r0", "r1"), ("RANGE=0", "RANGE=1")):
        for raw, label, style in ((f"ramp_{name}.raw", "transistors", "-"),
                                  (f"model_{name}.raw", "model", "--")):
            plot = read(folder / raw, ["v(vso)", "v(en)"])
            start = crossing(plot.axis, plot["v(en)"], vddl / 2, "rise")
            axis.plot((plot.axis - start) * 1e3, plot["v(vso)"], style, label=label)
        axis.set_title(title)
        axis.set_xlabel("time after EN rise (ms)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("VSO (V)")
    axes[0].legend()
    figure.tight_layout()
    figure.savefig(output)


def buck(folder, output, vddl, restart):
    plot = read(folder / "buck.raw", ["v(il)", "v(en)", "v(out)"])
    rises = []
    t, en = plot.axis, plot["v(en)"]
    start = t[0]
    while True:
        try:
            rise = crossing(t, en, vddl / 2, "rise", start)
        except MeasureError:
            break
        rises.append(rise)
        start = rise + 1e-6
    figure, axes = plt.subplots(1, 3, figsize=(9.5, 3), dpi=90)
    panels = ((0, 1.4e-3, "fresh start, RANGE=0"),
              (restart, 1.4e-3, "restart after a stop mid-ramp"),
              (len(rises) - 1, 0.2e-3, "RANGE=1 restart, first 200 us"))
    for axis, (number, span, title) in zip(axes, panels):
        rise = rises[number]
        inside = (t >= rise) & (t <= rise + HOLD + span)
        axis.plot((t[inside] - rise - HOLD) * 1e3, plot["v(il)"][inside] * 1e3)
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("time after release (ms)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("inductor current (mA)")
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a model bench run folder.")
    parser.add_argument("folder", type=Path, help="run folder of the model bench at one corner")
    parser.add_argument("--vddl", type=float, default=1.2)
    parser.add_argument("--ramps", type=Path, default=Path("doc/model_ramps.png"))
    parser.add_argument("--buck", type=Path, default=Path("doc/model_buck.png"))
    parser.add_argument("--restart", type=int, default=2,
                        help="which EN rise of the buck record is the restart shown (counted from 0)")
    args = parser.parse_args(argv)
    ramps(args.folder, args.ramps, args.vddl)
    buck(args.folder, args.buck, args.vddl, args.restart)
    return 0


if __name__ == "__main__":
    sys.exit(main())
