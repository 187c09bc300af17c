#!/usr/bin/env python3
"""Plot VSO and SS_DONE of a ramp bench run."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from himslope.rawfile import RawFileError, read


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="ramp.raw of a ramp bench run")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--title", default="VSO and SS_DONE, RANGE=0, tt")
    args = parser.parse_args(argv)

    try:
        plot = read(args.raw, ["v(vso)", "v(ss_done)", "v(en)"])
    except RawFileError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    time_ms = plot.axis * 1e3
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    axes.plot(time_ms, plot["v(en)"], color="0.7", linewidth=1, label="EN")
    axes.plot(time_ms, plot["v(ss_done)"], color="tab:orange", linewidth=1, label="SS_DONE")
    axes.plot(time_ms, plot["v(vso)"], color="tab:blue", linewidth=1.5, label="VSO")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(args.title)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="center right", fontsize="small")
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
