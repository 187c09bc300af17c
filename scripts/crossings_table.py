#!/usr/bin/env python3
"""Print the crossings table of doc/crossings.md from the run folders of a crossings run."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from results_table import cell, limit_text, rows_of

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(folder, name):
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$")
    values = []
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            values += [float(match.group(1)) for line in path.read_text(errors="replace").splitlines()
                       if (match := pattern.match(line))]
    return values


def aborted(folder):
    path = folder / "run.log"
    return path.exists() and "simulation(s) aborted" in path.read_text(errors="replace")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="the crossings configuration, benches/crossings.toml")
    parser.add_argument("runs", help="the spec folder of its run, build/crossings/spec")
    args = parser.parse_args(argv)

    try:
        corners = [corner["name"] for corner in
                   tomllib.loads(Path(args.config).read_text()).get("corner", [])]
        rows = rows_of(args.config)
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    runs = Path(args.runs)
    if not runs.is_dir():
        print(f"error: {runs} does not exist", file=sys.stderr)
        return 1

    # a run that printed nothing under the row's name stopped early
    # ngspice can abort a transient and still print the measures taken before it stopped
    print("| Row | Limit | " + " | ".join(corners) + " |")
    print("|---|---|" + "---|" * len(corners))
    for row in rows:
        bench, _, name = row["figure"].partition(".")
        if not (runs / bench).is_dir():
            continue
        cells = []
        for corner in corners:
            folder = runs / bench / corner
            values = printed(folder, name) if folder.is_dir() else []
            text = cell(row, values) or ("stopped" if folder.is_dir() else "not run")
            if values and aborted(folder):
                text += " (run stopped)"
            cells.append(text)
        print(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
